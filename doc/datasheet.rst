nepheline-refbuf datasheet
==========================

nepheline-refbuf is a reference-line buffer hard macro for the column comparators of a CMOS image
sensor, on IHP SG13G2 with sg13_hv devices. It takes a 1.000 V reference to 1.500 V at a gain of
1.5 and drives the 10 pF column reference line. Six static pins trim VOUT by about +-3 %. Every bias
current comes from a ZTC-point generator, so gm, slew and settling hold over temperature. The column
counters switch beside the line, and rejection of AVDD is the macro's main figure.

A PMOS-input folded-cascode stage drives an NMOS common-source output stage with an AVDD-referred
PMOS load and RC Miller compensation. The feedback network is an rppd string from VOUT to AVSS with
64 taps, and a 6-bit tree of NMOS pass devices selects the tap that feeds the inverting input. The
blocks, their sizes and the benches are described in doc/circuit.rst.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 20 53

   * - Pin
     - Direction
     - Level
     - Description
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - Analog supply. Every bias line is referred to avdd or avss.
   * - avss
     - supply
     - 0 V
     - Analog ground.
   * - vin
     - input
     - 1.000 V
     - Reference input, a MOS gate.
   * - vout
     - output
     - 1.500 V
     - Reference line output, for 10 pF of line.
   * - trim5..trim0
     - input
     - 0 or AVDD, static
     - Trim code, trim0 the LSB. Code 0 gives the lowest VOUT, 63 the highest and 32 the nominal.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VIN
     -
     - 1.000
     -
     - V
   * - Source impedance at vin (as characterised)
     -
     - 1
     -
     - kOhm
   * - Load on vout, a line of 10 segments of rsil (20 Ohm) and cmim (1 pF)
     -
     - 10
     -
     - pF

The trim pins must be held static at 0 V or AVDD. The benches drive them through 1 kOhm each. VIN
was characterised at 1.000 V only, apart from the 200 mV steps of the settling figure.

The four corners of the characterisation are listed below. The resistor, capacitor and bipolar
models follow the corner named in the last column.

======= ======= ========= =========== ===========
corner  process AVDD (V)  temperature passives
======= ======= ========= =========== ===========
tt      tt      3.3       27 C        typical
ss_cold ss      3.0       -40 C       wcs
ff_hot  ff      3.6       85 C        bcs
sf_hot  sf      3.0       85 C        wcs
======= ======= ========= =========== ===========

Electrical characteristics
--------------------------

Three runs made the figures of this section and of the plots.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Date and commit
   * - CI
     - ``.ci/run`` on a clean clone, which signs off signoff/refbuf.toml and signoff/refbuf_core.toml
     - 2026-12-25, commit 707fe16
   * - plots
     - ``make plots``, which is ``signoff sim`` of the loop, psrr, noise, settle, trim and model benches at tt, ss_cold, ff_hot and sf_hot without mismatch
     - 2026-12-25, commit 8319310
   * - settle
     - ``signoff sim`` of the settle bench alone at the same four corners, with a copy of tb/settle.sp that saves v(vsrc) beside v(vout) for its curve
     - 2026-12-25, commit caaea9c

In all three runs refbuf_core is simulated from its extracted layout (Magic, capacitance only), and
fb_trim from its netlist with estimated wire loads, because fb_trim is not drawn. "Extracted" in the
source column means this pair. The bias bench runs ztc_bias alone from its netlist, and the ratio
bench fb_trim alone, which the column calls "schematic". Typical figures are at tt. Minimum and
maximum are over the four corners, or over the fixed-seed mismatch samples at tt where the
parameter names them, with the corner or sample given beside each. The plots and settle runs
repeated every figure that they share with the CI run to the printed digits. Commit caaea9c landed
while the plots run was going, and the model bench at sf_hot ran on its refbuf/model.py, which
changes the model's phase-margin formula but none of the figures given here.

