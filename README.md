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
            |  start-up   +----+   |             |         |                  |
            +-------------+    | +-+-------------+-+ out1 ++------------+     |
 VIN -Rs- vin -----------------+-+inp  fc_stage    +----->+in cs_output +-----+- vout -+- VOUT pin - line
                               +-+inn  (out falls  |      | NMOS CS,    |              |  10 x (rsil + cmim)
                     fb ------->+    as inp rises) |      | PMOS load,  |              |
                      ^          +-----------------+      | Miller Rz+Cc|              |
                      |                                   +-------------+              |
                +-----+---------------------------------------------------------+      |
 TRIM[5:0] ---->| fb_trim: rppd string vout -> AVSS, 64 taps, 6-level NMOS      +------+
                | pass tree, 6 hv inverters making the complements              |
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

## Key parameters

Over tt, ss_cold, ff_hot and sf_hot, from `signoff run signoff/refbuf.toml --release` at commit
a3f4cf8 (2026-12-25), with the core simulated from its extracted layout (GBW, supply current) and
from the netlists of fb_trim and ztc_bias (gain, span, bias current). doc/datasheet.rst gives every
figure with its corner and source.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Gain at code 32 (ratio bench) | 1.50000 | 1.50001 | 1.50001 | V/V |
| Trim span, code 63 over code 0 (ratio bench) | 5.9999 | 6.0001 | 6.0006 | % |
| Trim step at VOUT (fb_trim's values at typical) | 1.31 | | 1.47 | mV |
| Supply current (supply bench, tt only) | | 0.534 | | mA |
| GBW (loop bench) | 8.85 | 11.44 | 11.71 | MHz |
| Bias unit current (bias bench) | 9.57 | 10.32 | 10.75 | uA |
| Core area (drawn refbuf_core) | | 243.7 x 108.6 | | um |

## Results

Three runs made these figures. The schematic column is `signoff run signoff/refbuf.toml` at commit
9009cd0 (2026-12-25), before the core was drawn, with estimated wire loads on the core's nets. The
extracted columns are `signoff run signoff/refbuf.toml --release` at commit a3f4cf8 (2026-12-25),
with refbuf_core simulated from its extracted layout (Magic, capacitance only). fb_trim is not
drawn and runs from its netlist with estimated wire loads in both. signoff labels these rows "met
on the schematic" because fb_trim has no layout, while the core in them is its extraction. "Worst"
is over tt, ss_cold, ff_hot and sf_hot and, where the row has them, the fixed-seed mismatch
samples. model_match compares the Python model with the extracted transistors at tt, as the
specification asks. The yield figure comes from the model alone (`make yield`, below).

| Row | Limit | Schematic, worst (where) | Extracted, tt | Extracted, worst (where) | Status |
|---|---|---|---|---|---|
| dc_gain | >= 70 dB | 98.4 (ff_hot) | 106.6 | 98.4 (ff_hot) | met |
| phase_margin | >= 55 deg | 68.5 (ff_hot) | 69.9 | 68.4 (ff_hot) | met |
| psrr_10k | >= 55 dB | 69.5 (ff_hot) | 76.8 | 69.4 (ff_hot) | met |
| psrr_10k_mismatch | >= 55 dB | 76.9 (sample 4) | | 76.5 (sample 7) | met |
| settling | <= 300 ns | 108.7 (sf_hot) | 86.2 | 108.5 (sf_hot) | met |
| trim_error | <= 3 mV | 0.349 (ff_hot) | 0.230 | 0.349 (ff_hot) | met |
| trim_error_mismatch | <= 3 mV | 0.804 (sample 5) | | 0.748 (sample 5) | met |
| noise | <= 150 uVrms | 98.7 (sf_hot) | 85.3 | 98.1 (sf_hot) | met |
| supply_current | <= 1.1 mA | 0.534 (tt) | 0.534 | 0.534 (tt) | met |
| function_typ | <= 40 mV | 0.122 (tt) | 0.122 | 0.122 (tt) | met |
| function | <= 40 mV | 0.349 (ff_hot) | 0.122 | 0.349 (ff_hot) | met |
| startup, 2 us and 200 us ramps | <= 20 us | 1.18 (ss_cold, 2 us) | 1.11 (2 us) | 1.23 (ss_cold, 2 us) | met |
| model_match (model against extracted) | <= 0.5 mV | | 0.0004 | 0.0004 (tt) | met |
| psrr_1m (stretch) | >= 30 dB | 38.0 (sf_hot) | 38.2 | 37.6 (sf_hot) | met |
| untrimmed_error (printed) | | 0.349 (ff_hot) | 0.230 | 0.349 (ff_hot) | printed |
| core_dc_gain (core alone) | >= 70 dB | 98.4 (ff_hot) | 106.6 | 98.4 (ff_hot) | met |
| ztc_flatness (project, stretch) | <= 6 % | 0.82 (sf_hot) | 0.17 | 0.82 (sf_hot) | met |
| ratio_drift (project, stretch) | <= 0.15 mV | 0.0025 (ff_hot) | 0.0023 | 0.0025 (ff_hot) | met |
| stage1_margin (project, stretch) | >= 50 mV | 66.6 (ss_cold) | 75.5 | 66.6 (ss_cold) | met |
| fb_pole (project, stretch) | >= 60 MHz | 34.0 (sf_hot) | 37.9 | 34.0 (sf_hot) | missed, printed |

core_dc_gain comes from `signoff run signoff/refbuf_core.toml --release` at the same commit
(core_ac bench; its schematic column from `signoff sim signoff/refbuf_core.toml core_ac
--schematic`), which also passes the kit's DRC, LVS (152 devices, 5 ports) and the extraction, and
catches the planted n-well fault. In the sign-off of the whole buffer the Miller slip fails
phase_margin at all four corners (-13.1 to -9.2 deg), and the exchanged tree bits fail model_match
(1.31 mV at tt). The model's other figures at tt are 77.3 dB of PSRR at 10 kHz, 38.7 dB at 1 MHz,
86.2 uVrms of noise, 60.1 ns of settling and 71.2 deg of phase margin, printed beside the
transistors' and gating nothing. The block budgets that the design misses (fb pole, string
capacitance, GBW spread, gm1, gm2, the core's white noise and 1/f corner, slew) stand in
signoff/pending with their figures. The blocks, their sizes, the model, the layout and the crossing
runs are described in doc/circuit.rst, design failures and their fixes in doc/design_notes.rst, and
the review findings in doc/design_review.rst.

### Yield

`make yield` at commit b6a2f14 (2026-12-25, 995 s) ran the model across 10,000 virtual parts at each
of the four corners, with seed 1 and no tester reading noise. Every part met the specification's
3 mV after trim (yield 100.00 %, none refused). The error after trim averaged 0.443 mV with a sigma
of 0.207 mV, and the worst part reached 1.082 mV (ff_hot). With 500 uVrms of reading noise the
procedure refuses 0.30 % of the parts for their span, so the readings must be taken with less than
about 300 uVrms of noise. doc/datasheet.rst gives the tables.

### Release

`signoff run signoff/refbuf.toml --release` and `signoff run signoff/refbuf_core.toml --release` at
commit a3f4cf8 both end SIGNOFF PASS. Every row of the specification is built and met, and every
planted fault is caught. These items stay open in signoff/pending, as the project's own rows, which
signoff does not judge:

- The power-down with a defined wake-up time is not built. The specification names it as the next
  step.
- The project's stretch row fb_pole is missed (34.0 MHz at sf_hot against 60 MHz), and so are the
  block budgets listed above. The rows that they serve are met.

fb_trim has no layout, so the whole-buffer rows run on its netlist with estimated wire loads.

## How to run

    make typical      # every bench on the whole buffer at tt in one signoff sim call, then the table
    bash .ci/run      # installs what is missing, builds, signs off every configuration, runs the tests

| Target | What it does |
|---|---|
| `make typical` | every bench at tt on all cores (`signoff sim`, no mismatch), ending with the results table |
| `make corners` | every bench at ss_cold, ff_hot and sf_hot |
| `make mismatch` | the psrr and trim benches with their fixed-seed mismatch samples at tt |
| `make crossings` | the blocks' shortest benches at the crossings of process, supply, temperature and passives (tb/crossings.toml, outside CI) |
| `make layout` | draws the core (build/gds/refbuf_core.gds) and its picture (doc/plots/refbuf_core.png) |
| `make rules` | the project's own measure of LU.b and the wide-metal spacing on the drawn core |
| `make trim MEAS=codes.csv` | the product trim procedure on tester readings (header `code,vout_v`, rows for codes 0 and 63): prints the code and the predicted residual error |
| `make test` | pytest: the trim procedure, the model's equations and records, the yield run on synthetic records, and the layout rule measure |
| `make check` | builds netlists and layout, `signoff run` on every configuration in signoff/, then `make rules` (what CI runs) |
| `make netlists` | ip/fb_trim.spice from its generator ip/gen_fb_trim.py, into build/gen/ |
| `make yield` | the model bench at the four corners and at 16 mismatch samples at tt, then the model across 10,000 virtual parts a corner (`refbuf/yield_.py`; `PARTS`, `SEED` and `READING_NOISE_UV` set the run) |
| `make plots` | the loop, psrr, noise, settle, trim and model benches at the four corners (`signoff sim`, build/plots), then doc/plots.py draws the datasheet's plots into doc/plots/ |

While designing, `signoff sim signoff/refbuf.toml BENCH --corner tt` prints one bench at one corner.

A whole `.ci/run` on a clean clone of commit cd0507e beside a copy of the shared folder, with an empty
HOME, took 542 s (9.0 minutes) on 8 cores on 2026-12-25. Both configurations ended SIGNOFF PASS, and
164 tests passed. On 2 cores expect about four times as long.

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
    layout/    refbuf_core.py (the core's script), its three blocks, kit.py, rules.py
    refbuf/    trim.py (the product trim procedure), model.py (the model), yield_.py (the yield run),
               trim_bench.py and model_bench.py (command benches), spice.py
    signoff/   refbuf.toml, refbuf_core.toml, copies of the locked limits, pending
    tests/     test_trim.py, test_model.py, test_yield.py, test_rules.py, cases/ (the project's own
               inputs), faults/ (planted bugs)
    doc/       datasheet.rst, circuit.rst, design_notes.rst, design_review.rst, plots.py, plots/
