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

Over tt, ss_cold, ff_hot and sf_hot, from `signoff run signoff/refbuf.toml` at commit 1e96b30
(2026-12-25), with refbuf_core and fb_trim both simulated from their extracted layouts (Magic,
capacitance only), except the bias bench, which runs ztc_bias alone from its netlist.
doc/datasheet.rst gives every figure with its corner and source.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Gain at code 32 (ratio bench, fb_trim extracted) | 1.50003 | 1.50003 | 1.50004 | V/V |
| Trim span, code 63 over code 0 (ratio bench) | 5.9989 | 5.9990 | 5.9996 | % |
| Trim step at VOUT (fb_trim's values at typical) | 1.31 | | 1.47 | mV |
| Supply current (supply bench, tt only) | | 0.534 | | mA |
| GBW (loop bench) | 8.96 | 11.63 | 11.95 | MHz |
| PSRR at 1 MHz (psrr bench) | 59.9 | 62.7 | 63.5 | dB |
| Bias unit current (bias bench) | 9.58 | 10.32 | 10.76 | uA |
| Core area (drawn refbuf_core) | | 275.4 x 111.6 | | um |
| fb_trim area (drawn) | | 75.4 x 200.2 | | um |

## Results

Two runs made these figures. The schematic column is `signoff run signoff/refbuf.toml` at commit
9009cd0 (2026-12-25), before anything was drawn, with estimated wire loads on the core's nets and in
fb_trim, and before fb_trim's gate rail (below). The extracted columns are `signoff run
signoff/refbuf.toml` at commit 1e96b30 (2026-12-25), with refbuf_core and fb_trim both simulated
from their extracted layouts. refbuf's own wire loads between the two (15 fF on fb, 50 fF on vout)
are still estimates, because the macro is not assembled yet. "Worst" is over tt, ss_cold, ff_hot
and sf_hot and, where the row has them, the fixed-seed mismatch samples. model_match compares the
Python model with the extracted transistors at tt, as the specification asks. The yield figure
comes from the model alone (`make yield`, below).

| Row | Limit | Schematic, worst (where) | Extracted, tt | Extracted, worst (where) | Status |
|---|---|---|---|---|---|
| dc_gain | >= 70 dB | 98.4 (ff_hot) | 106.6 | 98.4 (ff_hot) | met |
| phase_margin | >= 55 deg | 68.5 (ff_hot) | 71.9 | 70.2 (ff_hot) | met |
| psrr_10k | >= 55 dB | 69.5 (ff_hot) | 77.0 | 69.2 (ff_hot) | met |
| psrr_10k_mismatch | >= 55 dB | 76.9 (sample 4) | | 76.8 (sample 3) | met |
| settling | <= 300 ns | 108.7 (sf_hot) | 85.0 | 102.7 (sf_hot) | met |
| trim_error | <= 3 mV | 0.349 (ff_hot) | 0.201 | 0.320 (ff_hot) | met |
| trim_error_mismatch | <= 3 mV | 0.804 (sample 5) | | 0.785 (sample 15) | met |
| noise | <= 150 uVrms | 98.7 (sf_hot) | 84.2 | 96.6 (sf_hot) | met |
| supply_current | <= 1.1 mA | 0.534 (tt) | 0.534 | 0.534 (tt) | met |
| function_typ | <= 40 mV | 0.122 (tt) | 0.110 | 0.110 (tt) | met |
| function | <= 40 mV | 0.349 (ff_hot) | 0.110 | 0.333 (ff_hot) | met |
| startup, 2 us and 200 us ramps | <= 20 us | 1.18 (ss_cold, 2 us) | 1.08 (2 us) | 1.22 (ss_cold, 2 us) | met |
| model_match (model against extracted) | <= 0.5 mV | | 0.0012 | 0.0012 (tt) | met |
| psrr_1m (stretch) | >= 30 dB | 38.0 (sf_hot) | 62.7 | 59.9 (ff_hot) | met |
| untrimmed_error (printed) | | 0.349 (ff_hot) | 0.201 | 0.320 (ff_hot) | printed |
| core_dc_gain (core alone) | >= 70 dB | 98.4 (ff_hot) | 106.6 | 98.4 (ff_hot) | met |
| fb_gain_c32 (fb_trim alone) | 1.46 to 1.54 | | 1.500035 | 1.500036 (sf_hot) | met |
| ztc_flatness (project, stretch) | <= 6 % | 0.82 (sf_hot) | 0.16 | 0.80 (sf_hot) | met |
| ratio_drift (project, stretch) | <= 0.15 mV | 0.0025 (ff_hot) | 0.0024 | 0.0024 (ff_hot) | met |
| stage1_margin (project, stretch) | >= 50 mV | 66.6 (ss_cold) | 75.5 | 66.6 (ss_cold) | met |
| psrr_1m_gate_rail (project, stretch) | >= 50 dB | | 62.7 | 59.9 (ff_hot) | met |
| far_end_peak (project, stretch) | <= 150 uV | | 72 | 73 (ff_hot) | met |
| fb_pole (project, stretch) | >= 60 MHz | 34.0 (sf_hot) | 47.7 | 43.0 (sf_hot) | missed, printed |

core_dc_gain comes from `signoff run signoff/refbuf_core.toml` at 94c7b80 (core_ac bench; its
schematic column from `signoff sim signoff/refbuf_core.toml core_ac --schematic`), which also passes
the kit's DRC, LVS (152 devices, 5 ports) and the extraction, and catches the planted n-well fault.
fb_gain_c32 comes from `signoff run signoff/fb_trim.toml` at 1e96b30, which passes DRC, LVS (432
devices, 10 ports) and the extraction. In the sign-off of the whole buffer the Miller slip fails
phase_margin at all four corners (-11.8 to -6.6 deg), and the exchanged tree bits fail model_match
(1.31 mV at tt), in `signoff run signoff/refbuf.toml --only faults` at 7f3c269. The model's other figures at tt are 77.5 dB of PSRR at 10 kHz, 65.8 dB at
1 MHz, 84.9 uVrms of noise, 72.5 ns of settling and 73.4 deg of phase margin, printed beside the
transistors' and gating nothing. The block budgets that the design misses (fb pole, string
capacitance, GBW spread, gm1, gm2, the core's white noise and 1/f corner, slew) stand in
signoff/pending with their figures.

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

`make yield` at commit b6a2f14 (2026-12-25, 995 s) ran the model across 10,000 virtual parts at each
of the four corners, with seed 1 and no tester reading noise. Every part met the specification's
3 mV after trim (yield 100.00 %, none refused). The error after trim averaged 0.443 mV with a sigma
of 0.207 mV, and the worst part reached 1.082 mV (ff_hot). With 500 uVrms of reading noise the
procedure refused 0.30 % of the parts for their span. That run predates fb_trim's layout and the
procedure's half-step rule, and it draws its parts about the nominal record rather than the
mismatch samples' mean, so its refusal figure is optimistic. It has not been made again.

### Release

In the clean-clone CI run at commit 5cffb5a (below), `signoff run` ended SIGNOFF PASS on all
three configurations, signoff/refbuf.toml, signoff/refbuf_core.toml and signoff/fb_trim.toml, with
the figures of the table above. Every row of the specification is built and met on both extracted
leaves, and every planted fault is caught. No `--release` run was made at that commit. These items stay open in
signoff/pending, as the project's own rows, which signoff does not judge:

- The power-down with a defined wake-up time is not built. The specification names it as the next
  step.
- The project's stretch row fb_pole is missed (43.0 MHz at sf_hot against 60 MHz), and so are the
  block budgets listed above. The rows that they serve are met.

The macro is not assembled yet, so there is no top-level GDS, no pins at its edge and no abstract.

## Trim procedure

`make trim MEAS=codes.csv` reads tester readings of VOUT at codes 0 and 63 (header `code,vout_v`)
and prints the code, the predicted VOUT and the predicted residual error. A part whose 1.500 V lies
outside its span by less than half a step gets the end code. Readings are plain decimals only, and a
file that the procedure cannot use is refused with exit code 2. With `READING_NOISE_UV=N` it also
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

A whole `.ci/run` on a clean clone of commit 5cffb5a beside a copy of the shared folder, with an empty
HOME, took 667 s (11.1 minutes) on 8 cores on 2026-12-25. All three configurations ended SIGNOFF
PASS, and 217 tests passed. On 2 cores expect about four times as long.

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