.. list-table::
   :header-rows: 1
   :widths: 33 13 9 13 8 10 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - VOUT error after trim, over 3.0 to 3.6 V and -40 to 85 C, trimmed once at 27 C and 3.3 V
     - 0.174 (ss_cold)
     - 0.230
     - 0.349 (ff_hot)
     - mV
     - max 3
     - CI, extracted
   * - VOUT error after trim, 16 mismatch samples
     - 0.081 (sample 1)
     -
     - 0.748 (sample 5)
     - mV
     - max 3
     - CI, extracted
   * - VOUT error at code 32 over supply and temperature, 16 mismatch samples
     - 0.081 (sample 1)
     -
     - 4.44 (sample 9)
     - mV
     -
     - CI, extracted
   * - abs(VOUT - 1.500 V) at code 32 from power-up, AVDD aggressor on
     - 0.075 (ss_cold)
     - 0.122
     - 0.349 (ff_hot)
     - mV
     - max 40
     - CI, extracted
   * - VOUT at code 0
     - 1.45654 (ff_hot)
     - 1.45675
     - 1.45680 (ss_cold)
     - V
     -
     - CI, extracted
   * - VOUT at code 63
     - 1.54393 (ff_hot)
     - 1.54416
     - 1.54421 (ss_cold)
     - V
     -
     - CI, extracted
   * - Gain at code 32, fb_trim alone
     - 1.500005 (ff_hot)
     - 1.500006
     - 1.500007 (sf_hot)
     - V/V
     -
     - CI, schematic
   * - Trim span, VOUT(63)/VOUT(0) - 1
     - 5.99995 (ff_hot)
     - 6.0001
     - 6.0006 (sf_hot)
     - %
     -
     - CI, schematic
   * - Trim step at VOUT, code 0 to 1 and code 62 to 63
     - 1.310
     -
     - 1.469
     - mV
     -
     - fb_trim's netlist, calculated
   * - Drift of VOUT from the string's ratio, 27 C to -40 C and 85 C
     - 0.0023 (tt, ss_cold, sf_hot)
     -
     - 0.0025 (ff_hot)
     - mV
     - max 0.15
     - CI, schematic
   * - Open-loop DC gain
     - 98.4 (ff_hot)
     - 106.6
     - 108.9 (ss_cold)
     - dB
     - min 70
     - CI, extracted
   * - Phase margin at gain 1.5 with the 10 pF line
     - 68.4 (ff_hot)
     - 69.9
     - 71.2 (sf_hot)
     - deg
     - min 55
     - CI, extracted
   * - Gain margin
     - 19.9 (ff_hot)
     - 21.7
     - 22.7 (ss_cold)
     - dB
     -
     - CI, extracted
   * - Loop crossover frequency
     - 6.10 (sf_hot)
     - 7.90
     - 8.08 (ss_cold)
     - MHz
     -
     - CI, extracted
   * - GBW
     - 8.85 (sf_hot)
     - 11.44
     - 11.71 (ss_cold)
     - MHz
     -
     - CI, extracted
   * - Pole of the feedback network
     - 34.0 (sf_hot)
     - 37.9
     - 41.6 (ff_hot)
     - MHz
     - min 60, missed
     - CI, schematic
   * - PSRR from AVDD at 10 kHz
     - 69.4 (ff_hot)
     - 76.8
     - 77.2 (ss_cold)
     - dB
     - min 55
     - CI, extracted
   * - PSRR from AVDD at 10 kHz, 8 mismatch samples
     - 76.54 (sample 7)
     -
     - 76.86 (sample 4)
     - dB
     - min 55
     - CI, extracted
   * - PSRR from AVDD at 1 MHz
     - 37.6 (sf_hot)
     - 38.2
     - 38.5 (ff_hot)
     - dB
     - min 30
     - CI, extracted
   * - Ripple at the VOUT pin, AVDD aggressor on
     - 1.15 (sf_hot)
     - 1.49
     - 1.72 (ff_hot)
     - mVpp
     -
     - CI, extracted
   * - Ripple at the far end of the line, AVDD aggressor on
     - 0.28 (sf_hot)
     - 0.55
     - 0.63 (ff_hot)
     - mVpp
     -
     - CI, extracted
   * - Settling to 1 mV after a 200 mV input step with 1 ns edges
     - 84.3 (ff_hot)
     - 86.2
     - 108.5 (sf_hot)
     - ns
     - max 300
     - CI, extracted
   * - Steepest slope of VOUT on the 300 mV output step, rising
     - 7.26 (sf_hot)
     - 9.13
     - 9.69 (ff_hot)
     - V/us
     -
     - CI, extracted
   * - Steepest slope of VOUT on the 300 mV output step, falling
     - 7.96 (sf_hot)
     - 9.96
     - 10.69 (ff_hot)
     - V/us
     -
     - CI, extracted
   * - Start-up from AVDD at 2.9 V to VOUT within 1 mV, 2 us ramp
     - 0.99 (ff_hot)
     - 1.11
     - 1.23 (ss_cold)
     - us
     - max 20
     - CI, extracted
   * - Start-up as above, 200 us ramp
     - 0
     - 0
     - 0
     - us
     - max 20
     - CI, extracted
   * - Output noise, 100 Hz to 10 MHz
     - 72.1 (ss_cold)
     - 85.3
     - 98.1 (sf_hot)
     - uVrms
     - max 150
     - CI, extracted
   * - Output noise density at 1 kHz
     - 183 (ss_cold)
     - 210
     - 232 (sf_hot)
     - nV/rtHz
     -
     - CI, extracted
   * - Output noise density at 100 kHz
     - 26.9 (ss_cold)
     - 31.6
     - 37.5 (sf_hot)
     - nV/rtHz
     -
     - CI, extracted
   * - Supply current at 3.3 V and 27 C, from a transient
     -
     - 0.534
     -
     - mA
     - max 1.1
     - CI, extracted
   * - Supply current at each corner's supply, operating point
     - 0.494 (sf_hot)
     - 0.534
     - 0.557 (ff_hot)
     - mA
     -
     - CI, extracted
   * - Bias unit current of ztc_bias
     - 9.57 (sf_hot)
     - 10.32
     - 10.75 (ff_hot)
     - uA
     -
     - CI, schematic
   * - Spread of the bias unit current over -40, 27 and 85 C
     - 0.17 (tt)
     -
     - 0.82 (sf_hot)
     - %
     - max 6
     - CI, schematic

