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
   * - pd
     - input
     - 0 or AVDD, static
     - Power-down, asserted high. The bias, both stages and the string's current are off, and VOUT
       is pulled to avss through the string.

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

The figures of this section come from these runs.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/refbuf.toml`` at commit 9792724 on 2026-12-26, every row at tt, ss_cold, ff_hot and sf_hot and the fixed-seed mismatch samples (16 for the trim rows, 8 for PSRR at 10 kHz), and the three planted faults, SIGNOFF PASS. The clean-clone CI run (``bash .ci/run``) at 9462052 printed the same figure for every row and ended SIGNOFF PASS on all four configurations
   * - macro
     - ``signoff run signoff/refbuf_macro.toml`` at the same commit (DRC, LVS, flat extraction, LEF, the committed LEF against the one built, the settle bench on the flat extraction at the four corners and the planted fault trim_bus_reversed, SIGNOFF PASS)
   * - fb_trim
     - ``signoff run signoff/fb_trim.toml`` (DRC, LVS, extraction and the ratio bench at the four corners, SIGNOFF PASS), and ``signoff extract signoff/fb_trim.toml`` at commit 9792724 for the capacitance of the taps
   * - core
     - ``signoff run signoff/refbuf_core.toml`` (DRC, LVS, extraction, the core_ac bench at the four corners and the planted fault pair_well_to_avdd, SIGNOFF PASS)
   * - plots
     - ``make plots`` at commit 3a591ef on 2026-12-26, which is ``signoff sim`` of the loop, psrr, noise, settle, wake, trim and model benches at tt, ss_cold, ff_hot and sf_hot without mismatch, then doc/plots.py

In the sign-off run both leaf cells, refbuf_core and fb_trim, are simulated from their extracted
layouts (Magic, capacitance only), and the top level's wires between them are loads taken from the
macro's flat extraction (1.6 fF on fb, 10.9 fF on vout and 8.2 fF on vin, doc/circuit.rst). "Extracted" in
the source column means this. The macro's own settling row runs on its flat extraction, which the
column calls "macro, flat". The ratio bench runs fb_trim alone from the same extraction. The bias
bench runs ztc_bias alone from its netlist, which the column calls "schematic". Typical figures are
at tt. Minimum and maximum are over the four corners, or over the fixed-seed mismatch samples at tt
where the parameter names them, with the corner or sample given beside each. The plots run printed
every figure that it shares with the sign-off run to the same digits.

