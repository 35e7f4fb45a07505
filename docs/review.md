# Design review table

One line for each finding of the plan's review (design-review.md, DR-1 to DR-12) and of the second
review (issue 4), with where it is shown and its state now. "Shown" names the bench, test or row
that runs it; figures are in the README's results table, with the run that made them.

| ID | Finding, in short | Where it is shown | State now |
|---|---|---|---|
| DR-1 | Polarity: read literally the loop was positive feedback | loop deck prints t_sign from T at 10 Hz and voids the run on positive feedback; every deck's VOUT assertion; rows function_typ, function | built; t_sign = +1 at all four corners (schematic) |
| DR-2 | One trim law (R_b(k) = R_b0 - k R_u, V63 > V0) in procedure and tree | refbuf/trim.py; tests/test_trim.py (synthetic part with a known code, both row orders); ratio deck (gain_c0 < gain_c32 < gain_c63); trim rows | built; model_match not built yet (signoff/pending) |
| DR-3 | The procedure must refuse parts it cannot trim | tests/test_trim.py, one tests/cases/ file for each refusal, and a garbled CSV | built; every case refused with a message and exit 2 |
| DR-4 | Loop probe inside the loop, figures named right | loop deck: Tian's probe on fb between refbuf_core and fb_trim, a0_db = T(0) less beta0, gbw_hz at T/beta0 = 1 | built; rows dc_gain, phase_margin |
| DR-5 | Model codes must differ in every bit pair; planted tree fault exchanges trim0 and trim1 | model bench at codes 0, 1, 2, 4, 8, 16, 32, 63 | not built yet (model and faults in signoff/pending) |
| DR-6 | Phase margin at sf_hot: p2 and the fb pole | pole tables in ip/fc_stage.spice, ip/cs_output.spice; fb pole in ip/fb_trim.spice and the ratio deck (fbpole_mhz); row phase_margin at all corners | built; the fb pole is 34 MHz at sf_hot, short of the 60 MHz target (see design notes); the row is met with it |
| DR-7 | Finite-gain drift: A0 >= 80 dB at every corner | loop deck a0_db; trim rows | built; see the results table |
| DR-8 | String ratio drift: one rppd length throughout | ip/fb_trim.spice (every rppd l = 0.5u); ratio deck, project row ratio_drift | built |
| DR-9 | Aggressor off outside the function deck; current at the pin; string counted once | tb/fixtures.spice (agg = 0 by default, VIPIN ammeter at the pin); supply deck; row supply_current | built |
| DR-10 | Start-up: a stuck bias must void a run | startup deck (VOUT entering 1.500 V +- 40 mV must succeed, VOUT at the end against the operating point, vbn and the pin current at the end); every deck's VOUT assertion (an Error line voids the run) | built; row startup at both ramps |
| DR-11 | Noise budget per corner at its own temperature | noise deck at each corner's temperature; row noise | built |
| DR-12 | Planted compensation fault must fail its row at every corner | faults check | not built yet (faults in signoff/pending) |
| R2-1 | Issue 4, case 1: fb_trim carried no wire capacitance, so the fb pole was optimistic | ip/fb_trim.spice: an estimated cparasitic on each of the 64 taps, 62 inner tree nodes and fb (basis in its header), kept after the core is drawn; refbuf.spice: fb 15 fF and vout 50 fF between the cells; ratio deck fbpole_mhz; row phase_margin | fixed: phase margin is met with them at every corner; the fb-pole target of 60 MHz is not (34 MHz at sf_hot), see the design notes |