The limits are the specification's, except the drift of the string's ratio, the pole of the feedback
network and the spread of the bias current, which are the project's own stretch rows. PSRR at 1 MHz
is the specification's stretch row. The trim procedure chose code 32 at every corner and codes 29
to 35 over the mismatch samples. The step of the trim code at VOUT follows from fb_trim's resistor
values at typical and was not simulated.

The AVDD aggressor is a bench fixture that sinks about 5 mA on the package side of the avdd pin,
clocked at 50 MHz with 1 ns edges in 2 us bursts every 10 us, behind 1 Ohm and 2 nH of package. It
puts 31 to 45 mVpp on the avdd pin. The ripple figures are peak to peak over one burst. With the
200 us ramp, VOUT is within 1 mV of its final value before AVDD reaches 2.9 V, so the start-up time
reads 0 at every corner.

The Python model (refbuf/model.py) takes its parameters from block runs of the model bench at each
corner and predicts VOUT at every code, PSRR, noise, settling and phase margin. The table compares
it with the transistors at tt, both from the plots run. The model's settling time is the 300 mV
output step as a slew at the slower of the two measured rates followed by the linear closed loop.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at tt
     - Transistors, extracted
     - Model
     - Limit
   * - Worst abs(VOUT) difference at codes 0, 1, 2, 4, 8, 16, 32 and 63 (model_match)
     -
     - 0.0004 mV
     - max 0.5 mV
   * - PSRR at 10 kHz
     - 76.8 dB
     - 77.3 dB
     -
   * - PSRR at 1 MHz
     - 38.2 dB
     - 38.7 dB
     -
   * - Output noise, 100 Hz to 10 MHz
     - 85.3 uVrms
     - 86.2 uVrms
     -
   * - Settling to 1 mV
     - 86.2 ns
     - 60.1 ns
     -
   * - Phase margin
     - 69.9 deg
     - 71.2 deg
     -