Every row of the sign-off run was met (18 of 18, the specification's 13 and the power-down's 5), the
macro's settling row was met on the flat extraction, and every planted fault was caught. Compared
with the CI run at a5d510d, before the macro was drawn, the top level's wires are smaller than the
estimates they replace (15 fF on fb and 50 fF on vout). Phase margin rose by 0.2 deg, settling fell
by 0.4 ns at tt and 1.9 ns at sf_hot, the noise by up to 0.2 uVrms and the wake-up overshoot by up
to 0.6 mV. The other figures of the corners repeated to the printed digits or within a few units
of the last. The trim rows' mismatch
samples are other parts than before, because the samples' random draws follow the simulated
netlists and fb_trim was redrawn (README, Results).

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
     - 0.145 (ss_cold)
     - 0.201
     - 0.320 (ff_hot)
     - mV
     - max 3
     - sign-off, extracted
   * - VOUT error after trim, 16 mismatch samples
     - 0.067 (sample 2)
     -
     - 0.742 (sample 9)
     - mV
     - max 3
     - sign-off, extracted
   * - VOUT error at code 32 over supply and temperature, 16 mismatch samples
     - 0.067 (sample 2)
     -
     - 2.72 (sample 6)
     - mV
     -
     - sign-off, extracted
   * - abs(VOUT - 1.500 V) at code 32 from power-up, AVDD aggressor on
     - 0.060 (ss_cold)
     - 0.109
     - 0.332 (ff_hot)
     - mV
     - max 40
     - sign-off, extracted
   * - VOUT at code 0
     - 1.45657 (ff_hot)
     - 1.45679
     - 1.45684 (ss_cold)
     - V
     -
     - sign-off, extracted
   * - VOUT at code 63
     - 1.54395 (ff_hot)
     - 1.54418
     - 1.54423 (ss_cold)
     - V
     -
     - sign-off, extracted
   * - Gain at code 32, fb_trim alone
     - 1.500035 (ff_hot)
     - 1.500035
     - 1.500036 (sf_hot)
     - V/V
     - 1.46 to 1.54
     - fb_trim, extracted
   * - Trim span, VOUT(63)/VOUT(0) - 1, fb_trim alone
     - 5.9989 (ff_hot)
     - 5.9990
     - 5.9996 (sf_hot)
     - %
     -
     - sign-off, extracted
   * - Trim step at VOUT, code 0 to 1 and code 62 to 63
     - 1.310
     -
     - 1.469
     - mV
     -
     - fb_trim's netlist, calculated
   * - Drift of VOUT from the string's ratio, 27 C to -40 C and 85 C
     - 0.0023 (ss_cold, sf_hot)
     -
     - 0.0024 (tt, ff_hot)
     - mV
     - max 0.15
     - sign-off, extracted
   * - Open-loop DC gain
     - 98.4 (ff_hot)
     - 106.6
     - 108.9 (ss_cold)
     - dB
     - min 70
     - sign-off, extracted
   * - Phase margin at gain 1.5 with the 10 pF line
     - 70.4 (ff_hot)
     - 72.1
     - 73.3 (ss_cold)
     - deg
     - min 55
     - sign-off, extracted
   * - Gain margin
     - 20.0 (ff_hot)
     - 21.6
     - 23.0 (sf_hot)
     - dB
     -
     - sign-off, extracted
   * - Loop crossover frequency
     - 6.14 (sf_hot)
     - 7.96
     - 8.17 (ss_cold)
     - MHz
     -
     - sign-off, extracted
   * - GBW
     - 8.97 (sf_hot)
     - 11.65
     - 11.96 (ss_cold)
     - MHz
     -
     - sign-off, extracted
   * - Pole of the feedback network
     - 42.9 (sf_hot)
     - 47.7
     - 52.3 (ff_hot)
     - MHz
     - min 60, missed
     - sign-off, extracted
   * - PSRR from AVDD at 10 kHz
     - 69.2 (ff_hot)
     - 77.0
     - 77.5 (ss_cold)
     - dB
     - min 55
     - sign-off, extracted
   * - PSRR from AVDD at 10 kHz, 8 mismatch samples
     - 76.76 (sample 3)
     -
     - 77.14 (sample 7)
     - dB
     - min 55
     - sign-off, extracted
   * - PSRR from AVDD at 100 kHz
     - 58.8 (ff_hot)
     - 60.2
     - 60.5 (sf_hot)
     - dB
     - min 55
     - sign-off, extracted
   * - PSRR from AVDD at 1 MHz
     - 59.5 (ff_hot)
     - 62.3
     - 63.5 (sf_hot)
     - dB
     - min 30
     - sign-off, extracted
   * - Lowest PSRR from 10 kHz to 1 MHz, and where it lies
     - 56.6 (ff_hot, 245 kHz)
     - 57.8 (234 kHz)
     - 59.4 (sf_hot, 174 kHz)
     - dB
     -
     - sign-off, extracted
   * - Ripple at the VOUT pin, AVDD aggressor on
     - 1.18 (sf_hot)
     - 1.33
     - 1.41 (ff_hot)
     - mVpp
     -
     - sign-off, extracted
   * - Ripple at the far end of the line, AVDD aggressor on
     - 63 (sf_hot)
     - 101
     - 113 (ff_hot)
     - uVpp
     -
     - sign-off, extracted
   * - Peak at the far end of the line during a burst, from the quiet mean
     - 52 (sf_hot)
     - 71
     - 71 (ff_hot)
     - uV
     - max 150
     - sign-off, extracted
   * - Settling to 1 mV after a 200 mV input step with 1 ns edges
     - 84.0 (ff_hot)
     - 84.6
     - 100.8 (sf_hot)
     - ns
     - max 300
     - sign-off, extracted
   * - Settling as above, the whole macro extracted flat
     - 84.0 (ff_hot)
     - 84.6
     - 100.8 (sf_hot)
     - ns
     - max 300
     - macro, flat
   * - Steepest slope of VOUT on the 300 mV output step, rising
     - 7.24 (sf_hot)
     - 9.10
     - 9.66 (ff_hot)
     - V/us
     -
     - sign-off, extracted
   * - Steepest slope of VOUT on the 300 mV output step, falling
     - 7.94 (sf_hot)
     - 9.95
     - 10.68 (ff_hot)
     - V/us
     -
     - sign-off, extracted
   * - Start-up from AVDD at 2.9 V to VOUT within 1 mV, 2 us ramp
     - 1.02 (ff_hot)
     - 1.14
     - 1.27 (sf_hot)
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
     - 71.0 (ss_cold)
     - 84.1
     - 96.4 (sf_hot)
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
     - 0.495 (sf_hot)
     - 0.534
     - 0.557 (ff_hot)
     - mA
     -
     - sign-off, extracted
   * - Bias unit current of ztc_bias
     - 9.58 (sf_hot)
     - 10.32
     - 10.76 (ff_hot)
     - uA
     -
     - sign-off, schematic
   * - Spread of the bias unit current over -40, 27 and 85 C
     - 0.16 (tt)
     -
     - 0.80 (sf_hot)
     - %
     - max 6
     - sign-off, schematic

