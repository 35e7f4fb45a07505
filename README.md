# nepheline-refbuf

nepheline-refbuf is a trimmed 1.500 V reference-line buffer hard macro for the column comparators of
a CMOS image sensor, on IHP SG13G2 with sg13_hv devices (AVDD 3.0 to 3.6 V, -40 to 85 C). It takes a
1.000 V reference to a 10 pF column line at a gain of 1.5, trims it by +-3 % with a 6-bit NMOS tap
tree in an rppd string, and is biased by a ZTC-point generator. The column counters switch beside
it, so rejection of AVDD is its main figure.

```
            AVDD --+---------------+-----------------------+------------------+
                   |               |                       |                  |
            +------+------+  vbp   |                       |                  |
            |  ztc_bias   +--------+-------------+         |                  |
            | ZTC core +  |  vbn   |             |         |                  |
 PD ---pd---+>start-up,   +----+   |             |         |                  |
         |  | pd switches |    |   |             |         |                  |
         |  +-------------+    | +-+-------------+-+ out1 ++------------+     |
 VIN -Rs-|vin -----------------+-+inp  fc_stage    +----->+in cs_output +-----+- vout -+- VOUT pin - line
         |                     +-+inn  (out falls  |      | NMOS CS,    |              |  10 x (rsil + cmim)
         |           fb ------->+    as inp rises) |      | PMOS load,  |              |
         |            ^          +-----------------+      | Miller Rz+Cc|              |
         +------------|-------------------------------pd->+ out1 clamp  |              |
                      |                                   +-------------+              |
                +-----+---------------------------------------------------------+      |
 TRIM[5:0] ---->| fb_trim: rppd string vout -> AVSS, 64 taps, 6-level NMOS      +------+
                | pass tree, gates driven from a filtered rail of its own       |
                +---------------------------------------------------------------+
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| avdd | supply | 3.0-3.6 V | analog supply; every bias line is referred to it or to avss |
| avss | supply | 0 V | analog ground |
| vin | input | 1.000 V | reference input (a MOS gate; the bench drives it through 1 kOhm) |
| vout | output | 1.500 V | reference line, 10 pF of rsil/cmim line |
| trim5..trim0 | input | 0 / AVDD, static | trim code, trim0 the LSB; code 0 lowest VOUT, 63 highest, 32 nominal |
| pd | input | 0 / AVDD, static | power-down, asserted high; every current off and VOUT at avss |

## Key parameters

Over tt, ss_cold, ff_hot and sf_hot, from `signoff run signoff/refbuf.toml` in the clean-clone CI
run at commit a5d510d (2026-12-26), with refbuf_core and fb_trim both simulated from their extracted layouts (Magic,
capacitance only), except the bias bench, which runs ztc_bias alone from its netlist.
doc/datasheet.rst gives every figure with its corner and source.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Gain at code 32 (ratio bench, fb_trim extracted) | 1.50003 | 1.50003 | 1.50004 | V/V |
| Trim span, code 63 over code 0 (ratio bench) | 5.9989 | 5.9990 | 5.9996 | % |
| Trim step at VOUT (fb_trim's values at typical) | 1.31 | | 1.47 | mV |
| Supply current (supply bench, tt only) | | 0.534 | | mA |
| GBW (loop bench) | 8.96 | 11.63 | 11.95 | MHz |
| PSRR at 1 MHz (psrr bench) | 59.5 | 62.3 | 63.5 | dB |
| Supply current in power-down (wake bench) | 0.018 | 0.019 | 0.022 | uA |
| Wake-up time, pd falling to VOUT within 1 mV (wake and wake_modes benches) | 1.49 | 1.58 | 1.98 | us |
| Bias unit current (bias bench) | 9.58 | 10.32 | 10.76 | uA |
| Core area (drawn refbuf_core) | | 275.4 x 111.6 | | um |
| fb_trim area (drawn) | | 75.4 x 200.2 | | um |

## Results

Two runs made these figures, both `signoff run signoff/refbuf.toml` with refbuf_core and fb_trim
simulated from their extracted layouts. The "before" column is the run at commit 1e96b30
(2026-12-25), before the power-down. The other two columns are the clean-clone CI run at commit
a5d510d (2026-12-26), with the pd inverter and clamps drawn in the core. refbuf's own wire loads
between the two cells (15 fF on fb, 50 fF on vout) are still estimates, because the macro is not
assembled yet. "Worst" is over tt, ss_cold, ff_hot and sf_hot and, where the row has them, the
fixed-seed mismatch samples. model_match compares the Python model with the extracted transistors at
tt, as the specification asks. The yield figure comes from the model alone (`make yield`, below).

| Row | Limit | Before power-down, worst (where) | Extracted, tt | Extracted, worst (where) | Status |
|---|---|---|---|---|---|
| dc_gain | >= 70 dB | 98.4 (ff_hot) | 106.6 | 98.4 (ff_hot) | met |
| phase_margin | >= 55 deg | 70.2 (ff_hot) | 71.9 | 70.2 (ff_hot) | met |
| psrr_10k | >= 55 dB | 69.2 (ff_hot) | 77.0 | 69.2 (ff_hot) | met |
| psrr_10k_mismatch | >= 55 dB | 76.8 (sample 3) | | 76.8 (sample 3) | met |
| settling | <= 300 ns | 102.7 (sf_hot) | 85.0 | 102.7 (sf_hot) | met |
| trim_error | <= 3 mV | 0.320 (ff_hot) | 0.201 | 0.320 (ff_hot) | met |
| trim_error_mismatch | <= 3 mV | 0.785 (sample 15) | | 0.739 (sample 1) | met |
| noise | <= 150 uVrms | 96.6 (sf_hot) | 84.2 | 96.6 (sf_hot) | met |
| supply_current | <= 1.1 mA | 0.534 (tt) | 0.534 | 0.534 (tt) | met |
| function_typ | <= 40 mV | 0.110 (tt) | 0.109 | 0.109 (tt) | met |
| function | <= 40 mV | 0.333 (ff_hot) | 0.109 | 0.332 (ff_hot) | met |
| startup, 2 us and 200 us ramps | <= 20 us | 1.22 (ss_cold, 2 us) | 1.14 (2 us) | 1.27 (sf_hot, 2 us) | met |
| model_match (model against extracted) | <= 0.5 mV | 0.0012 (tt) | 0.0012 | 0.0012 (tt) | met |
| psrr_1m (stretch) | >= 30 dB | 59.9 (ff_hot) | 62.3 | 59.5 (ff_hot) | met |
| untrimmed_error (printed) | | 0.320 (ff_hot) | 0.201 | 0.320 (ff_hot) | printed |
| core_dc_gain (core alone) | >= 70 dB | 98.4 (ff_hot) | 106.6 | 98.4 (ff_hot) | met |
| fb_gain_c32 (fb_trim alone) | 1.46 to 1.54 | 1.500036 (sf_hot) | 1.500035 | 1.500036 (sf_hot) | met |
| pd_current (project) | <= 1 uA | | 0.019 | 0.022 (ff_hot) | met |
| wake_time (project) | <= 5 us | | 1.58 | 1.84 (sf_hot) | met |
| pd_current_ramp (project) | <= 1 uA | | 0.0053 | 0.013 (sf_hot) | met |
| wake_time_ramp (project) | <= 5 us | | 1.73 | 1.98 (sf_hot) | met |
| pulse_recovery (project) | <= 5 us | | 1.18 | 1.28 (ss_cold) | met |
| wake_overshoot (project, printed) | | | 18.6 mV | 24.8 mV (ff_hot) | printed |
| vout_pd (project, printed) | | | -0.002 mV | 0.005 mV (ff_hot) | printed |
| ztc_flatness (project, stretch) | <= 6 % | 0.80 (sf_hot) | 0.16 | 0.80 (sf_hot) | met |
| ratio_drift (project, stretch) | <= 0.15 mV | 0.0024 (ff_hot) | 0.0024 | 0.0024 (ff_hot) | met |
| stage1_margin (project, stretch) | >= 50 mV | 66.6 (ss_cold) | 75.5 | 66.6 (ss_cold) | met |
| psrr_1m_gate_rail (project, stretch) | >= 50 dB | 59.9 (ff_hot) | 62.3 | 59.5 (ff_hot) | met |
| far_end_peak (project, stretch) | <= 150 uV | 73 (ff_hot) | 70 | 71 (ff_hot) | met |
| fb_pole (project, stretch) | >= 60 MHz | 43.0 (sf_hot) | 47.7 | 43.0 (sf_hot) | missed, printed |

Every row held with the clamps in place. In normal mode each clamp has its gate and source on one
rail, and the figures that moved are those of the redrawn core's extraction: PSRR at 1 MHz fell by
0.3 to 0.4 dB, the start-up took 0.05 us longer, the aggressor's ripple and far-end peak fell by a
few percent, and the rest repeated to the printed digits. The trim rows' mismatch samples are other
parts than before. With the same two samples on the schematic, VOUT at code 0 moved by 2 to 3 mV
between commits 5cffb5a and 3b72f0d while every corner figure repeated. The clamps are off in normal
mode, so the move is taken to come from the samples' random draws, which change when the netlist
gains devices (eight here). It was not traced further.

core_dc_gain comes from `signoff run signoff/refbuf_core.toml` and fb_gain_c32 from `signoff run
signoff/fb_trim.toml`, both in the same CI run. The core passes the kit's DRC, LVS (160 devices, 6
ports) and the extraction, and catches the planted n-well fault. fb_trim passes DRC, LVS (432
devices, 10 ports) and the extraction. In the sign-off of the whole buffer the Miller slip fails
phase_margin at all four corners (-11.8 to -6.6 deg), the exchanged tree bits fail model_match
(1.31 mV at tt), and the start-up left ungated in power-down fails pd_current at all four corners
(71 to 119 uA). The model bench prints the model's settling and wake-up beside the transistors' at
every corner (86.3 against 85.0 ns and 1.595 against 1.583 us at tt), gating nothing. The block
budgets that the design misses (fb pole, string capacitance, GBW spread, gm1, gm2, the core's white
noise and 1/f corner, slew) stand in signoff/pending with their figures.

The tree's gates are driven from a rail of fb_trim's own, fed from AVDD through two RC sections that
carry no DC current. That took PSRR at 1 MHz from 37.6 to 59.9 dB at the worst corner and the
aggressor's peak at the line's far end from 414 to 73 uV. doc/design_notes.rst has the figures
before and after at every corner.

The blocks, their sizes, the model, the layout and the crossing runs are described in
doc/circuit.rst, design failures and their fixes in doc/design_notes.rst, and the review findings
in doc/design_review.rst.

![fb_trim](doc/plots/fb_trim.png)

fb_trim as drawn (75.4 x 200.2 um). The string's top section is at the upper left, the 63 trim
segments form one column with the tree's six levels in columns to their right, the bottom section
is at the lower left, the gate rail's two cmims are at the top, and the gate drivers with the trim
pins are at the bottom.

### Yield

`make yield` at commit 3b72f0d (2026-12-26, 29.4 minutes beside a sign-off run) ran the model across
10,000 virtual parts at each of the four corners, with seed 1 and no tester reading noise, on model
bench records of both extracted leaves. Each part is drawn about the 16 mismatch samples' own mean
with their spread. Every part met the specification's 3 mV after trim (yield 100.00 %, none
refused). The error after trim averaged 0.437 mV with a sigma of 0.206 mV, and the worst part
reached 1.016 mV (ff_hot). On the same records, 300 uVrms of reading noise refused no part, 500
uVrms refused 0.28 % for their span and 1 mVrms 11.57 % (doc/datasheet.rst, Yield).

### Release

In the clean-clone CI runs at commits a5d510d and 1204ed3 (below), `signoff run` ended SIGNOFF PASS
on all three configurations, signoff/refbuf.toml, signoff/refbuf_core.toml and signoff/fb_trim.toml, with the
figures of the table above. Every row of the specification and the power-down's rows are met on both
extracted leaves, and every planted fault is caught. No `--release` run was made at that commit.
These items stay open in signoff/pending, as the project's own rows, which signoff does not judge:

- The assembled macro (refbuf_macro) is not built, so there is no top-level GDS, no pins at its
  edge and no abstract, and its locked limits have no configuration yet.
- The project's stretch row fb_pole is missed (43.0 MHz at sf_hot against 60 MHz), and so are the
  block budgets listed above. The rows that they serve are met.

## Trim procedure

`make trim MEAS=codes.csv` reads tester readings of VOUT at codes 0 and 63 (header `code,vout_v`)
and prints the code, the predicted VOUT and the predicted residual error. A part whose 1.500 V lies
outside its span by less than half a step gets the end code. A part whose span V63/V0 - 1 lies
outside 5.82 to 6.14 % is refused, a window that holds every simulated corner and mismatch sample
and 300 uVrms of noise on each reading (doc/circuit.rst, Trim procedure). Readings are plain decimals
only, and a file that the procedure cannot use is refused with exit code 2. With `READING_NOISE_UV=N` it also
prints `predicted_error_sigma_mv`, the spread of the residual that N uVrms of independent noise on
each reading gives. That spread is N at codes 0 and 63 and about 0.71 N at mid codes (0.21 mV at
code 32 for 300 uVrms). A neighbouring code chosen because of the noise is not counted in it.

## How to run

    make typical      # every bench on the whole buffer at tt in one signoff sim call, then the table
    bash .ci/run      # installs what is missing, builds, signs off every configuration, runs the tests

| Target | What it does |
|---|---|
| `make typical` | every bench at tt on all cores (`signoff sim`, no mismatch), ending with the results table |
| `make corners` | every bench at ss_cold, ff_hot and sf_hot |
| `make mismatch` | the psrr and trim benches with their fixed-seed mismatch samples at tt |
| `make crossings` | the blocks' shortest benches at the crossings of process, supply, temperature and passives (tb/crossings.toml, outside CI) |
| `make layout` | draws the core and fb_trim (build/gds/refbuf_core.gds, build/gds/fb_trim.gds) and their pictures (doc/plots/) |
| `make rules` | the project's own measure of LU.b and the wide-metal spacing on both drawn cells |
| `make trim MEAS=codes.csv` | the product trim procedure on tester readings (header `code,vout_v`, rows for codes 0 and 63): prints the code and the predicted residual error (`READING_NOISE_UV` adds its spread) |
| `make test` | pytest: the trim procedure, the model's equations and records, the yield run on synthetic records, the layout rule measure and the drawn string's check |
| `make check` | builds netlists and layout, `signoff run` on every configuration in signoff/, then the rules and the drawn string's check against the generator (what CI runs) |
| `make netlists` | ip/fb_trim.spice from its generator ip/gen_fb_trim.py, into build/gen/ |
| `make yield` | the model bench at the four corners and at 16 mismatch samples at tt, then the model across 10,000 virtual parts a corner (`refbuf/yield_.py`; `PARTS`, `SEED` and `READING_NOISE_UV` set the run) |
| `make plots` | the loop, psrr, noise, settle, wake, trim and model benches at the four corners (`signoff sim`, build/plots), then doc/plots.py draws the datasheet's plots into doc/plots/ |

While designing, `signoff sim signoff/refbuf.toml BENCH --corner tt` prints one bench at one corner.

A whole `.ci/run` on a clean clone of commit 1204ed3 beside a copy of the shared folder, with an
empty HOME, took 954 s (15.9 minutes, 956 s by `time`) on 8 cores on 2026-12-26. All three
configurations ended SIGNOFF PASS, 253 tests passed, and every row printed the same figure as in the
run at a5d510d that the tables above quote. On 2 cores expect about four times as long.

## Tools it needs

- `signoff`, the project's sign-off command (on the machine image). `signoff run` prints a verdict
  as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  fails stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), KLayout with its Python module,
  Magic and netgen, Python 3 with NumPy and pytest, and GNU make.
- matplotlib (3.11.2 from PyPI) for `make plots` alone. CI does not draw the plots.

## Layout of the repository

    ip/        ztc_bias, fc_stage, cs_output, fb_trim (generated by gen_fb_trim.py), refbuf_core, refbuf
    tb/        fixtures.spice, one deck a bench, crossings.toml
    layout/    refbuf_core.py (the core's script), its three blocks, fb_trim.py, kit.py, rules.py,
               resistors.py (the drawn string against the generator)
    refbuf/    trim.py (the product trim procedure), model.py (the model), yield_.py (the yield run),
               trim_bench.py and model_bench.py (command benches), spice.py
    signoff/   refbuf.toml, refbuf_core.toml, fb_trim.toml, copies of the locked limits, pending
    tests/     test_trim.py, test_model.py, test_yield.py, test_rules.py, test_string.py, cases/ (the project's own
               inputs), faults/ (planted bugs)
    doc/       datasheet.rst, circuit.rst, design_notes.rst, design_review.rst, plots.py, plots/