The transistors' settling time at tt is from the CI run, because the plots run voided its settle
bench (see the runs table). At the other corners the worst difference in VOUT is 0.0012 mV
(ss_cold), but the specification compares the model with the transistors at tt only.

Trim procedure
--------------

Each part is trimmed once, at 27 C and AVDD = 3.3 V with VIN at 1.000 V. VOUT is read at code 0
and at code 63, and the two readings are written to a CSV file. ``make trim MEAS=codes.csv`` (or
``python3 -m refbuf.trim codes.csv``) runs refbuf/trim.py on them and prints the code to program
on trim5..trim0, with the VOUT and the error that it predicts. The procedure solves the ratio law of
the string, VOUT(k) = VOUT(0)/(1 - k r) with r the ratio of one trim segment to the string's
resistance under the code-0 tap, from the two readings, so no reading at another code is needed.
The option ``--target`` sets another target than 1.500 V.

The file has the header ``code,vout_v`` and one row for each of codes 0 and 63, in either order,
with VOUT in volts. These are the readings of the trim bench at tt in the plots run:

.. code-block:: text

   code,vout_v
   0,1.4567542
   63,1.5441601

For them the procedure prints:

.. code-block:: text

   code = 32
   predicted_vout_v = 1.499878
   predicted_error_mv = -0.1223

The trim corrects the buffer's offset and the string's ratio at the VIN that the part sees while it
is read. An error of the reference itself moves VOUT by 1.5 times that error.
The two readings must carry less than about 300 uVrms of noise each (see Yield).

A part or a file that the procedure cannot use is refused. It then prints a line that starts with
"trim: refused:" on standard error and exits with code 2. ``make trim`` without MEAS also exits
with code 2.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Refused when
     - Meaning
   * - The file cannot be read, or its first line is not ``code,vout_v``.
     - Not a tester file.
   * - A row has other than two fields, a code other than 0 or 63, a reading that is not a finite number, or a code given twice.
     - A garbled file.
   * - The reading of code 0 or of code 63 is missing.
     - Two readings are needed.
   * - V63 <= V0, or V0 <= 0.
     - Trim pins exchanged, a stuck level or a dead part.
   * - The span V63/V0 - 1 lies outside 6.0 % +- 0.15 %.
     - Not a part of this design.
   * - The target lies outside V0 to V63.
     - Out of the trim range.

Layout
------

Only the core, refbuf_core (ztc_bias, fc_stage and cs_output), is drawn. It measures 243.7 um x
108.6 um (26472 um2) and is drawn by layout/refbuf_core.py from the kit's PCells (``make layout``).
fb_trim is not drawn yet, so the macro has no layout of its own, and vin, fb and the trim pins do
not yet exist as drawn pins. In the core, vin enters as inp and the tap of fb_trim as inn.

The core's ports are labelled on Metal4 tracks, in the coordinates of build/gds/refbuf_core.gds,
whose bounding box runs from (-2.0, -7.0) to (241.7, 101.6) um.

.. list-table::
   :header-rows: 1
   :widths: 12 16 20 52

   * - Port
     - Macro pin
     - Label at (um)
     - Track
   * - avdd
     - avdd
     - (-1.0, 81.6)
     - 4 um Metal4 across the whole width, above the blocks
   * - avss
     - avss
     - (-1.0, -5.0)
     - 4 um Metal4 across the whole width, below the blocks
   * - inp
     - vin
     - (137.2, 92.1)
     - 1 um Metal4 above the avdd track
   * - inn
     - none (fb_trim's tap)
     - (138.7, 95.1)
     - 1 um Metal4 above the avdd track
   * - vout
     - vout
     - (232.8, 101.1)
     - 1 um Metal4, the top track

In the CI run the core passes the kit's KLayout DRC deck, Magic and netgen LVS (152 devices, 5
ports) and the extraction (SIGNOFF PASS for signoff/refbuf_core.toml), and the project's own
measure of LU.b and the wide-metal spacing finds no violation (``make rules``).