The limits are the specification's, except the drift of the string's ratio, the pole of the feedback
network, the peak at the far end of the line and the spread of the bias current, which are the
project's own stretch rows, and the gain at code 32 of fb_trim alone, which is the locked row of
fb_trim's own sign-off. PSRR at 1 MHz is the specification's stretch row, and the project's stretch
row psrr_1m_gate_rail holds it to 50 dB. PSRR at 100 kHz is the project's stretch row psrr_100k,
because the counters' burst envelope lies near that frequency. The curve's lowest point lies
between the gate rail's roll-off and the output stage's own supply path, at 170 to 250 kHz, and is
printed without a limit. The ratio benches of the sign-off and fb_trim runs are the
same deck on the same extraction and printed the same figures. The trim procedure chose code 32 at
every corner and codes 30 to 34 over the mismatch samples. The step of the trim code at VOUT follows
from fb_trim's resistor values at typical and was not simulated.

The AVDD aggressor is a bench fixture that sinks about 5 mA on the package side of the avdd pin,
clocked at 50 MHz with 1 ns edges in 2 us bursts every 10 us, behind 1 Ohm and 2 nH of package. It
puts 31 to 45 mVpp on the avdd pin. The ripple figures are peak to peak over one burst. With the
200 us ramp, VOUT is within 1 mV of its final value before AVDD reaches 2.9 V, so the start-up time
reads 0 at every corner.

The Python model (refbuf/model.py) takes its parameters from block runs of the model bench at each
corner and predicts VOUT at every code, PSRR, noise, settling, the wake-up time and phase margin.
Its settling is a transient of the first stage's slew, the output's lag while slewing up, the
string and the gate rail's tail, and its wake-up time is the bias chain's restart followed by that
transient (doc/circuit.rst, Model). The table compares it with the transistors at the four corners.
The model's figures and the transistors' VOUT, PSRR, settling and wake-up come from ``signoff sim
signoff/refbuf.toml model --corner tt,ss_cold,ff_hot,sf_hot --samples 0`` at commit 58f7929, in
which the model bench runs the psrr, settle and wake decks itself on the same cells. The
transistors' noise and phase margin come from the sign-off run, whose cells are the same.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure, transistors (extracted) / model
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
   * - Worst abs(VOUT) difference at codes 0, 1, 2, 4, 8, 16, 32 and 63 (mV)
     - 0.0012
     - 0.0009
     - 0.0003
     - 0.0009
   * - PSRR at 10 kHz (dB)
     - 77.0 / 77.0
     - 77.5 / 77.5
     - 69.2 / 69.3
     - 76.2 / 76.2
   * - PSRR at 100 kHz (dB)
     - 60.2 / 60.1
     - 60.0 / 60.0
     - 58.8 / 58.8
     - 60.5 / 60.4
   * - PSRR at 1 MHz (dB)
     - 62.3 / 61.8
     - 62.6 / 62.2
     - 59.5 / 59.2
     - 63.5 / 62.9
   * - Output noise, 100 Hz to 10 MHz (uVrms)
     - 84.1 / 83.8
     - 71.0 / 70.7
     - 95.4 / 94.9
     - 96.4 / 96.2
   * - Settling to 1 mV (ns)
     - 84.6 / 85.9
     - 84.4 / 82.8
     - 84.0 / 86.5
     - 100.8 / 102.3
   * - Wake-up after 20 us of power-down (us)
     - 1.583 / 1.596
     - 1.693 / 1.715
     - 1.494 / 1.488
     - 1.843 / 1.901
   * - Phase margin (deg)
     - 72.1 / 72.4
     - 73.3 / 73.5
     - 70.4 / 70.9
     - 73.3 / 73.4

