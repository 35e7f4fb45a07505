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

Two runs made the figures of this section and of the plots, both at commit a3f4cf8 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/refbuf.toml --release`` (every row at tt, ss_cold, ff_hot and sf_hot and the fixed-seed mismatch samples, SIGNOFF PASS), and ``signoff run signoff/refbuf_core.toml --release`` for the drawn core
   * - plots
     - ``make plots``, which is ``signoff sim`` of the loop, psrr, noise, settle, trim and model benches at tt, ss_cold, ff_hot and sf_hot without mismatch, then doc/plots.py

In both runs refbuf_core is simulated from its extracted layout (Magic, capacitance only), and
fb_trim from its netlist with estimated wire loads, because fb_trim is not drawn. "Extracted" in the
source column means this pair. The bias bench runs ztc_bias alone from its netlist, and the ratio
bench fb_trim alone, which the column calls "schematic". Typical figures are at tt. Minimum and
maximum are over the four corners, or over the fixed-seed mismatch samples at tt where the
parameter names them, with the corner or sample given beside each. The plots run repeated every
figure that it shares with the sign-off run to the printed digits.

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
     - sign-off, extracted
   * - VOUT error after trim, 16 mismatch samples
     - 0.081 (sample 1)
     -
     - 0.748 (sample 5)
     - mV
     - max 3
     - sign-off, extracted
   * - VOUT error at code 32 over supply and temperature, 16 mismatch samples
     - 0.081 (sample 1)
     -
     - 4.44 (sample 9)
     - mV
     -
     - sign-off, extracted
   * - abs(VOUT - 1.500 V) at code 32 from power-up, AVDD aggressor on
     - 0.075 (ss_cold)
     - 0.122
     - 0.349 (ff_hot)
     - mV
     - max 40
     - sign-off, extracted
   * - VOUT at code 0
     - 1.45654 (ff_hot)
     - 1.45675
     - 1.45680 (ss_cold)
     - V
     -
     - sign-off, extracted
   * - VOUT at code 63
     - 1.54393 (ff_hot)
     - 1.54416
     - 1.54421 (ss_cold)
     - V
     -
     - sign-off, extracted
   * - Gain at code 32, fb_trim alone
     - 1.500005 (ff_hot)
     - 1.500006
     - 1.500007 (sf_hot)
     - V/V
     -
     - sign-off, schematic
   * - Trim span, VOUT(63)/VOUT(0) - 1
     - 5.99995 (ff_hot)
     - 6.0001
     - 6.0006 (sf_hot)
     - %
     -
     - sign-off, schematic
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
     - sign-off, schematic
   * - Open-loop DC gain
     - 98.4 (ff_hot)
     - 106.6
     - 108.9 (ss_cold)
     - dB
     - min 70
     - sign-off, extracted
   * - Phase margin at gain 1.5 with the 10 pF line
     - 68.4 (ff_hot)
     - 69.9
     - 71.2 (sf_hot)
     - deg
     - min 55
     - sign-off, extracted
   * - Gain margin
     - 19.9 (ff_hot)
     - 21.7
     - 22.7 (ss_cold)
     - dB
     -
     - sign-off, extracted
   * - Loop crossover frequency
     - 6.10 (sf_hot)
     - 7.90
     - 8.08 (ss_cold)
     - MHz
     -
     - sign-off, extracted
   * - GBW
     - 8.85 (sf_hot)
     - 11.44
     - 11.71 (ss_cold)
     - MHz
     -
     - sign-off, extracted
   * - Pole of the feedback network
     - 34.0 (sf_hot)
     - 37.9
     - 41.6 (ff_hot)
     - MHz
     - min 60, missed
     - sign-off, schematic
   * - PSRR from AVDD at 10 kHz
     - 69.4 (ff_hot)
     - 76.8
     - 77.2 (ss_cold)
     - dB
     - min 55
     - sign-off, extracted
   * - PSRR from AVDD at 10 kHz, 8 mismatch samples
     - 76.54 (sample 7)
     -
     - 76.86 (sample 4)
     - dB
     - min 55
     - sign-off, extracted
   * - PSRR from AVDD at 1 MHz
     - 37.6 (sf_hot)
     - 38.2
     - 38.5 (ff_hot)
     - dB
     - min 30
     - sign-off, extracted
   * - Ripple at the VOUT pin, AVDD aggressor on
     - 1.15 (sf_hot)
     - 1.49
     - 1.72 (ff_hot)
     - mVpp
     -
     - sign-off, extracted
   * - Ripple at the far end of the line, AVDD aggressor on
     - 0.28 (sf_hot)
     - 0.55
     - 0.63 (ff_hot)
     - mVpp
     -
     - sign-off, extracted
   * - Settling to 1 mV after a 200 mV input step with 1 ns edges
     - 84.3 (ff_hot)
     - 86.2
     - 108.5 (sf_hot)
     - ns
     - max 300
     - sign-off, extracted
   * - Steepest slope of VOUT on the 300 mV output step, rising
     - 7.26 (sf_hot)
     - 9.13
     - 9.69 (ff_hot)
     - V/us
     -
     - sign-off, extracted
   * - Steepest slope of VOUT on the 300 mV output step, falling
     - 7.96 (sf_hot)
     - 9.96
     - 10.69 (ff_hot)
     - V/us
     -
     - sign-off, extracted
   * - Start-up from AVDD at 2.9 V to VOUT within 1 mV, 2 us ramp
     - 0.99 (ff_hot)
     - 1.11
     - 1.23 (ss_cold)
     - us
     - max 20
     - sign-off, extracted
   * - Start-up as above, 200 us ramp
     - 0
     - 0
     - 0
     - us
     - max 20
     - sign-off, extracted
   * - Output noise, 100 Hz to 10 MHz
     - 72.1 (ss_cold)
     - 85.3
     - 98.1 (sf_hot)
     - uVrms
     - max 150
     - sign-off, extracted
   * - Output noise density at 1 kHz
     - 183 (ss_cold)
     - 210
     - 232 (sf_hot)
     - nV/rtHz
     -
     - sign-off, extracted
   * - Output noise density at 100 kHz
     - 26.9 (ss_cold)
     - 31.6
     - 37.5 (sf_hot)
     - nV/rtHz
     -
     - sign-off, extracted
   * - Supply current at 3.3 V and 27 C, from a transient
     -
     - 0.534
     -
     - mA
     - max 1.1
     - sign-off, extracted
   * - Supply current at each corner's supply, operating point
     - 0.494 (sf_hot)
     - 0.534
     - 0.557 (ff_hot)
     - mA
     -
     - sign-off, extracted
   * - Bias unit current of ztc_bias
     - 9.57 (sf_hot)
     - 10.32
     - 10.75 (ff_hot)
     - uA
     -
     - sign-off, schematic
   * - Spread of the bias unit current over -40, 27 and 85 C
     - 0.17 (tt)
     -
     - 0.82 (sf_hot)
     - %
     - max 6
     - sign-off, schematic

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