.. figure:: plots/refbuf_core.png
   :width: 100 %

   refbuf_core as drawn, ztc_bias, fc_stage and cs_output from left to right (``make layout``).

Plots
-----

The plots are made by doc/plots.py from the folder that ``signoff sim --out`` wrote
(``make plots``, or ``python3 doc/plots.py build/plots``). Every curve is at code 32 unless the
caption names other codes.

.. figure:: plots/trim_vout.png
   :width: 100 %

   VOUT after trim against temperature at 3.0, 3.3 and 3.6 V. Each corner was trimmed once at 27 C
   and 3.3 V by the procedure, which chose code 32 at all four. Trim bench, extracted, plots run.

.. figure:: plots/psrr.png
   :width: 100 %

   PSRR from AVDD at the VOUT pin. Solid lines are the transistors (psrr bench, extracted) and dashed
   lines the model with each corner's parameters from the model bench, both from the plots run.

.. figure:: plots/noise.png
   :width: 100 %

   Output noise density at VOUT with the 1 kOhm source and the line. Solid lines are .noise on the
   transistors (noise bench, extracted) and dashed lines the model, both from the plots run.

.. figure:: plots/step.png
   :width: 100 %

   VOUT and the source on the 200 mV input steps, the rising edge at 1 us on the left and the
   falling edge at 3 us on the right. Settle bench, extracted, settle run.

.. figure:: plots/loop_gain.png
   :width: 100 %

   Magnitude and phase of the loop's return ratio T, taken by Tian's probe between the core and
   fb_trim. Loop bench, extracted, plots run.

.. figure:: plots/trim_transfer.png
   :width: 100 %

   VOUT against trim code at each corner's own supply and temperature. The lines are the model over
   codes 0 to 63 and the circles the whole buffer at codes 0, 1, 2, 4, 8, 16, 32 and 63, with the
   model less the buffer below. Model bench, extracted, plots run.

Yield
-----

The figures of the yield run (``make yield``, the model across many virtual parts) go in this
section.

Not met and not built
---------------------

The power-down with a defined wake-up time, which the specification names as the next step, is not
built and stands in signoff/pending.

fb_trim has no layout, so every row of the whole buffer runs with fb_trim from its netlist and
estimated wire loads, and signoff labels those rows "met on the schematic".

Every row of the specification that has been judged is met. The project's stretch row for the pole
of the feedback network is missed (34.0 MHz at sf_hot against 60 MHz), and the design misses these
block budgets of its architecture, with the rows that they serve still met:

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 40

   * - Budget
     - Target
     - Worst (corner)
     - Source and run
   * - Capacitance on the feedback taps
     - 300 fF
     - 747 fF (tt)
     - ratio bench, schematic, ``signoff sim`` of 2026-12-25
   * - GBW spread against tt
     - +-15 %
     - -23 % (sf_hot)
     - loop bench, extracted, CI run
   * - gm of the input device
     - 0.25 mS
     - 0.245 mS (sf_hot)
     - margin bench, schematic, ``signoff run`` of 2026-12-25
   * - gm of the output driver
     - 3 mS
     - 2.99 mS (sf_hot)
     - margin bench, schematic, ``signoff run`` of 2026-12-25
   * - Input-referred white noise of the core at 1 MHz
     - 18 nV/rtHz
     - 18.5 nV/rtHz (sf_hot)
     - core_ac bench, extracted, ``signoff sim`` of 2026-12-25
   * - 1/f corner of the core
     - 20 kHz
     - 89.0 kHz (ss_cold)
     - core_ac bench, extracted, ``signoff sim`` of 2026-12-25
   * - Slew rate up, by the steepest slope of VOUT
     - 20 V/us
     - 7.26 V/us (sf_hot)
     - settle bench, extracted, CI run

Their analysis is in doc/circuit.rst.