The worst difference in VOUT is the specification's row model_match (0.5 mV), which it judges at tt
alone. The other figures gate nothing. The model's settling is within 3 % of the transistors' and
its wake-up within 4 % at every corner. Its PSRR lies within 0.1 dB of the transistors at 10 kHz
and 100 kHz and within 0.6 dB at 1 MHz, where the output stage's own gain from AVDD sets the figure
(doc/circuit.rst, Model).

Power-down
----------

With pd high the bias, both stages and the start-up are off, and VOUT is pulled to avss through the
string. When pd falls, the bias restarts as at power-up, the output stage slews VOUT onto the line
and the loop settles. The defined wake-up time is the worst of the three wake-up figures below over
the four corners, 1.99 us (sf_hot, after a supply ramp with pd high). The line may be used once
it has passed.

.. list-table::
   :header-rows: 1
   :widths: 40 13 9 13 7 8 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Supply current in power-down, mean of the last 5 us of 20 us
     - 0.0179 (sf_hot)
     - 0.0190
     - 0.0221 (ff_hot)
     - uA
     - max 1
     - sign-off, extracted
   * - Supply current with pd high through the supply ramp, 7 to 12 us
     - 0.0052 (ss_cold)
     - 0.0053
     - 0.0130 (sf_hot)
     - uA
     - max 1
     - sign-off, extracted
   * - Highest VOUT over the last 5 us of power-down
     - -0.002 (tt)
     - -0.002
     - 0.005 (ff_hot)
     - mV
     -
     - sign-off, extracted
   * - Highest VOUT during the supply ramp with pd high
     - 5.36 (sf_hot)
     - 5.91
     - 6.26 (ss_cold)
     - mV
     -
     - sign-off, extracted
   * - Wake-up, pd falling after 20 us of power-down to VOUT within 1 mV of its operating point
     - 1.494 (ff_hot)
     - 1.583
     - 1.843 (sf_hot)
     - us
     - max 5
     - sign-off, extracted
   * - Wake-up as above, pd falling after a supply ramp with pd high
     - 1.597 (ff_hot)
     - 1.731
     - 1.985 (sf_hot)
     - us
     - max 5
     - sign-off, extracted
   * - Recovery from a 50 ns pd pulse while running, to VOUT within 1 mV
     - 1.085 (ff_hot)
     - 1.186
     - 1.281 (ss_cold)
     - us
     - max 5
     - sign-off, extracted
   * - Overshoot of VOUT above its operating point on wake-up
     - 11.8 (sf_hot)
     - 18.0
     - 24.4 (ff_hot)
     - mV
     -
     - sign-off, extracted
   * - Dip of VOUT on a 50 ns pd pulse
     - 1280 (sf_hot)
     - 1413
     - 1425 (ss_cold)
     - mV
     -
     - sign-off, extracted

The limits are the project's own rows (pd_current, pd_current_ramp, wake_time, wake_time_ramp and
pulse_recovery), judged at every corner. The wake and wake_modes benches (doc/circuit.rst, Benches)
hold pd high for 20 us, and the supply current includes whatever still charges nodes that float in
power-down. A 50 ns pulse is long enough for the clamps to take the bias lines and the driver's gate
to their rails, so VOUT falls most of the way to avss before the buffer restarts, and it recovers
faster than a full wake-up, because the folding sinks' gates, which float in power-down, have had no
time to discharge (doc/circuit.rst, Model).

