# nepheline-refbuf

A trimmed 1.500 V reference-line buffer hard macro for a CMOS image sensor on IHP SG13G2 (sg13_hv
devices, AVDD 3.0-3.6 V, -40..85 C): gain 1.5 from a 1.000 V reference onto a 10 pF column line,
+-3 % trim by a 6-bit NMOS tap tree in an rppd string, biased by a ZTC-point generator. It drives the
reference line of the column comparators while the column counters switch beside it, so rejection
of AVDD is the figure that matters most.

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

## Key parameters (schematic, `signoff run signoff/refbuf.toml`, 2026-12-25; corners tt, ss_cold, ff_hot, sf_hot)

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Gain at code 32 (ratio bench) | 1.50000 | 1.50001 | 1.50001 | V/V |
| Trim span, code 63 over code 0 (ratio bench) | 5.9999 | 6.0001 | 6.0006 | % |
| Trim step at VOUT (from fb_trim's values at typical, not a bench) | 1.31 | | 1.47 | mV |
| Supply current (supply bench) | | 0.538 | | mA |
| GBW (loop bench) | 8.79 | 11.43 | 11.71 | MHz |
| Bias unit current (bias bench) | 9.57 | 10.32 | 10.75 | uA |

## Results

Every figure is from the schematic (transistor-level ngspice through `signoff`), with estimated wire
loads; no layout is drawn yet, so no figure is from an extracted layout, and no Python model exists
yet. Run: `signoff run signoff/refbuf.toml`, 2026-12-25, whose verdict was SIGNOFF OPEN (only the
model row is open, in signoff/pending). "Worst" is over tt, ss_cold, ff_hot and sf_hot (and the
fixed-seed mismatch samples where the row has them).

| Row | Limit | Value at tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| dc_gain | >= 70 dB | 100.7 | 83.4 | ff_hot | schematic | met (extracted: pending layout) |
| phase_margin | >= 55 deg | 70.3 | 68.7 | ff_hot | schematic | met (extracted: pending layout) |
| psrr_10k | >= 55 dB | 77.2 | 66.3 | ff_hot | schematic | met (extracted: pending layout) |
| psrr_10k_mismatch | >= 55 dB | | 76.9 | tt, sample 4 of 8 | schematic | met |
| settling | <= 300 ns | 85.8 | 108.3 | sf_hot | schematic | met (extracted: pending layout) |
| trim_error | <= 3 mV | 0.543 | 1.061 | ff_hot | schematic | met |
| trim_error_mismatch | <= 3 mV | | 1.185 | tt, sample 5 of 16 | schematic | met |
| noise | <= 150 uVrms | 82.1 | 94.3 | sf_hot | schematic | met |
| supply_current | <= 1.1 mA | 0.538 | 0.538 | tt | schematic | met |
| function_typ | <= 40 mV | 0.146 | 0.146 | tt | schematic | met |
| function | <= 40 mV | 0.146 | 1.061 | ff_hot | schematic | met |
| startup (2 us and 200 us ramps) | <= 20 us | 0.72 | 0.85 | ss_cold, 2 us | schematic | met |
| model_match | <= 0.5 mV | | | | model not built | pending |
| psrr_1m (stretch) | >= 30 dB | 38.6 | 38.0 | sf_hot | schematic | met |
| untrimmed_error (printed) | | 0.543 | 1.061 | ff_hot | schematic | printed; the trim bench's mismatch samples print 0.30 to 4.69 |
| ztc_flatness (project, stretch) | <= 6 % | 0.17 | 0.82 | sf_hot | schematic | met |
| ratio_drift (project, stretch) | <= 0.15 mV | 0.0023 | 0.0025 | ff_hot | schematic | met |
| fb_pole (project, stretch; second review, case 1) | >= 60 MHz | 37.9 | 34.0 | sf_hot | schematic | missed, printed; phase margin holds with it |

The block budgets of the architecture that the schematic misses (fb pole, string capacitance, GBW
spread, gm1, gm2, white noise and 1/f corner of the first stage, slew) stand in signoff/pending with their
figures; design failures and their fixes are in docs/design-notes.md; the review findings are in
docs/review.md.

## How to run

On a fresh machine of the project's kind, two commands do everything:

    bash .ci/run      # installs what is missing, builds, signs off every configuration, runs the tests
    make test         # the tests alone (pytest on the trim procedure)

The make targets:

| Target | What it does |
|---|---|
| `make typical` | every bench on the whole buffer at the typical corner (`signoff sim`, no mismatch) |
| `make corners` | every bench at ss_cold, ff_hot and sf_hot |
| `make mismatch` | the psrr and trim benches with their fixed-seed mismatch samples at tt |
| `make trim MEAS=codes.csv` | the product trim procedure on tester readings (header `code,vout_v`, rows for codes 0 and 63): prints the code and the predicted residual error |
| `make test` | pytest: the trim procedure's synthetic parts and refusals (tests/cases/) |
| `make check` | rebuilds generated netlists, then `signoff run` on every configuration in signoff/ (what CI runs) |
| `make netlists` | ip/fb_trim.spice from its generator ip/gen_fb_trim.py, into build/gen/ |
| `make layout`, `make yield` | not built yet: they say so and exit 1 |

While designing: `signoff sim signoff/refbuf.toml BENCH --corner tt` prints one bench at one corner.

A whole `.ci/run` on a clean clone with an empty HOME took 324 s (about 5.5 minutes) on 8 cores on
2026-12-25, of which `signoff run`'s spec check took 321 s; on 2 cores expect
about four times as long.

## Tools it needs

- `signoff`, the project's sign-off command (on the machine image). `signoff run` prints a verdict
  as its last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
  stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), Python 3 with pytest, GNU make.

## Layout of the repository

    ip/        ztc_bias, fc_stage, cs_output, fb_trim (generated by gen_fb_trim.py), refbuf_core, refbuf
    tb/        fixtures.spice and one deck a bench: function startup supply loop psrr settle noise bias ratio
    refbuf/    trim.py (the product trim procedure), trim_bench.py (the trim bench), spice.py
    signoff/   refbuf.toml, copies of the locked limits, pending
    tests/     test_trim.py; cases/ (the project's own inputs); planted faults come with the parts they test
    docs/      design-notes.md, review.md
