Design review
=============

The architecture was reviewed before any circuit was written. Each finding is a concrete case
that fails, worked step by step through the plan (headroom, range, stability and start-up at the
worst corner with real loads, budgets recomputed), and each was fixed in the plan before the design
began. The missing wire loads of fb_trim (R2-1) were found after the first circuits ran, and the first
landing was reviewed again with simulations of the project's own benches at the locked corners and at
crossings (R3-1 to R3-3). The plan for drawing fb_trim, assembling the macro and adding the
power-down was reviewed with scratch runs of a first power-down (R4-1 to R4-4), and the drawn core and
the model were checked again from the GDS and from simulations (R5-1 to R5-6), and so were the drawn
fb_trim, its gate rail and the trim procedure (R6-1 to R6-5). No requirement was eased.

Severity is high where a binding row fails or a broken part would pass, medium where a margin,
budget or check is lost, and low where only a planted fault could escape. Figures in the state
column are from the schematic, in the whole sign-off run ``signoff run signoff/refbuf.toml`` of
2026-12-25, up to R3-3. From R4-1 on they come from ``signoff run signoff/refbuf.toml`` at commit
1e96b30 with both refbuf_core and fb_trim extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 20 14

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - State
   * - DR-1
     - The plan fed vin to the folded cascode's plus input, and the common-source stage inverts, so read literally the loop had positive feedback and VOUT would latch at a rail.
     - high
     - The ports name the amplifier's inputs. VOUT rises with inp, fc_stage's out falls as inp rises, vin drives inp and fb drives inn.
     - loop bench (t_sign from T at 10 Hz, and a positive-feedback loop voids the run), every bench's VOUT assertion, function and function_typ rows
     - closed, t_sign = +1 at all four corners
   * - DR-2
     - The law VOUT ~ 1/(R_b0 + k R_u) falls with the code while the pins make code 63 the highest, so a procedure written to one and a tree to the other would choose code 63 - k, up to about 90 mV off.
     - high
     - One law in procedure and tree, R_b(k) = R_b0 - k R_u, so that V63 > V0.
     - trim tests (synthetic part with a known code, readings in both orders), ratio bench (gain_c0 < gain_c32 < gain_c63), trim_error and trim_error_mismatch rows
     - closed for the procedure, the tree and the model
   * - DR-3
     - Two readings fit any part. A stuck level, exchanged pins, V0 = V63 (a division by zero), a span far from 6 % or a target outside the span still got a code or a traceback.
     - medium
     - The procedure exits non-zero with a message for a missing, repeated or non-finite reading, V63 <= V0, a span outside 6.0 % +- 0.15 %, and 1.500 V outside the span.
     - trim tests, one tests/cases/ file for each refusal and a garbled CSV
     - closed, every case refused with exit code 2. The span window is 5.82 to 6.14 % since R5-2
   * - DR-4
     - A loop probe at the macro pin lies outside the loop, because the string joins VOUT inside refbuf. T(0) is A beta, not A, and abs(T) = 1 is the crossover near 8 MHz, not the 12 MHz GBW.
     - medium
     - Tian's probe on fb between refbuf_core and fb_trim. a0_db is abs(T(0)) less 20 log beta0 with beta0 from the operating point, gbw_hz is where abs(T)/beta0 = 1, and pm_deg and ugf_hz come from T.
     - loop bench, dc_gain and phase_margin rows
     - closed
   * - DR-5
     - The model's codes 0, 9, ..., 63 are multiples of 9, so exchanging tree bits i and i+3 moves none of them and a planted tree fault escapes model_match.
     - medium
     - The model is compared at codes 0, 1, 2, 4, 8, 16, 32 and 63, where every pair of bits differs, and the planted fault exchanges trim0 and trim1 in the tree.
     - model bench, model_match row, planted fault tree_bits_swapped
     - closed, model_match 0.0004 mV at tt, and tree_bits_swapped fails it with 1.31 mV
   * - DR-6
     - Phase margin was summed at typical only. At sf_hot (wcs capacitors, slow hot NMOS, wcs rppd) p2 near 24 MHz and the fb pole near 39 MHz give about 54 deg, and 46 deg at a GBW of 15 MHz.
     - high
     - Poles tabulated at every corner and the stages sized at sf_hot (gm2 >= 3 mS, R_thev + R_tree <= 8 kOhm, GBW within +-15 % of 12 MHz from the ZTC bias). Rz lies above 1/gm2 at every corner, so the zero stays in the left half-plane.
     - loop bench, phase_margin row at all four corners, ratio bench (fbpole_mhz, rth_kohm)
     - closed for the row, phase margin 68.5 deg at worst (ff_hot). The fb pole (34.0 MHz at sf_hot against 60 MHz), the GBW spread (-23 % at sf_hot) and gm2 (2.99 mS at sf_hot) miss their targets and stand in signoff/pending
   * - DR-7
     - With 80 dB at the trim point and 70 dB at ss_cold, finite gain moves VOUT by about 0.5 mV, not the 0.25 mV budgeted, while half a step is 0.76 mV at the top of the range.
     - medium
     - A design floor of A0 >= 80 dB at every supply and temperature of the trim grid, and the error budget redone. The 70 dB row is unchanged.
     - loop bench (a0_db), dc_gain, trim_error and trim_error_mismatch rows
     - closed, A0 98.4 dB at worst (ff_hot), trim error 0.349 mV at worst over the corners and 0.804 mV over the mismatch samples
   * - DR-8
     - Trim segments of 20 to 25 Ohm are 30 to 65 % contact head (-950 ppm/K) while the body sections are long bars (+170 ppm/K), so near codes 0 and 63 the ratio drifts 1.4 to 2.8 mV from 27 to -40 C, and trims near code 32 hide it.
     - high
     - Every rppd of the string has the same length (0.5u), so the head fraction and the ratio have no first-order temperature coefficient, and values are set by width and count.
     - ratio bench at codes 0, 32 and 63 over -40 to 85 C, project row ratio_drift
     - closed, 0.0025 mV at worst (ff_hot)
   * - DR-9
     - The supply and start-up benches would carry the aggressor (0.5 mA mean, 2.5 mA in a burst), and the string was counted twice, so the sum read 1.1 to 3.1 mA.
     - medium
     - The aggressor is off by default and on in the function bench alone, the current is read at the macro's AVDD pin, and the string is counted once, in the output stage's current.
     - supply bench, supply_current row
     - closed, 0.534 mA at tt
   * - DR-10
     - The start-up row could not tell a working ZTC generator from a stuck one, because its final value was the last sample, and an operating point in any other bench could land in either state.
     - high
     - The startup bench measures VOUT entering 1.500 V +- 40 mV (a measure that must succeed) and compares VOUT, vbn and the pin current at the end with the operating point. Every bench asserts VOUT within 1.46 to 1.54 V at code 32.
     - startup row at both ramps and all four corners, the assertion in every bench
     - closed, t_ready 1.18 us at worst (ss_cold, 2 us ramp)
   * - DR-11
     - The noise budget mixed a 27 C amplifier figure with 85 C resistors and a 9 MHz bandwidth. At 85 C and a GBW of 15 MHz the sum is 135 to 147 uVrms, with terms missing.
     - medium
     - A budget at each corner's own temperature and bandwidth, with the missing terms named (vbp into the output load, Rz, rppd flicker noise) and a target of 120 uVrms.
     - noise bench, noise row at all four corners
     - closed, 98.7 uVrms at worst (sf_hot)
   * - DR-12
     - A planted Rz short may escape, because the right half-plane zero at 80 to 160 MHz costs only 3 to 6 deg, so a design with margin stays above 55 deg.
     - low
     - Each planted fault is simulated at all its row's corners before it lands. When a slip does not fail its row, a larger real slip is chosen (Cc written 0.3p for 3p), never a weaker design.
     - faults check (miller_cap_slip), phase_margin row
     - closed, the planted slip miller_cap_slip (Cc written 4.83u long for 48.3u, 0.35 pF, in the netlist and the layout) fails phase_margin at all four corners (-13.1 to -9.2 deg, extracted core). The Cc slip was chosen because it fails the row at every corner, and an Rz short was not simulated
   * - R2-1
     - fb_trim carried no wire capacitance, so the fb pole was optimistic.
     - medium
     - An estimated cparasitic on each of the 64 taps, the 62 inner tree nodes and fb, kept after the core is drawn, and 15 fF on fb and 50 fF on vout between the cells. The string was lowered from 22 to 11 kOhm and the tree widths grow towards fb.
     - ratio bench (fbpole_mhz), project row fb_pole, phase_margin row
     - closed for the phase margin. The fb pole is 34.0 MHz at sf_hot against its 60 MHz target, printed by fb_pole and listed in signoff/pending
   * - R3-1
     - At 85 C the folding sinks XM3/XM4 (32u/8u) and the NMOS cascode XM5 had no headroom. At ff_hot the driver's V_GS was 0.617 V and XM3 had 0.409 V of V_DS against 0.413 V of V_dsat, and XM5 was 11 to 36 mV above V_dsat at every corner. The worst A0 (83.4 dB), PSRR at 10 kHz (66.3 dB) and trim error (1.06 mV) were all at ff_hot.
     - medium
     - Sinks 96u/8u ng=8 and their diode XMB7 12u/8u, a third of the density. The vcn bias current was halved (XMB1 1u/2u, 2.5 uA), which lowers vcn by about 45 mV and gives XM5 room.
     - margin bench (stage1_margin row), loop, psrr and trim rows at ff_hot
     - closed, worst margin 66.6 mV (XM5, ss_cold) against 50 mV. At ff_hot A0 98.4 dB, PSRR 69.5 dB, trim error 0.349 mV
   * - R3-2
     - The function row averaged VOUT over 6 to 8 us, and the aggressor's first burst starts at 8 us, so the aggressor never reached the row.
     - medium
     - The figure is the worse of the quiet window (6 to 8 us) and the burst window (8 to 10 us), and the bench prints the peak disturbance at the pin and at the far end (peak_uv, peak_far_uv).
     - function bench, function and function_typ rows
     - closed, 0.122 mV at tt and 0.349 mV at worst (ff_hot), with a peak of 1203 uV at the pin and 430 uV at the far end
   * - R3-3
     - The vcp diode XMB4 (1u/4u, V_SG 1.91 V) left the diode-side PMOS cascode XM10 in triode at every 85 C corner (V_SD 0.134 V against V_dsat 0.273 V at ff_hot), while its comment said it had room.
     - medium
     - XMB4 is 2u/4u, and its comment was made true.
     - margin bench, stage1_margin row
     - closed, XM10 margin 137 mV at ff_hot, 185 mV at sf_hot and 301 mV at tt
   * - R4-1
     - The plan drew the string as one array of identical segments. The generator has three widths at l=0.5u (69 top units, 63 trim segments of 29.5u, 143 bottom units). One width for all gives a span of 6.29 % or 5.51 %, which the procedure refuses, and signoff's LVS merges series resistors and compares no resistor body, so a drawn string that differs from the generator would pass.
     - high
     - Three sections at the one length, each an array of identical units in one orientation with shorted dummies at both ends. layout/fb_trim.py takes counts and widths from ip/gen_fb_trim.py, and layout/resistors.py compares the count and W/L of each drawn section with the generator.
     - ``make check`` (layout/resistors.py on build/gds/fb_trim.gds), tests/test_string.py (missing unit, changed width, overlapping bodies, missing file), fb_gain_c32 on the extraction, trim rows
     - closed, 69, 63 and 143 units with 6, 2 and 13 dummies. fb_gain_c32 1.500035 to 1.500036 over the four corners (``signoff run signoff/fb_trim.toml``). The check also caught a row of dummies drawn over another, which DRC and LVS passed
   * - R4-2
     - The layout half of the plan left pd out. With the schematics changed and the layout not, core LVS fails (152 against 160 devices) and the wake rows cannot run on the extraction.
     - medium
     - ztc_bias and cs_output are redrawn with the pd devices, the core gets a labelled pd port, and the core_ac, loop and bias decks tie pd low.
     - refbuf_core lvs, wake rows on the extraction
     - closed for the core, whose LVS matches 160 devices and 6 ports (``signoff run signoff/refbuf_core.toml`` on the layout of 2f5d412), and the wake rows run on both extracted leaves. The macro's pin and LEF wait for the macro
   * - R4-3
     - Dropping refbuf's own wire loads once the macro is drawn would leave the whole-buffer rows with the top level neither estimated nor extracted, and the macro's settling row cannot stand in for the phase margin, because a 45 deg loop still settles 300 mV to 1 mV in about 265 ns.
     - medium
     - refbuf's loads on fb and vout stay, to be set from the macro's extraction of each net, and the phase margin stays on the leaves with them.
     - loop bench with the top level's loads, macro_settling on the flat extraction
     - closed. The macro's LVS refuses wire loads in its schematic, so they moved from ip/refbuf.spice to tb/refbuf_wired.spice, which the whole-buffer benches include. They are 1.6 fF on fb, 10.9 fF on vout and 8.2 fF on vin (``make wires`` at 9792724), the phase margin is 70.4 deg worst on the leaves with them, and macro_settling reads 100.8 ns worst on the flat extraction, within 0.03 ns of the leaves at every corner (signoff runs at 9792724)
   * - R4-4
     - The wake row and its fault can miss a broken part. A clamp moved from out1 to vout changed no figure, "within 1 mV of its final value" reads about 0 us for a part stuck at 0 V, and the ramp and pulse cases printed no judged figure.
     - low
     - "Final" is the operating point before pd rose, VOUT re-entering 1.500 V +- 40 mV must succeed, the ramp and pulse cases get rows, and the planted fault is the ungated start-up, caught by pd_current.
     - wake bench rows, planted fault
     - closed. Wake-up 1.84 us worst (sf_hot), 1.98 us from a ramp with pd high, 1.28 us after a 50 ns pulse, pd current 0.022 uA worst, and startup_ungated raises the pd current to 71 to 119 uA at the four corners, so pd_current fails on it
   * - R5-1
     - In the drawn core the PMOS cascode mirror XM7/XM8, XM9/XM10 was ABAB without dummies (centroids 2.28 um apart), the ZTC mirror XP1/XP2 mirrored with drains facing and no dummies, and the folding sinks' rows had no end dummies.
     - medium
     - Both cascode mirror rows are drawn dummy, A, B, B, A, dummy, XP1 and XP2 as two 2u fingers each in one orientation (dummy, a, b, b, a, dummy), and each sink row has a dummy at both ends. XP3 is split into 2u fingers too, because a 2u mirror copied by a 4u finger shifted the ZTC current (design notes).
     - refbuf_core lvs (152 devices, the dummies dropped as shorted), core_dc_gain, bias bench, the core's picture
     - closed, core 273.7 x 108.6 um, core_dc_gain 98.4 dB worst (ff_hot), ZTC current 10.32 uA and 0.16 % span at tt
   * - R5-2
     - The yield run draws its parts about the nominal record, while every mismatch sample centres the span at 5.96 % against 6.00 % at the corners, so its refusals under reading noise are about six times too few.
     - medium
     - The yield run keeps the samples' mean, and the procedure's span window is set from the spread of corners and samples plus the reading noise.
     - ``make yield`` with reading noise, trim tests
     - closed. The window is 5.82 to 6.14 %, and ``make yield`` at 3b72f0d with the samples' mean kept refuses 0.28 % at 500 uVrms and none at 300 uVrms
   * - R5-3
     - The trim procedure refused a part whose 1.500 V lies outside the span by less than half a step, refused a file with a UTF-8 byte-order mark, read "1_455" as 1455 V, and printed its residual with no word of the reading noise.
     - medium
     - The end code is given within half a step, the byte-order mark is accepted, readings and codes must be plain decimals, and ``--reading-noise-uv`` prints the residual's spread.
     - tests/test_trim.py with a tests/cases/ file each (43 trim tests)
     - closed
   * - R5-4
     - The model's settling is 30 % short of the transistors', and doc/circuit.rst blamed a slow doublet that is not there.
     - medium
     - The drive of fb besides the string and the overshoot after slewing go into the model's equations, aimed at 10 % of the transistors at every corner.
     - model bench (model_t_settle_ns beside t_settle_ns)
     - closed. The model settles within 3 % of the transistors at every corner (86.3 against 85.0 ns at tt, 103.9 against 102.7 ns at sf_hot), ``signoff sim signoff/refbuf.toml model noise`` at the four corners on the layout of 2f5d412
   * - R5-5
     - The noise model fixes the flicker slope from two points, so its density is 10 % high at 100 kHz and 15 % low at 100 Hz.
     - low
     - The slope is fitted from a third point.
     - model bench
     - closed. The slope is 1.14 from 1 kHz, 31.6 kHz and 1 MHz, and the density is within 0.5 % at 100 Hz and 10 kHz at every corner (same run as R5-4)
   * - R5-6
     - PSRR at 1 MHz (37.6 to 38.5 dB) and the aggressor's peak at the line's far end (182 to 414 uV) were set by the tree's pass devices that are on, whose gates sat at AVDD and coupled it onto the taps and fb.
     - medium
     - Each bit drives two inverters on a rail of fb_trim's own, fed from AVDD through two RC sections with no DC load, so both polarities come from the filtered rail and the pins never reach the tree. Project stretch rows psrr_1m_gate_rail (50 dB) and far_end_peak (150 uV).
     - psrr and function benches at every corner, startup row
     - closed, PSRR at 1 MHz 59.9 dB worst (ff_hot), far-end peak 54 to 73 uV, start-up 1.22 us worst
   * - R6-1
     - PSRR has its lowest point near 100 kHz (58.7 dB at ff_hot), below both 10 kHz and 1 MHz, where no row or datasheet line looks, and the counters' burst envelope lies in that band.
     - medium
     - The psrr bench prints PSRR at 100 kHz and the lowest figure from 10 kHz to 1 MHz with its frequency, a project stretch row psrr_100k holds 55 dB at every corner, and the datasheet gives all of them. Raising the figure is margin work that is not done here.
     - psrr bench at four corners
     - closed. psrr_100k reads 58.8 dB worst (ff_hot), and the lowest point lies at 170 to 250 kHz, 56.6 dB at ff_hot (signoff run at 9792724)
   * - R6-2
     - The model's PSRR at 1 MHz reads 3.1 to 8.0 dB high (71.4 against 63.5 dB at sf_hot).
     - medium
     - The cause was not the gate rail's fitted notch, which follows the string within 1 % up to 1 MHz. The model held the core's supply coupling at its 0.1 Hz value. It now carries the output stage's own gain from AVDD (a pole pair and a notch fitted to the open-loop core) and the input pair's tail onto fb, and prints its PSRR beside the psrr deck at 10 kHz, 100 kHz and 1 MHz.
     - model bench at four corners, tests/test_model.py
     - closed. Within 0.1 dB at 10 kHz and 100 kHz and 0.6 dB at 1 MHz at every corner (``make plots`` at 3a591ef)
   * - R6-3
     - No substrate tie lay within 20 um of the string (55.5 um at its farthest point), of the two rail cmims (52.4 um) or of the rail diode XMQD1 (20.2 um), beside counters that inject into the substrate.
     - low
     - A tie ring round fb_trim with strips under the large cmim and beside the bottom section, joined to the macro's ring round the whole macro.
     - layout/rules.py and the kit's DRC on fb_trim and the macro
     - closed. The string's farthest point lies 18.7 um from a tie, the cmims 14.6 um and XMQD1 4.2 um, and every rppd point of the macro within 19.0 um. The core's three cmims lie 43 to 45 um from a tie and were left, because LU.b covers N+ alone
   * - R6-4
     - The trim column's end dummies stood 2.12 and 2.72 um from their neighbours against the 1.66 um pitch, so segments 1 and 63 saw other neighbours than the rest.
     - low
     - The dummies at the pitch, with their inner head's contact bar and strip cut back so that only the avss connection stays off the end taps.
     - layout/resistors.py, extracted tap capacitance
     - closed. Every segment at 1.66 um, taps 7.71 to 8.49 fF (tap0 8.86 fF before), fb 2.76 fF (``signoff extract`` at 9792724)
   * - R6-5
     - The trim procedure refused readings written in mV for the wrong reason (the target outside a trim range in kV), and took a reading noise of 1e9 uV or "1_0".
     - low
     - Readings outside -0.5 to 4.1 V refused as not in volts, the reading noise parsed as a plain decimal and bounded at the 300 uV that the span window allows for, the target parsed as a plain decimal.
     - tests/test_trim.py with tests/cases/readings_in_mv.csv and the noise and target cases
     - closed

The plan's typical figures were checked and found sound: the 1.43 mV step, the straight-line
error of about 1.4 mV at mid-code, the typical fb pole and settling estimate, the headroom at 3.0 V
and the DC supply term. The review of the first landing, before the fixes of R3-1 to R3-3, also found no second state or hysteresis in
DC supply sweeps from 0 to 3.6 V and back, start-up after a supply stalled at 1.3, 1.8 or 2.2 V, a
ZTC current spread of 1.10 to 1.76 % at the process and resistor crossings, and at those crossings
A0 >= 83.4 dB, phase margin >= 67.3 deg and PSRR at 10 kHz >= 68.6 dB. Against layout, 100 fF at any
of nine core nodes costs at most 1.7 deg of phase margin, and 10 to 20 fF more on each of the 64 taps
costs 3.3 to 6.5 deg. Only XM1/XM2 (bulk ntail) and XP5B (bulk n5) have a bulk other than a rail, and
each needs its own n-well.