.. figure:: plots/wake.png
   :width: 100 %

   VOUT waking at the four corners, from pd's falling edge after 20 us of power-down, in full above
   and about 1.500 V below. Wake bench, extracted, plots run.

Trim procedure
--------------

Each part is trimmed once, at 27 C and AVDD = 3.3 V with VIN at 1.000 V. VOUT is read at code 0 and
at code 63, and the two readings are written to a CSV file.
``make trim MEAS=codes.csv READING_NOISE_UV=300`` (or
``python3 -m refbuf.trim codes.csv --reading-noise-uv 300``) runs refbuf/trim.py on them. It prints the code to program on trim5..trim0, the VOUT and the error that
it predicts, and the spread of that error from the tester's reading noise. The procedure solves the
ratio law of the string, VOUT(k) = VOUT(0)/(1 - k r) with r the ratio of one trim segment to the
string's resistance under the code-0 tap, from the two readings, so no reading at another code is
needed. The option ``--target`` sets another target than 1.500 V. A target that lies outside V0 to
V63 by less than half the end step is given the end code.

The file has the header ``code,vout_v`` and one row for each of codes 0 and 63, in either order,
with VOUT in volts. It may begin with a UTF-8 byte-order mark. Codes are plain ASCII digits, and
readings plain decimals (sign, digits, point and exponent). These are the readings of the trim bench
at tt in the sign-off run:

.. code-block:: text

   code,vout_v
   0,1.4567898
   63,1.5441824

With a reading noise of 300 uVrms the procedure prints:

.. code-block:: text

   code = 32
   predicted_vout_v = 1.499907
   predicted_error_mv = -0.0931
   predicted_error_sigma_mv = 0.2125

predicted_error_sigma_mv is the standard deviation of the predicted VOUT when each reading carries
independent noise of the given rms. It equals the noise at codes 0 and 63 and is about 0.71 times
the noise at mid codes. A neighbouring code chosen because of the noise is not part of it. Without
READING_NOISE_UV (or ``--reading-noise-uv``) the noise is taken as 0 and the line reads 0.0000. The
two readings must carry no more than 300 uVrms of noise each (see Yield), and the procedure refuses
a larger figure, because the span window was set for it.

The trim corrects the buffer's offset and the string's ratio at the VIN that the part sees while it
is read. An error of the reference itself moves VOUT by 1.5 times that error.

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
   * - A row has other than two fields, a code other than 0 or 63, a code or reading that is not a plain decimal (such as ``1_455``, ``1.455 V``, ``nan`` or digits of another script), a reading too large to be finite, or a code given twice.
     - A garbled file.
   * - The reading of code 0 or of code 63 is missing.
     - Two readings are needed.
   * - A reading lies outside -0.5 to 4.1 V.
     - Not VOUT in volts (readings in mV, or another column).
   * - V63 <= V0, or V0 <= 0.
     - Trim pins exchanged, a stuck level or a dead part.
   * - The span V63/V0 - 1 lies outside 5.82 to 6.14 %.
     - Not a part of this design.
   * - The target lies outside V0 to V63 by half the end step or more.
     - Out of the trim range.
   * - ``--reading-noise-uv`` or ``--target`` is not a plain decimal, or the noise exceeds 300 uV.
     - Refused by the option parser with exit code 2, before the file is read.

Layout
------

The macro is one flat cell, refbuf, 282.9 um x 193.4 um (54722 um2), drawn by ``make layout`` into
build/gds/refbuf.gds, with its abstract in lef/refbuf.lef (CLASS BLOCK, origin at the lower left
corner). The digital pins (pd and the trim code) are on the left edge, and vout with vin beside it
on the right edge, which must face the column line. avdd and avss reach both edges.