At the other corners the worst difference in VOUT is 0.0012 mV (ss_cold), but the specification
compares the model with the transistors at tt only, and only there is it a row (model_match). The
model's settling time is about 30 % short, because its core has two poles and no pole-zero doublet
while the transistors' step has a slower tail.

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

In the sign-off run the core passes the kit's KLayout DRC deck, Magic and netgen LVS (152 devices, 5
ports) and the extraction (``signoff run signoff/refbuf_core.toml --release``), and the project's
own measure of LU.b and the wide-metal spacing finds no violation (``make rules`` at the same
commit).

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
   falling edge at 3 us on the right. Settle bench, extracted, plots run.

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

``make yield`` runs the model across 10,000 virtual parts at each corner. The model bench gives the
parameter records at tt, ss_cold, ff_hot and sf_hot, and at 16 fixed-seed mismatch samples at tt.
The spreads of the core's offset and of the string's two ratios (R_b0/R_tot and R_u/R_tot) are
taken over the samples at each point of the supply and temperature grid and drawn for each part
with a fixed seed. Each part is read at codes 0 and 63 at 27 C and 3.3 V, trimmed by refbuf/trim.py
and evaluated over 3.0, 3.3 and 3.6 V and -40, 27 and 85 C. A part passes when its worst abs(VOUT -
1.500 V) is within the specification's 3 mV. The figures below are from the model, ``make yield``
with seed 1 and no reading noise, run at commit b6a2f14 on 2026-12-25 (995 s with three model bench
runs at a time).

======= ======= ======= ======== ========= ========== ==============
corner  parts   refused yield    mean (mV) sigma (mV) worst (mV)
======= ======= ======= ======== ========= ========== ==============
tt      10000   0       100.00 % 0.4368    0.2044     0.9640
ss_cold 10000   0       100.00 % 0.4217    0.2031     0.9074
ff_hot  10000   0       100.00 % 0.4840    0.2114     1.0821
sf_hot  10000   0       100.00 % 0.4294    0.2035     0.9368
all     40000   0       100.00 % 0.4430    0.2070     1.0821
======= ======= ======= ======== ========= ========== ==============

The samples give a spread (one sigma) of 1.01 mV in the offset, 357 ppm in R_b0/R_tot and 0.48 ppm
in R_u/R_tot at 27 C and 3.3 V. Untrimmed, the worst error at code 32 reaches 7.0 mV.

The tester's reading noise is a parameter of the run (``make yield READING_NOISE_UV=N``). It moves
the chosen code, and beyond a few hundred microvolts it pushes the measured span outside the
procedure's 6.0 % +- 0.15 %, so that good parts are refused. Runs of ``python3 -m refbuf.yield_ build/yield
--reading-noise-uv N`` on the same records give these figures over all four corners:

================= ======== ========== ============================
reading noise     yield    worst (mV) refused
================= ======== ========== ============================
0                 100.00 % 1.082      none
100 uVrms         100.00 % 1.121      none
300 uVrms         100.00 % 1.767      none
500 uVrms         99.70 %  2.113      0.30 %, span outside tolerance
1 mVrms           86.37 %  3.497      13.6 %, span outside tolerance
================= ======== ========== ============================

The readings at codes 0 and 63 must therefore be taken with less than about 300 uVrms of noise, by
averaging where the tester needs it.

Over the mismatch samples the span averages 5.961 % against 6.000 % without mismatch. The run draws
each part about the samples' own mean, so this shift of the mean is left out. It uses 0.04 % of the
span's 0.15 % tolerance.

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
     - loop bench, extracted, sign-off run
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
     - settle bench, extracted, sign-off run

Their analysis is in doc/circuit.rst.