The netlist that is handed over is ip/refbuf.spice, which places ip/refbuf_core.spice (with its
blocks ztc_bias, fc_stage and cs_output) and ip/fb_trim.spice, and it is the schematic against
which the macro's LVS passes. An xschem schematic places the macro with ip/refbuf.sym, whose pins
follow the .subckt line in its order and whose netlist includes the three files.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 28 28

   * - Pin
     - Edge
     - Layer
     - Rectangle x (um)
     - Rectangle y (um)
   * - avdd
     - left, right
     - Metal4
     - 0 to 1, 281.92 to 282.92
     - 86.68 to 90.68
   * - avss
     - left, right
     - Metal4
     - 0 to 1, 281.92 to 282.92
     - 0.05 to 4.05
   * - vin
     - right
     - Metal4
     - 281.92 to 282.92
     - 98.68 to 99.68
   * - vout
     - right
     - Metal4
     - 281.92 to 282.92
     - 106.68 to 109.68
   * - pd
     - left
     - Metal4
     - 0 to 1
     - 110.68 to 111.68
   * - trim5
     - left
     - Metal3
     - 0 to 1
     - 125.295 to 125.895
   * - trim4
     - left
     - Metal3
     - 0 to 1
     - 132.145 to 132.745
   * - trim3
     - left
     - Metal3
     - 0 to 1
     - 138.645 to 139.245
   * - trim2
     - left
     - Metal3
     - 0 to 1
     - 144.495 to 145.095
   * - trim1
     - left
     - Metal3
     - 0 to 1
     - 150.995 to 151.595
   * - trim0
     - left
     - Metal3
     - 0 to 1
     - 156.595 to 157.195

The LEF blocks Metal1 to TopMetal1 over the whole macro, so the level above may cross it on
TopMetal2 alone. Two nets inside the macro need care from the level above:

- fb, the inverting input, runs on Metal3 within x = 166.9 to 168.0 um from the input pair at
  y = 52.0 um up to fb_trim at y = 117.9 um, and on Metal2 to y = 121.3 um, where the tree's last
  level takes it. No switching wire, clock or trim line may run over that strip on TopMetal2,
  because 1 fF from a 3.3 V edge puts 3.3 fC onto fb, which holds a few hundred fF, a step of
  several millivolts that the loop must then settle.
- vout leaves on a 3 um pin. The line from it to the columns should be shielded by avss, and no
  switching wire should run beside it for more than a few um.

The macro holds no metal or active fill, so the level above fills, keeping fill off the two regions
above. A substrate-tie ring, 1 um wide on avss, runs round the whole macro, and another round
fb_trim's string and cmims. Every rppd point lies within 19.0 um of a tie.

In ``signoff run signoff/refbuf_macro.toml`` at commit 9792724 the macro passes the kit's DRC deck,
LVS against ip/refbuf.spice with its two leaves, the flat extraction, the LEF check and the check
that the committed LEF equals the one built, and LVS catches the planted fault trim_bus_reversed.
The leaves are signed off alone as well, refbuf_core (DRC, LVS, extraction and core_dc_gain) and
fb_trim (DRC, LVS, extraction and fb_gain_c32). doc/circuit.rst (Layout) describes both and the
macro's wiring.

.. figure:: plots/refbuf.png
   :width: 100 %

   The macro as drawn (``make layout``). refbuf_core lies along the bottom, ztc_bias, fc_stage and
   cs_output from left to right. fb_trim is turned over it, with the string at the top, the tree
   in the middle and the gate drivers at the left, beside the trim pins.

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
taken over the samples at each point of the supply and temperature grid. Each part is drawn about
the samples' own mean with that spread and a fixed seed, and the mean's shift from the tt record is
kept at every corner, so that the parts' span centres at 5.96 % like the samples' rather than at
the corners' 6.00 %. Each part is read at codes 0 and 63 at 27 C and 3.3 V, trimmed by
refbuf/trim.py and evaluated over 3.0, 3.3 and 3.6 V and -40, 27 and 85 C. A part passes when its
worst abs(VOUT - 1.500 V) is within the specification's 3 mV. The figures below are from the model,
``make yield`` with seed 1 and no reading noise at commit 3b72f0d on 2026-12-26 (29.4 minutes with
three model bench runs at a time, beside a sign-off run), with both leaves extracted in the model
bench's records.

======= ======= ======= ======== ========= ========== ==============
corner  parts   refused yield    mean (mV) sigma (mV) worst (mV)
======= ======= ======= ======== ========= ========== ==============
tt      10000   0       100.00 % 0.4307    0.2045     0.9815
ss_cold 10000   0       100.00 % 0.4202    0.2032     0.9248
ff_hot  10000   0       100.00 % 0.4697    0.2105     1.0158
sf_hot  10000   0       100.00 % 0.4259    0.2037     0.9542
all     40000   0       100.00 % 0.4366    0.2064     1.0158
======= ======= ======= ======== ========= ========== ==============

The samples give a spread (one sigma) of 1.27 mV in the offset, 207 ppm in R_b0/R_tot and 0.59 ppm
in R_u/R_tot at 27 C and 3.3 V, and their mean lies 0.44 mV, -15.6 ppm and -3.75 ppm from the tt
record. Only the shift in R_u/R_tot, which sets the span, exceeds the uncertainty of a mean over 16
samples. The other two are kept as they fall, and the trim removes the offset's share. Untrimmed, the worst error at code 32 reaches 8.8 mV.

The tester's reading noise is a parameter of the run (``make yield READING_NOISE_UV=N``). It moves
the chosen code and spreads the measured span, and above 300 uVrms it pushes some parts outside the
procedure's span window of 5.82 to 6.14 % (doc/circuit.rst, Trim procedure), so that good parts are
refused. Runs of ``python3 -m refbuf.yield_ build/yield --parts 10000 --seed 1 --reading-noise-uv N``
on the records of the same ``make yield`` give these figures over all four corners:

================= ======== ========== ==============================
reading noise     yield    worst (mV) refused
================= ======== ========== ==============================
0                 100.00 % 1.016      none
100 uVrms         100.00 % 1.144      none
300 uVrms         100.00 % 1.650      none
500 uVrms         99.72 %  2.087      0.28 %, span outside window
1 mVrms           88.42 %  4.393      11.57 %, span outside window
================= ======== ========== ==============================

At 1 mVrms a further 0.01 % of the parts are trimmed but miss the 3 mV limit. The readings at codes
0 and 63 must therefore carry at most 300 uVrms of noise each, by averaging where the tester needs
it.

Over the 16 mismatch samples of that run the span is 5.948 to 5.976 % (mean 5.960 %, one sigma
0.0066 %), and over the corners 5.999 %. The earlier run drew its parts about the nominal record
and kept only the samples' spread, so its span centred at 6.00 % and its refusals under reading
noise were too few for the window of that time (6.0 % +- 0.15 %). The window is now placed about
both centres (doc/circuit.rst, Trim procedure), and at 500 uVrms the run with the samples' mean
kept refuses 0.28 % of the parts.

Not met
-------

Every row of the specification and every row of the power-down is met. The project's stretch row for the pole
of the feedback network is missed (42.9 MHz at sf_hot against 60 MHz), and the design misses these
block budgets of its architecture, with the rows that they serve still met:

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 40

   * - Budget
     - Target
     - Worst (corner)
     - Source and run
   * - Capacitance on the feedback taps (cfb_ff)
     - 300 fF
     - 650 fF (ss_cold)
     - ratio bench, extracted, sign-off run
   * - GBW spread against tt
     - +-15 %
     - -23 % (sf_hot)
     - loop bench, extracted, sign-off run
   * - gm of the input device
     - 0.25 mS
     - 0.245 mS (sf_hot)
     - margin bench, extracted, sign-off run
   * - gm of the output driver
     - 3 mS
     - 2.99 mS (sf_hot)
     - margin bench, extracted, sign-off run
   * - Input-referred white noise of the core at 1 MHz
     - 18 nV/rtHz
     - 18.5 nV/rtHz (sf_hot)
     - core_ac bench, extracted, core run
   * - 1/f corner of the core
     - 20 kHz
     - 89.1 kHz (ss_cold)
     - core_ac bench, extracted, core run
   * - Slew rate up, by the steepest slope of VOUT
     - 20 V/us
     - 7.24 V/us (sf_hot)
     - settle bench, extracted, sign-off run

Their analysis is in doc/circuit.rst.
