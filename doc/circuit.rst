Circuit
=======

The macro is a non-inverting amplifier of gain 1.5 that takes the 1.000 V reference and drives the
10 pF column reference line at 1.500 V. A PMOS-input folded-cascode stage drives an NMOS
common-source output stage with an AVDD-referred PMOS load and RC Miller compensation. The feedback
network is an rppd string from VOUT to AVSS with 64 taps, and a 6-bit tree of NMOS pass devices
selects the tap that feeds the inverting input, which trims VOUT by about +-3 %. Every bias current
comes from a ZTC-point generator, so gm, slew and settling hold over temperature. All devices are
sg13_hv_nmos, sg13_hv_pmos, rppd, rsil and cmim, and every bulk is tied on purpose (the input pair's
n-well to its tail).

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Cell
     - Ports
     - Contains
   * - ztc_bias
     - avdd avss pd vbp vbn
     - ZTC-point core, start-up, cascode bias, output lines, pd inverter and clamps
   * - fc_stage
     - avdd avss inp inn out vbp vbn
     - input pair, folding sinks and cascodes, PMOS cascode mirror, cascode bias
   * - cs_output
     - avdd avss pd in out vbp
     - NMOS driver, PMOS load, Miller Rz and Cc, driver's gate clamp
   * - fb_trim
     - avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0
     - rppd string, 6-level pass tree, 12 inverters, gate rail filter
   * - refbuf_core
     - avdd avss pd inp inn vout
     - the three amplifier cells, drawn as one cell
   * - refbuf
     - avdd avss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
     - refbuf_core and fb_trim, the macro

Unless a table names another source, figures come from the whole sign-off run ``signoff run
signoff/refbuf.toml`` at commit 1e96b30 (2026-12-25), with the bench named beside each table. In
that run refbuf_core and fb_trim are both simulated from their extracted layouts, and refbuf's two
wire loads between them are estimates. The bias bench runs ztc_bias alone from its netlist. The
corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ff_hot (3.6 V, 85 C) and sf_hot (3.0 V, 85 C).
The clean-clone CI run at commit a5d510d, with the power-down drawn, printed the same figures for
every table here, except PSRR at 1 MHz and the start-up time. The sign-off at 9792724, with the
macro drawn and the top level's wires taken from its extraction, moved the phase margin up by
0.2 deg and the settling time down by 0.4 to 1.9 ns, and repeated the other figures (README,
Results).

ztc_bias
--------

The reference transistor XM1 (w=2u l=2u) has its gate on nx. The follower XM2 copies V_GS1 onto the
rppd resistor R from nx to AVSS, so I_R = V_GS1/R, and the PMOS mirror XP1/XP2 returns I_R to the
drain of XM1. The only stable non-zero point is I_1 = I_R = V_GS1/R, with gm_ref R > 1 (gm_ref of
XM1). The load line
I = V/R meets the I_D-V_GS curves of every temperature where they all cross when R = V_ZTC/I_ZTC,
so XM1 sits at V_ZTC and the current follows R alone.

R is 7 bars of 16 segments of rppd w=0.5u l=1.5u, about 101 kOhm (7 x 16 x 0.90 kOhm), which is
V_ZTC/I_ZTC at tt. At l=1.5u the contact heads (-950 ppm/K) are 70/(70 + 390) = 15 % of each segment
and the body (+170 ppm/K) is 85 %, so the first-order temperature coefficient cancels. A segment was
simulated at 903.5, 901.9 and 902.8 Ohm at -40, 27 and 85 C. The wcs and bcs resistor corners track
the ss and ff values of V_ZTC.

V_ZTC of sg13_hv_nmos w=2u l=2u at V_DS = 2.0 V is the crossing of its -40 C and 85 C I_D-V_GS
curves. The bias bench sweeps them at each corner's process (vztc_v) and prints how far V_GS of XM1
lies from it. The current is about 10 uA per square at l=2u, so V_ZTC/I_ZTC is 96 to 110 kOhm.

======= ======================= ===================
corner  vztc_v, bias bench (V)  V_GS1 - V_ZTC (mV)
======= ======================= ===================
tt      1.0529                  3.7
ss_cold 1.1042                  -0.9
ff_hot  0.9998                  12.1
sf_hot  1.0786                  -11.3
======= ======================= ===================

The cell's outputs follow a contract. vbp is the gate voltage at which one sg13_hv_pmos w=4u l=2u
(source and bulk at avdd) carries 10 uA, and vbn is the gate voltage at which one sg13_hv_nmos
w=2u l=2u (source and bulk at avss) carries 10 uA. Users mirror from them with l=2u. vbp is
decoupled to avdd and vbn to avss, so each follows its own rail.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Devices
     - Sizing and reason
   * - XM1 (2u/2u)
     - The reference, the same device as the vbn contract, at about 10 uA.
   * - XM2 (8u/2u)
     - Four squares keep V_GS2 low, so v(na) is 2.28 V at ss_cold and XP2 keeps its headroom.
   * - XP1, XP2 (4u/2u)
     - A 1:1 mirror at the users' length.
   * - XN5 (1u/2u)
     - A half-size copy of the reference gives 5 uA for vcp. It is gated from nx, so that the branch has no zero-current state of its own.
   * - XP5A (8u/2u), XP5B (2u/2u)
     - A wide diode (low V_SG) under a diode in its own well (no body effect) puts vcp at about 0.65 V at ss_cold.
   * - XP3, XP3C, XN3
     - A copy of I_R, cascoded so that its V_SD (about 0.7 V) does not follow AVDD, feeds the vbn contract diode.
   * - XN4, XN4C, XP4
     - A contract NMOS on vbn (V_DS about 0.9 V, close to the V_GS of XN3), cascoded from na (V_GS1 + V_GS2, independent of AVDD), feeds the vbp contract diode.
   * - XS1, XS2, XS3
     - The start-up, described below.
   * - XPDP, XPDN, XQS, XQA, XQC, XQP, XQN
     - The pd inverter and clamps, described under Power-down.
   * - XCP, XCN
     - 45u x 45u of cmim, 3.0 pF each.

XM1's V_DS is V_GS1 + V_GS2 and does not move with AVDD. XM2's V_DS follows AVDD, but R sets its
current. XP2's V_SD follows AVDD because there is no room to cascode it (AVDD - v(na) is 0.72 V at
3.0 V, ss, -40 C), and its r_o error reaches I_R only through (I/gm_ref)/V_ZTC, about 0.2. The output
branches are cascoded.

With the loop off (nx at 0 V) the weak pull-up XS1 (0.3u/50u, gate on pd) holds ns at AVDD and XS3 injects
current into na, which turns the follower on. Once nx passes about 0.7 V, XS2 (10 uA capacity) pulls
ns to about 20 mV and XS3 is off by 2 V. Only XS1's current of about 1 uA stays.

With the diodes' gm of about 50 uS, the 3.0 pF decoupling capacitors filter the lines' noise above
about 2.6 MHz. About 30 user gates add some 0.4 pF. The cell draws about 47 uA at tt by hand count
(core 2 x 10 uA, vbn branch 10 uA, vbp branch 10 uA, cascode bias 5 uA, start-up about 1 uA), against
a budget of 60 uA.

======= ============= ============= ======== ======== ============= ========= =======
corner  vbp unit (uA) vbn unit (uA) span (%) line (%) start-up (us) cell (uA) ns (mV)
======= ============= ============= ======== ======== ============= ========= =======
tt      10.32         10.39         0.16     0.12     2.27          47.7      10.1
ss_cold 9.95          9.99          0.47     0.11     2.60          46.0      8.6
ff_hot  10.76         10.85         0.31     0.16     1.98          49.8      11.7
sf_hot  9.58          9.63          0.80     0.16     2.58          43.9      8.4
======= ============= ============= ======== ======== ============= ========= =======

The table is from the bias bench. The span is the worse of the two lines over -40, 27 and 85 C at
the corner's process, and the project row ztc_flatness holds it to 6 %. The line figure is the
change of the unit current from 3.0 to 3.6 V, the cell's own supply current is in the next column,
and the last column is the start-up node ns, which must sit near AVSS once the loop holds.

fc_stage
--------

The stage's out falls as inp rises. inp's drain folds into the branch whose cascode drain is out,
and inn's branch holds the diode side of the PMOS cascode mirror. cs_output inverts again, so VOUT
rises with inp, and fb on inn closes negative feedback. The input common mode is 1.0 V, and the pair
must accept it at 3.0 V, ss, -40 C.

Every device on vbp or vbn has l=2u and a width scaled from the contract unit. The tail carries
50 uA, each input device 25 uA and each folding sink 40 uA, which leaves 15 uA in each cascode
branch. The bias branches take 2.5 uA (vcn), 5 uA (sink diode) and 5 uA (vcp). By this count the
stage draws 92.5 uA from AVDD, against a budget of 150 uA. The simulated branch currents are a few
percent higher, 98 uA at tt and 90 to 102 uA over the corners (the margin bench's deck with the
branch currents printed, not committed).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Devices
     - Sizing and reason
   * - XMT 20u/2u ng=4
     - Five units of vbp give 50 uA. l=2u keeps r_o high, and the tail's swing is common mode.
   * - XM1, XM2 80u/1u ng=8
     - 25 uA each gives gm1 of 0.29 mS at tt with Cgg of about 0.22 pF. A wider pair would raise gm only as the square root while it loads fb. The n-well is tied to the tail, so there is no body effect and AVDD ripple stays common mode. The two devices are separate instances, each with its own mismatch draw.
   * - XM3, XM4 96u/8u ng=8
     - 40 uA each is mirrored from the local long diode XMB7, not from vbn, because at l=2u their flicker noise set a 1/f corner near 120 kHz (in that .noise run the sinks gave most of the output noise at 10 kHz). They run at a third of the unit's current density, which keeps them out of triode at 85 C.
   * - XM5, XM6 20u/1u ng=4
     - The NMOS cascodes carry 15 uA. l=1u gives r_o, and the folding-node pole (gm of about 0.2 mS over about 0.25 pF) lies above 100 MHz by estimate.
   * - XM7, XM8 8u/1u ng=2
     - The top of the PMOS cascode mirror, in its low-voltage form with the top gates on the cascode drain nm. r_o sets the gain, and the small gate area keeps the mirror pole at nm high.
   * - XM9, XM10 8u/0.5u ng=2
     - The PMOS cascodes are short, because their r_o is multiplied by gm r_o of the top devices, and they put little Cgs on vcp.
   * - XMB1 1u/2u
     - 2.5 uA for vcn, a quarter unit of vbp.
   * - XMB2 40u/1u ng=2, XMB5 40u/0.7u ng=4
     - The vcn diode stack. XMB5 has the driver's length at a small fraction of its density, so vcn tracks V_GS2 and stays below it.
   * - XMB6 2u/2u, XMB7 12u/8u
     - 5 uA into the sink diode, at a third of the unit's density at l=8u and 1:8 to the sinks.
   * - XMB3 1u/2u, XMB4 2u/4u
     - 5 uA out of a PMOS diode of W/L 0.5, so vcp follows AVDD and both the top devices and the cascodes stay saturated.

vcn follows AVSS and tracks the driver's V_GS, which is also the stage's output voltage, so the
folding nodes sit 0.20 to 0.26 V below out at every corner. V_GS2 is lowest at ff_hot (0.617 V),
where the sinks and the NMOS cascodes have the least room (same deck).

The margin bench copies the stage's node voltages onto replicas of its devices and prints V_DS -
V_dsat of each, and gm of the input device and the driver at the core's own operating point. The
project row stage1_margin holds the worst margin to 50 mV.

======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======== ======== =========
corner  XM3     XM4     XM5     XM6     XM7     XM8     XM9     XM10    worst   gm1 (mS) gm2 (mS) I_D2 (uA)
======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======== ======== =========
tt      226.7   240.9   75.5    1651    237.3   229.1   1880    300.6   75.5    0.289    3.62     251.3
ss_cold 364.6   376.5   66.6    1175    211.8   206.6   1575    462.5   66.6    0.322    3.98     245.9
ff_hot  84.0    100.5   85.0    2133    267.9   255.2   2188    136.6   84.0    0.267    3.31     257.3
sf_hot  158.8   171.0   86.8    1462    240.5   232.1   1563    185.1   86.8    0.245    2.99     230.6
======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======== ======== =========

Margins are in mV. gm1 is 0.245 mS at sf_hot, just under the block budget of 0.25 mS, which stands
in signoff/pending. The core's input-referred white noise at 1 MHz, which holds the output stage and
the bias besides this stage, is 18.5 nV/rtHz at sf_hot against the stage's budget of 18 nV/rtHz, and
its 1/f corner is 67.6 to 89.1 kHz against 20 kHz (core_ac bench on the extracted core, ``signoff
run signoff/refbuf_core.toml`` at 94c7b80). Both stand in signoff/pending, and the noise row is met
with them.

cs_output
---------

The load XMP (152u/2u ng=16) is 38 units of vbp, 380 uA, which feeds the string and the driver and
lies within the stage's budget of 300 to 400 uA with the string's current.
Its l=2u gives r_o for PSRR, because AVDD enters the output through this device's g_ds. The driver
XMN (280u/0.7u ng=28) carries the load current less the string's, 251 uA at tt. Its length of 0.7u
raises V_GS2, which is the first stage's headroom.

The Miller capacitor Cc is a 48.3 um square of cmim, 3.5 pF, so GBW = gm1/Cc is about 12 MHz with
gm1 near 0.28 mS. Rz is 1 kOhm of rppd, (70 + 260 x 7.42)/2 Ohm, above 1/gm2 (251 to 334 Ohm) at
every corner, so the zero stays in the left half-plane.

The pole table is for code 32, with both leaves extracted. gm1 and gm2 are from the margin bench,
the fb pole from the ratio bench, and A0, ugf, GBW, f(-180), phase margin and gain margin from the
loop bench.

======= ======== ======== ============= ======= ========= ========= ============= ======== =======
corner  gm1 (mS) gm2 (mS) fb pole (MHz) A0 (dB) ugf (MHz) GBW (MHz) f(-180) (MHz) PM (deg) GM (dB)
======= ======== ======== ============= ======= ========= ========= ============= ======== =======
tt      0.289    3.62     47.7          106.6   7.96      11.63     51.8          71.9     21.5
ss_cold 0.322    3.98     43.8          108.9   8.16      11.95     57.6          73.1     22.1
ff_hot  0.267    3.31     52.3          98.4    8.04      11.72     45.5          70.2     19.9
sf_hot  0.245    2.99     43.0          104.2   6.14      8.96      44.1          73.0     22.7
======= ======== ======== ============= ======= ========= ========= ============= ======== =======

GBW at sf_hot is 23 % under tt, because gm1 falls hot and the capacitors are at wcs. The +-15 %
target is not met there, and the case stands in signoff/pending. gm2 is 2.99 mS at sf_hot, just under
the 3 mS budget, because the string takes 130 uA there and leaves the driver 231 uA.

The string takes 126 to 148 uA (ratio bench), which the load must supply before it can charge the
line. On the 300 mV output step of the settle bench the steepest slope of VOUT is 9.1 V/us up at tt
and 7.2 V/us at sf_hot (slew_up_v_us), a lower bound of the slew rate and under the 20 V/us budget,
so the case stands in signoff/pending. The settling row is met with it.

======= ========= ========= =============
corner  rise (ns) fall (ns) t_settle (ns)
======= ========= ========= =============
tt      85.0      60.4      85.0
ss_cold 85.0      61.6      85.0
ff_hot  84.2      54.7      84.2
sf_hot  102.7     88.5      102.7
======= ========= ========= =============

The table is from the settle bench, for a 200 mV step at the input and 300 mV at VOUT.

fb_trim
-------

The string runs from vout to avss in three parts: a top section of 69 units down to tap0, 63 trim
segments from tap0 to tap63, and a bottom section of 143 units from tap63 to avss. A binary tree of
126 NMOS pass devices connects the selected tap to fb, which is the input pair's gate. Each trim bit
drives two hv inverters (0.5u/0.5u) in series, which give the tree both polarities of the bit from a
filtered rail, vq. In all the cell holds 275 resistors (212 units and 63 segments), 126 pass
devices, 12 inverters and the rail's filter. It is regular, so
ip/gen_fb_trim.py writes it (``python3 ip/gen_fb_trim.py > ip/fb_trim.spice``), and the committed
netlist must equal the generator's output.

Code k taps k segments below the code-0 tap, so the resistance under the tap is
R_b(k) = R_b0 - k R_u and VOUT(k) = VIN R_tot/R_b(k). At code 32, R_b is 2/3 of R_tot, which gives
a gain of 1.5. The law is a ratio, not a line, so a straight line through codes 0 and 63 is
wrong by about 1.4 mV at mid-code. Code 0 gives the lowest VOUT and code 63 the highest, and trim0 is
the LSB.

The values at typical follow from R = 70/W + 260 L/(W + 0.012) Ohm for rppd (L and W in um). The
body's width carries 0.012u, the model's weff and xw together. Every width lies on the 5 nm layout
grid. Rounding each ideal width to the grid alone moved the gain at code 32 by -370 ppm, so the
generator (on_grid) searches the grid within 12 steps of each width for the three widths that keep
the gain at code 32 and the span nearest 1.5 and 6 %. The table gives the formula's values for
those widths.

================================== ==================================
Quantity                           Value at typical
================================== ==================================
R_tot                              10.979 kOhm, 137 uA at 1.5 V
R_u, one trim segment              6.7698 Ohm, w=29.535u
R_b(32)                            7319.36 Ohm
R_top, vout to tap0                3443.29 Ohm, 69 units of 49.90 Ohm (w=4.0u)
R_bot, tap63 to avss               7109.49 Ohm, 143 units of 49.72 Ohm (w=4.015u)
R_u/R_b(32)                        0.00092492
gain at code 32                    1.500034
span, gain(63)/gain(0) - 1         5.999 %
code 0, code 63                    -2.872 %, +2.954 %
step at VOUT                       1.310 mV (code 0 to 1) to 1.469 mV (code 62 to 63)
================================== ==================================

Every rppd in the string has l=0.5u. The head fraction 70/(70 + 260 L), 35 % at -950 ppm/K, is then
the same in every resistor, so the ratio has no first-order temperature coefficient, and values are
set by width and series count. The length is the kit's minimum because the trim segments must be
wide (R_u of about 7 Ohm needs w of about 29u), and their area capacitance to the substrate grows as
(L + 0.86u) (70 + 260 L) and hangs on the taps. The top and bottom sections use units about 4u wide
(50 Ohm). At l=0.5u the units' length spread (0.01u, 2 % of the body) moves each unit's head
fraction and so its temperature coefficient, and 4u units (four times the count and area of 1u
units) cut the ratio drift under mismatch from 0.17 mV to 0.04 mV, worst of 8 seeds at tt. Their
widths differ by less than 1 %, so the width offset gives no ratio drift.

The string is about 11 kOhm, the low end of the 11 to 22 kOhm allowed. The fb pole is set by the
capacitance that hangs on the taps (tree devices, segments and wires) through R_thev = 2/9 R_tot
(2.44 kOhm) and the tree's on-resistance. The ratio bench prints it as cfb_ff, the capacitance that
gives the fb pole behind R_thev + R_tree, 594 fF at tt and 496 fF (sf_hot) to 650 fF (ss_cold) over
the corners. The extra 36 uA of an 11 kOhm string over a larger one buys about 3 deg of phase at an
8 MHz crossover. The segments' own capacitance gives an R_thev C that does not depend on R_tot,
because R_u scales with R_tot and the width with 1/R_tot, while the fixed loads of the tree and
wires gain from a low R_tot.

Level 1 of the tree, at the taps, is switched by trim0 (tap 2m with trim0 = 0, tap 2m+1 with
trim0 = 1), and level 6, at fb, by trim5. A device that is on has its gate at vq, which sits at AVDD,
and its source and drain near 1.0 V, so V_GS is about 2.0 V at 3.0 V with V_SB of about 1.0 V. l=0.45u (the kit's
minimum) gives the lowest R_on C. No DC current flows in the tree, because fb is a gate, so R_on never
enters the ratio, only the fb pole and the noise. Every NMOS has its bulk at avss, and the junction
areas are left to the kit.

Every tree node off the selected path hangs on some tap through devices that are on, so the whole
tree (63 gates that are on and the junctions of 126 devices) loads the string at R_thev. Level k has
2^(7-k) devices, and the least total width for a given path resistance has W growing by about
sqrt(2) a level towards fb. R_on is about 3.3 kOhm um at sf_hot (V_GS 2.0 V, V_SB 1.0 V, 85 C).

===== ===== ======= ======= ==== ===================================
Level Bit   Devices W (um)  ng   Extracted C on each upper node (fF)
===== ===== ======= ======= ==== ===================================
1     trim0 64      2.0     1    1.14 to 1.18
2     trim1 32      2.9     1    1.42 to 1.45
3     trim2 16      4.0     2    2.67 to 2.72
4     trim3 8       5.3     2    3.57 to 3.62
5     trim4 4       6.0     2    5.10 to 5.16
6     trim5 2       8.4     2    2.76 (fb)
===== ===== ======= ======= ==== ===================================

The widths came from a greedy search at sf_hot, and ng=2 from 4u keeps the shared drain on the upper
node small. The last column is the wiring capacitance of the level's output nodes in the drawn cell,
coupling included and summed over every capacitor on the net (extraction of ``signoff run
signoff/fb_trim.toml`` at 1e96b30). The taps carry 7.71 to 8.86 fF each (see Layout). The netlist
holds no wire loads of its own, because every bench simulates fb_trim from its extraction.

The gates of the devices that are on couple their channels to whatever drives them, so with the
gates on AVDD the tree carried AVDD onto the taps and fb. That path set PSRR at 1 MHz to 38 dB.
The inverters therefore run from vq, which is fed from AVDD through two RC sections: XMQ1
(0.5u/10u, gate on avss) into 2.4 pF of cmim (vq1), then XMQ2_0 and XMQ2_1 (0.3u/15u each) into
0.25 pF (vq). The poles lie at 165 to 250 kHz, and the rail is 25 to 33 dB down at 1 MHz. No DC
current flows into vq, so it settles at AVDD exactly. The trim pins reach only the first inverter
of each bit, and a pin must be driven to AVDD or AVSS, because a high level more than a threshold
below vq turns that inverter's PMOS on and loads the rail. The diodes XMQD1 and XMQD2 lift vq1 and
vq to one threshold below AVDD while AVDD ramps up, so the tree conducts as soon as the core does,
and they carry no current once the rail has settled. The rail is within 10 mV of AVDD 6 us after a
2 us ramp at every corner (schematic).

The tree's gates hang on vq through the inverters' PMOS devices, so a fast move of the taps also
moves vq a little. On a 300 mV output step the gates follow their channels in part, which takes gate
charge off the taps. The phase margin rose by about 2 deg when the rail was added, and settling did
not change (doc/design_notes.rst has the figures before and after).

======= ======== ======== ======== ======== =========== ====================== ============= ==========
corner  gain_c0  gain_c32 gain_c63 span (%) string (uA) R_thev + R_tree (kOhm) fb pole (MHz) drift (mV)
======= ======== ======== ======== ======== =========== ====================== ============= ==========
tt      1.456914 1.500035 1.544315 5.9990   136.6       5.62                   47.7          0.0024
ss_cold 1.456913 1.500035 1.544315 5.9991   126.4       5.59                   43.8          0.0023
ff_hot  1.456914 1.500035 1.544313 5.9989   148.1       5.50                   52.3          0.0024
sf_hot  1.456911 1.500036 1.544320 5.9996   129.6       7.47                   43.0          0.0023
======= ======== ======== ======== ======== =========== ====================== ============= ==========

The table is from the ratio bench on fb_trim's extraction, which the whole buffer's sign-off and
``signoff run signoff/fb_trim.toml`` at 1e96b30 ran alike with the same figures. R_thev + R_tree
meets its 8 kOhm budget at every corner, but the fb pole (43.0 to 52.3 MHz) misses its 60 MHz
target, and the project row fb_pole prints it. The limit is the capacitance of string, taps and tree
(cfb_ff, 496 to 650 fF) behind 5.5 to 7.5 kOhm. With the estimated wire loads that the netlist
carried before the cell was drawn, cfb_ff was 625 to 747 fF and the pole 34.0 to 41.6 MHz. A decoded
tree (six devices on) or a compensated divider would be needed to reach 60 MHz, and neither is in
this design. A large capacitor on fb or on the taps is avoided, because a capacitive divider whose
ratio differs from the resistive one makes a pole-zero doublet with a slow tail. The capacitance
seen at the fb pole is 496 to 650 fF against the 0.3 pF of the block budget, and the string is 11
kOhm instead of 22 kOhm to hold the fb pole.

Trim procedure
--------------

refbuf/trim.py turns two tester readings into a trim code. With r = R_u/R_b0, the law of fb_trim
gives VOUT(k) = G/R_b(k) = VOUT(0)/(1 - k r), where G = (VIN + V_os) R_tot/(1 + 1/(A beta)) does not
depend on the code. The readings at codes 0 and 63 give r = (1 - V0/V63)/63. The code for the
target is k* = (1 - V0/target)/r rounded to the nearest code, and the predicted residual error is
V0/(1 - k r) - target. A target that lies outside V0 .. V63 by less than half the end step is given
the end code with its residual, which is then under half a step.

Noise on the readings moves the prediction. With a = k/63 the law reads 1/VOUT(k) = (1 - a)/V0 +
a/V63, so independent noise sigma_n on each reading gives the predicted VOUT a spread of
sigma_n VOUT(k)^2 sqrt(((1 - a)/V0^2)^2 + (a/V63^2)^2). That is sigma_n at codes 0 and 63 and about
0.71 sigma_n at mid codes (0.21 mV at code 32 for 300 uVrms). ``--reading-noise-uv`` prints it as
``predicted_error_sigma_mv``. A neighbouring code chosen because of the noise is not part of that
figure.

The input is a CSV file with the header ``code,vout_v`` and one row for each of codes 0 and 63, in
either order, and it may begin with a UTF-8 byte-order mark (``make trim MEAS=codes.csv
READING_NOISE_UV=300``, or ``python3 -m refbuf.trim codes.csv [--target 1.5] [--reading-noise-uv
300]``). Codes are plain ASCII digits, and readings plain decimals (sign, digits, point, exponent).
The output is ``code``, ``predicted_vout_v``, ``predicted_error_mv`` and
``predicted_error_sigma_mv``. A part that the procedure
cannot trim is refused with a message and exit code 2.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Refused when
     - Reason
   * - The file cannot be read, or its header is not ``code,vout_v``.
     - Not a tester file.
   * - A row has other than two fields, a code other than 0 or 63, a code or reading that is not a plain decimal (such as ``1_455``, ``1.455 V``, ``nan`` or digits of another script), a reading too large to be finite, or a code given twice.
     - A garbled file.
   * - A code is missing.
     - Two readings are needed.
   * - A reading lies outside -0.5 to 4.1 V.
     - Not VOUT in volts (a file in mV, or another column).
   * - V63 <= V0, or V0 <= 0.
     - Pins exchanged, a stuck level or a dead part.
   * - The span V63/V0 - 1 lies outside 5.82 to 6.14 %.
     - Not a part of this design.
   * - The target lies outside V0 .. V63 by half the end step or more.
     - Out of the trim range.
   * - The reading noise or the target is not a plain decimal, or the noise exceeds 300 uV.
     - The option parser's own refusal, with exit code 2.

The window of a reading is the range that a pin can reach (0 to 3.6 V) widened by 0.5 V, so a file
written in mV is refused as such, while a dead or stuck part keeps the reason of its own row below
it. The bound on the reading noise is the noise that the span window was set for (below).

The span window holds every simulated part and the noise of the readings. The ratio bench gives
5.9989 to 5.9996 % over the four corners. Every mismatch sample lies near 5.96 % instead
(5.952 to 5.969 % over the 16 samples of the model bench, one sigma 0.005 %, and 5.954 to 5.970 %
from the trim bench's readings in the sign-off run). The cause of that shift has not been traced in
the kit's model code, so the window is built around both centres, each widened by four sigma of the
samples' spread, which gives 5.94 to 6.02 %. Independent noise sigma_n on each reading spreads the
measured span by sigma_n sqrt(1 + (V63/V0)^2)/V0, which is 0.03 % for the 300 uVrms that the
readings may carry. Four sigma of that on either side gives 5.82 to 6.14 %. A narrower window
refuses good parts read within the stated noise. The window was set from the schematic records of
the model bench. On both extracted leaves (``make yield`` at 3b72f0d) the samples span 5.948 to
5.976 % (one sigma 0.0066 %), so the lowest sample lies 0.128 %, 4.2 sigma of the span read with
300 uVrms, above the window's lower edge. This one still refuses a string drawn with one
unit width throughout (5.51 or 6.29 %) and a part with a stuck pin among trim2 to trim5, because
code 0 or code 63 then reads another code (5.58 % or less). A stuck trim1 reads 5.76 to 5.81 %,
just below the window, so noise can pass it. A stuck trim0 reads 5.86 to 5.91 % and is not seen in
the span.

refbuf_core and refbuf
----------------------

refbuf_core joins ztc_bias, fc_stage and cs_output in one drawn cell. Its netlist holds no wire
loads, because every row of the whole buffer simulates the core from its extracted layout, which
carries them (750.4 fF of wiring capacitance in the extraction of ``signoff run
signoff/refbuf_core.toml`` at 94c7b80). fb_trim's netlist holds none either, and its extraction
carries 1051 fF of wiring capacitance (pex of ``signoff run signoff/fb_trim.toml`` at 1e96b30).

refbuf joins the two cells. vin feeds inp, and the selected tap (fb) feeds inn, which gives negative
feedback at a gain of 1.5. ip/refbuf.spice holds the two instances alone. It is the macro's
schematic for LVS and the netlist that is handed over, and the wires between the cells are metal
in the macro's layout. The whole-buffer benches run the two leaves from their own extractions, which
lack the top level's wires, so they include tb/refbuf_wired.spice, the same two instances with
the subcircuit refbuf_wires, three cparasitic loads: 1.6 fF on fb, 10.9 fF on vout and 8.2 fF on
vin. The loop and margin decks and the model bench place the same subcircuit. Each is the capacitance
of the net in the macro's flat extraction less what the leaves' extractions already carry on it
(``make wires``, which runs layout/wires.py, at commit 9792724). Before the macro was drawn they
were estimates, 15 fF on fb and 50 fF on vout.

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
     - analog supply
   * - avss
     - supply
     - 0 V
     - analog ground
   * - vin
     - input
     - 1.000 V
     - reference input, a MOS gate
   * - vout
     - output
     - 1.500 V
     - reference line, 10 pF of rsil and cmim line
   * - trim5..trim0
     - input
     - 0 or AVDD, static
     - trim code with trim0 the LSB, code 0 lowest, 63 highest, 32 nominal
   * - pd
     - input
     - 0 or AVDD, static
     - power-down, asserted high

Power-down
----------

pd is a static CMOS input at AVDD level, asserted high. An hv inverter in ztc_bias (XPDP, XPDN)
makes its complement pdb. In power-down every bias line is clamped to the rail that turns its users
off, and the start-up is disabled, so the only current left is leakage. VOUT then falls to AVSS
through the string (11 kOhm with the 10 pF line, about 0.1 us).

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Device
     - Clamps
     - Size and reason
   * - XPDP (1u/0.5u), XPDN (0.5u/0.5u)
     - pdb
     - A short inverter that drives only the gates of XQC and XQP. The PMOS is twice as wide, so that the two edges are alike.
   * - XS1 (0.3u/50u)
     - gate on pd
     - The start-up's pull-up, off in power-down. Its gate was on AVSS before, so normal mode is unchanged.
   * - XQS (0.5u/1u)
     - ns to AVSS
     - Holds the start-up node low with XS1 off, so that XS3 never drives na against XQA.
   * - XQA (0.5u/1u)
     - na to AVSS
     - Turns off the follower XM2 and the vbp cascode XN4C, whose gates are on na.
   * - XQC (0.5u/1u, PMOS)
     - nc to AVDD
     - Turns off the core mirror and the vbn copy XP3.
   * - XQP (1u/1u, PMOS)
     - vbp to AVDD
     - Turns off the output load XMP and the first stage's PMOS devices. Twice the width of the core clamps, because vbp carries XMP's gate (152u/2u) as well as XCP.
   * - XQN (1u/1u)
     - vbn to AVSS
     - Turns off the folding sinks. It discharges XCN and the sinks' gates.
   * - XQD (1u/1u), in cs_output
     - out1 to AVSS
     - Turns off the driver XMN, whose gate carries Cc (3.5 pF) and about 1 pF of its own.

In normal mode each clamp has its gate and source on the same rail, so it adds only its junction
and off-state leakage to the node it clamps. The whole sign-off was run again with the clamps in
place and every row held (README, Results).

When pd falls, XS1 pulls ns up and XS3 injects current into na, as at power-up, and the core
restarts. The slowest step is the vbn line, which is charged by the vbn diode's copy of the bias
current into XCN and the gates of the folding sinks. Then the output stage slews VOUT onto the
line and the loop settles. The wake bench measures the time from pd's falling edge to VOUT's last
entry into 1 mV of its operating point before pd rose, and the model computes it from these parts
(see Model).

Bench fixtures
--------------

tb/fixtures.spice holds the bench around the macro, which is shared by every deck and is no part of
the IP. fx_bench joins the pieces. Its ports are the supply source node (vsup), the reference
source node (vsrc), the macro's VOUT pin (vout) and the line's far end (vfar), and its parameters
are the trim code (code, 32 by default), the aggressor's switch (agg, 0 by default), the time of
its first burst (td) and the pd stimulus (pd, its level before pdon, and pdw, then a second pulse of
pd2w at pd2on; pd stays 0 by default). Inside it, xb.pad is the package side of the AVDD pin, xb.avdd the pin and
xb.vin the amplifier's input.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Fixture
     - Contents
   * - fx_pkg
     - 1 Ohm and 2 nH from the supply source to the pin, ideal because the kit has no inductor model.
   * - fx_aggr
     - An hv NMOS sink of about 5 mA on the package side of the pin. Two 14u/0.45u devices are in series, one clocked at 50 MHz with 1 ns edges and one gated by 2 us bursts every 10 us, with their gates through 100 Ohm.
   * - fx_rs
     - The 1 kOhm source impedance, rppd w=2u l=7.42u, (70 + 260 x 7.42)/2 Ohm.
   * - fx_line
     - 10 segments of rsil (4u/10.2u, about 20 Ohm) and cmim (a 25.8 um square, 1 pF), 200 Ohm and 10 pF in all.
   * - fx_trim
     - Static levels of 0 or the supply source's voltage on each trim pin, through 1 kOhm.
   * - fx_pd
     - pd at 0 or the supply source's voltage through 1 kOhm, as a trim pin, with edges of 1 ns. It scales with the supply source, so pd held high stays at AVDD while AVDD ramps.

A 0 V source, VIPIN, between pad and pin reads the macro's own current, i(v.xb.vipin), so the
aggressor's current is never counted. With agg=0 both aggressor gates stay at 0 V, and the first edge
of both pulses moves 1000 s out, because an idle clock still sets a time-step breakpoint at every
edge (100 per microsecond). The aggressor is on in the function bench alone.

Every deck asserts its operating point. When VOUT lies outside 1.46 to 1.54 V at code 32, the deck
echoes a line that starts with "Error:" or "ERROR:", which signoff reads as a failed run, so a bias
stuck at zero voids a run and never passes it.

Benches
-------

The benches are ngspice decks in tb/, run by signoff at each corner with the corner's models,
temperature and ``vdd``. Those of the whole buffer include tb/refbuf_wired.spice for the level
above the two leaves, and in signoff/refbuf_macro.toml signoff puts the macro's flat extraction in
its place. The trim and model benches are commands, ``python3 -m refbuf.trim_bench``
and ``python3 -m refbuf.model_bench``. signoff gives each the corner's model lines, the cells and a
folder of its own ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), and refbuf/spice.py builds each
deck from them, the levels above the leaf cells, the fixtures and a body. A simulation that exits
non-zero or prints an error line stops the command with a non-zero exit, and so does a procedure
that refuses the part or a second deck that does not reproduce the first deck's reading, so signoff
voids the run.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Bench
     - Circuit and stimulus
     - Prints
   * - function
     - The whole buffer from power-up (AVDD from 0 in 2 us) with the aggressor on from 8 us, at code 32, then operating points at codes 0 and 63 with the aggressor idle.
     - vout_err_mv (the worse mean of abs(VOUT - 1.500 V) over 6 to 8 us and over 8 to 10 us), ripple_uvpp and ripple_far_uvpp (peak to peak over 8 to 10.2 us), peak_uv and peak_far_uv (the largest excursion from the quiet mean), avdd_ripple_mvpp, trim_span_mv, vout_c0, vout_c63.
   * - startup
     - AVDD from 0 in {ramp} (2 us and 200 us), code 32.
     - t_ready_us (from AVDD at 2.9 V to VOUT's last entry into 1 mV of the operating point, 0 when VOUT is there first), vout_in_40mv_us (a measure that must succeed), vbn_end_mv and iavdd_end_pct (the end against the operating point).
   * - wake
     - Power-up at code 32, pd high from 12 to 32 us, then 12 us running.
     - pd_current_ua (the mean pin current over the last 5 us of power-down, with whatever still charges floating nodes), vout_pd_mv (the highest VOUT there), t_wake_us (pd's falling edge to VOUT's last entry into 1 mV of its operating point before pd rose), t_wake_40mv_us (a measure that must succeed), wake_overshoot_mv.
   * - wake_modes
     - AVDD ramping from 0 in 2 us with pd high until 12 us, then a 50 ns pd pulse at 30 us, code 32.
     - ramp_pd_current_ua, ramp_vout_pd_mv, t_wake_ramp_us and t_wake_ramp_40mv_us (from pd's first falling edge), t_pulse_recover_us (from the pulse's falling edge to VOUT back within 1 mV), pulse_dip_mv, pulse_iavdd_end_pct (the current at the end against the operating point).
   * - supply
     - A 12 us transient from power-up, aggressor off, code 32.
     - iavdd_ma, the mean pin current over the last 2 us.
   * - loop
     - refbuf_core and fb_trim with Tian's probe on fb between them, and the top level's three wire loads as bench elements, code 32.
     - a0_db, pm_deg, ugf_hz, gbw_hz, gm_db, t_sign, beta0, vout_op.
   * - margin
     - The whole buffer at code 32, with replicas of the first stage's devices and of the driver at the core's node voltages.
     - The sink, cascode and mirror margins (V_DS - V_dsat), margin_mv, gm1_ms, gm2_ms, id2_ua.
   * - psrr
     - The whole buffer with AC 1 V on the supply source, code 32.
     - psrr_10k_db, psrr_100k_db, psrr_1m_db, psrr_min_db and psrr_min_khz (the lowest PSRR from 10 kHz to 1 MHz on a grid of 100 points a decade, and its frequency), iavdd_ma (DC).
   * - settle
     - Input steps of 200 mV with 1 ns edges, up at 1 us and down at 3 us, code 32. The same deck runs the whole macro from its flat extraction in signoff/refbuf_macro.toml (row macro_settling).
     - t_settle_ns (the worse of rise and fall, from the edge to the last exit from 1 mV of the value just before the next edge), t_rise_ns, t_fall_ns.
   * - noise
     - .noise from 100 Hz to 10 MHz at the corner's own temperature, with the source impedance and the line, code 32.
     - vn_uvrms, vn_1k_nv, vn_100k_nv.
   * - bias
     - ztc_bias alone behind the package, with one contract device on each line at 1.0 V through a 0 V ammeter, and a separate V_ZTC probe.
     - ibias_ua, ibias_n_ua, ibias_span_pct, ibias_line_pct, t_start_us, iavdd_bias_ua, vztc_v, vgs_minus_vztc_mv.
   * - ratio
     - fb_trim alone, with vout held at 1.5 V through 1.6 Ohm of rsil (the closed-loop output impedance), 0.1 pF on fb and the trim pins through 1 kOhm of rppd.
     - gain_c0, gain_c32, gain_c63, span_pct, drift_c0_mv, drift_c32_mv, drift_c63_mv, ratio_drift_mv, rth_kohm, fbpole_mhz, itail_ua.
   * - trim
     - Codes 0 and 63 at 27 C and 3.3 V, the product procedure on those readings, then the chosen code and code 32 over 3.0, 3.3 and 3.6 V and -40, 27 and 85 C.
     - code, predicted_error_mv, err_trimmed_mv, err_untrimmed_mv, err_trim_point_mv.
   * - model
     - The core alone, fb_trim alone and the whole buffer at codes 0, 1, 2, 4, 8, 16, 32 and 63 (see Model).
     - max_err_mv, err_c0_mv to err_c63_mv, model_vout_c32_v, model_pm_deg, model_psrr_10k_db, model_psrr_100k_db, model_psrr_1m_db, model_vn_uvrms, model_t_settle_ns, model_t_bias_us, model_t_wake_us, and beside them psrr_10k_db, psrr_100k_db, psrr_1m_db, t_settle_ns and t_wake_us from the psrr, settle and wake decks on the same cells, with psrr_err_10k_db to psrr_err_1m_db (model less transistors).

The loop bench's formula gives the return ratio T, with x the string's side of the probe, y the
amplifier's input and i(Vi) the current from x through Vi into y. T is positive and real at DC for
negative feedback (t_sign = +1), and the phase margin is 180 deg plus the phase of T where abs(T) = 1.
a0_db is abs(T(0)) in dB less 20 log10(beta0), with beta0 = v(fb)/v(vout) at the operating point, and
gbw_hz is where abs(T)/beta0 = 1. The convention was checked on a separate loop with a known answer,
an inverting gm/C amplifier with 10 MOhm behind a 2/3 divider (T0 = 6667, ugf 106 kHz, 90 deg). The
formula gave 6640, 107 kHz and 90.0 deg, and -6640 when the amplifier was made non-inverting.

In the loop bench, the top level's 1.6 fF on fb sits on the string's side of the probe. The psrr bench
gives PSRR as -20 log10(abs(v(vout)/v(vsup))) at the macro's VOUT pin, and its iavdd_ma is the DC
current through the package. The supply bench reads its current from a transient, because an
operating point can silently become a transient one.

The ratio bench's drift is 1500 mV (gain(T)/gain(27 C) - 1) at the worse of -40 C and 85 C, signed.
To first order it is minus the change of 1.5 V ratio(T)/ratio(27 C). A gain at code 32 outside
1.49 to 1.51 voids the run.
rth_kohm comes from 1 A of AC current into fb at 1 kHz with vout held, and fbpole_mhz is the -3 dB
point of v(fb)/v(vout) at code 32. The trim bench simulates code 0 at the trim point again in its
second deck, and the reading must agree within 2 uV, so that both decks are shown to hold the same
part. It runs lone operating points rather than a DC sweep of temperature, because under the
mismatch models every step of such a sweep fell back on gmin stepping. The noise bench runs without
KLU, which breaks .noise.

Model
-----

refbuf/model.py is the Python model of the whole buffer. Each figure is one function of a small
parameter record, and every field of that record comes from simulations of the blocks alone at the
run's corner. The model bench (``python3 -m refbuf.model_bench``, a command bench of
signoff/refbuf.toml) runs those simulations, writes the record as model_params.json in its run
folder, reads it back through ``model.load`` and then compares the model with the whole buffer.

The DC transfer is the ratio law with finite loop gain,

    R_b(k) = R_b0 - k R_u,   beta(k) = R_b(k)/R_tot,
    VOUT(k) = (VIN + V_os) / beta(k) / (1 + 1/(A0 beta(k))).

The core is A(f) = A0/((1 + jf/f_p1)(1 + jf/f_p2)) and the feedback is beta(f) = beta(k)/(1 + jf/f_fb),
so the loop gain is T(f) = A(f) beta(f). AVDD reaches VOUT by four paths. The first stage's own
coupling is referred to its input (s0). The tree's gates, which sit on fb_trim's filtered rail vq,
couple AVDD onto fb (x_fb), and so does the common source of the input pair through the gates'
capacitance C_tail (x_tail). Past the first stage, the output stage has a gain of its own from AVDD
to VOUT (g), which the loop suppresses without A(f) in front of it:

    H_rail(f) = (1 - (f/f_n)^2 + jf/(Q_n f_n)) / ((1 + jf/f_r1)(1 + jf/f_r2)),
    x_fb(f) = j 2 pi f tau H_rail(f) / (1 + jf/f_fb),
    x_tail(f) = j 2 pi f C_tail R_fb / (1 + jf/f_fb),
    g(f) = g0 (1 - (f/f_gn)^2 + jf/(Q_gn f_gn)) / (1 - (f/f_g)^2 + jf/(Q_g f_g)),
    VOUT/AVDD = (A(f) (s0 - x_fb(f) - x_tail(f)) + g(f)) / (1 + T(f)).

g0 is -7.8 mV/V at tt. It exceeds A(f) s0 above about 70 kHz (310 kHz at ff_hot, where s0 is four
times larger) and sets PSRR at 1 MHz. Its pole pair (1.57 MHz, Q 0.48 at tt) is not split into two
real poles, because its Q lies close to 0.5 at every corner, and its notch (3.25 MHz at tt) levels
it off at about a quarter of g0. x_tail matters above about 1.5 MHz.

f_r1 and f_r2 are the poles of the rail's two RC sections, each loaded by the other. The n-wells of
XMQ2_0 and XMQ2_1 sit on AVDD and couple it into vq directly. That path cancels the RC path at the
notch f_n and leaves a floor of f_r1 f_r2/f_n^2 above it (0.015 at tt). A plain two-pole H_rail,
with the -3 dB points of the two sections (241 and 217 kHz at tt), follows the rail within 0.3 dB and
11 deg up to 1 MHz but misses the notch and lies 29 dB low at 10 MHz, so the notch is part of the
model. With it, x_fb follows v(fb)/v(vsup) of fb_trim alone within 0.3 dB and 13 deg from 10 kHz to
10 MHz at tt.

f_fb is the pole that gives v(fb)/v(vout) of fb_trim alone its phase at the loop's crossing f_x, in
the same way as f_p2 gives the core its phase there. The taps' capacitance is spread along the
string, so the string lags more at f_x than its -3 dB point implies, and the pole that matches the
phase is lower (40.0 MHz at tt). Besides the string, fb is driven by VIN. The common
source of the input pair follows the mean of the two inputs, so the pair's gates tie fb to VIN
through the core's input capacitance C_in (128 fF at tt):

    x_in(f) = j 2 pi f C_in R_fb / (1 + jf/f_fb),
    VOUT/VIN = A(f) (1 - x_in(f)) / (1 + T(f)),
    v(fb)/v(VOUT) = beta(f) + x_in(f) VIN/VOUT.

R_fb is the resistance at fb. x_in leaves the loop gain alone but takes v(fb)/v(VOUT) away from the
string's one-pole ratio above about 5 MHz, from 0.624 to 0.559 at 15 MHz at tt. A 200 mV input step
switches the pair fully, so the gate of the device that is off carries no charge onto fb, and x_in
plays no part in the settling below.

The output noise density is the input's density times abs(A/(1 + T)). The input density holds the
core's own noise, e_w^2 (1 + (f_c/f)^a), and the thermal noise of the source resistor and of the
resistance at fb (the string's two parts in parallel and the tree's path). The rms figure integrates
it from 100 Hz to 10 MHz. The slope a comes from the core's density S at f, r f and r^2 f (1 kHz,
31.6 kHz and 1 MHz), where r^a = (S1 - S2)/(S2 - S3). It is 1.14 at every corner. A 1/f law
through the densities at 1 kHz and 1 MHz would read 15 % low at 100 Hz and 14 % high at 10 kHz.

Settling is a transient of four states, integrated in steps of 50 ps:

    x' = min(max(A0 w1 (VIN - fb) - w1 x, -SR_dn), SR_up),
    VOUT' = w2 d / (1 + w2 d/SR_2) for d = x - VOUT > 0, and w2 d otherwise,
    fb' = w_fb ((beta - k_t) VOUT + k_t z - fb),
    z' = w_k (VOUT - z),   k_t = k_q tau w_k.

x is the first stage's output referred to VOUT. It slews whenever the linear demand exceeds a slew
rate. VOUT follows x through the second pole. When VOUT rises, the driver turns down and its gm
falls, so VOUT lags x further than w2 alone would leave it. SR_2 is set so that the lag while
slewing up at SR_up equals VOUT's travel after the input of the open-loop core returns to balance
from 20 ns of rising slew (72 mV at tt, against 22 mV from w2 alone). With that lag the stage slews
on until fb is close to VIN, and VOUT then overshoots. A falling step turns the driver up, and the
output stage is linear there, because a lag taken from a falling pulse made the model settle the
falling step 5 to 11 % early at every corner on the schematics.

The last two lines are the gate rail's share. The gates of the tree's conducting devices follow their
channels in part, so a step of VOUT kicks vq by k_q of the step (0.33 at tt, above the corner f_k of
vq/v(VOUT), 164 kHz). The kick decays through the rail's filter, and its slope reaches fb through the
same gate capacitance as AVDD does (tau). Once the loop has settled, VOUT is left k_t/(beta - k_t) of
the step past its final value, 0.17 mV after a 300 mV step at tt, and that decays in about 1 us. It
has the sign of an overshoot on a rising step and of an undershoot on a falling one. The settling
time is the later of a 300 mV rising and falling step's last exit from 1 mV.

After pd falls, the bias chain restarts and then the output settles:

    t_wake = t_0 + V_bn/r_bn + dV_bp/r_bp + dV_sb/r_sb + t_out.

The reference restarts within t_0. vbn then charges from AVSS to V_bn at its line's current into
XCN's 3 pF (r_bn = 3.2 V/us at tt), and vbp falls from AVDD into XCP's 3 pF and the gates of the load
and the tail (2.3 V/us). The folding sinks' gates (nsb) start to charge once vbp has fallen far
enough to turn XMB6 on, so dV_bp is vbp's fall at that moment (0.71 of its 1.25 V at tt). They float
in power-down, and they charge from where they were left after 20 us of it (0.42 V at tt) to V_sb at
the sink diode's 5 uA into about 7 pF of gate. At 0.69 V/us that is the slowest step, 0.62 us at tt.
t_out is VOUT's rise from AVSS by the settling equations above, a slew onto the 10 pF line and the
approach to 1 mV of its operating point.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Field
     - Meaning
     - Simulation
   * - r_total_ohm, r_bottom0_ohm, r_unit_ohm
     - R_tot, R_b0 and R_u
     - fb_trim alone with VOUT held at 1.5 V, operating points at codes 0 and 63
   * - r_tree_ohm, f_fb_hz
     - the tree's path resistance, and the fb pole that gives the string's phase at f_x, code 32
     - the same deck, 1 A of AC into fb, and v(fb)/v(vout) at f_x with the core's input
       capacitance on fb
   * - rail_kick, f_kick_hz
     - k_q and f_k of vq/v(VOUT)
     - the same deck, v(xfb.vq)/v(vout) from 1 kHz to 3 MHz, fitted as one high-pass corner
   * - fb_supply_tau_s
     - tau of the string's AVDD coupling onto fb
     - the same deck, AC on the supply at 1 kHz, where the rail is still flat
   * - f_rail1_hz, f_rail2_hz, f_notch_hz, q_notch
     - f_r1, f_r2, f_n and Q_n of the gate rail
     - the same deck, v(xfb.vq)/v(avdd) from 1 kHz to 10 MHz, fitted by least squares on the
       relative error
   * - a0, f_p1_hz, f_p2_hz
     - A0, the dominant pole and the second pole that gives the core's phase at f_x, where
       abs(A) beta(32) = 1
     - the core with fb_trim and the line as its load, the loop open above a few nanohertz
   * - c_in_f
     - C_in, the core's input capacitance
     - the same deck, AC current into inp at 1 MHz
   * - vos_v
     - input-referred offset, vout/A0 - (v(inp) - v(inn))
     - the same deck, operating point
   * - supply_coupling
     - s0, the first stage's AVDD coupling referred to its input
     - the same deck, AC on the supply and on the input from 1 kHz to 10 MHz, Im(VOUT/AVDD)/Im(A)
       at 1 kHz, where A is almost imaginary and g almost real
   * - output_supply_gain, f_output_supply_hz, q_output_supply, f_output_notch_hz, q_output_notch
     - g0, f_g, Q_g, f_gn and Q_gn of the output stage's own gain from AVDD
     - the same sweeps, VOUT/AVDD - A s0 from 1 kHz to 5 MHz, fitted by least squares on the
       relative error (above its notch g rises again towards the loop's crossing, which one notch
       does not follow)
   * - c_tail_f
     - C_tail, the input pair's common source onto its gates
     - the same sweep, AC current out of inn into the loop's DC hold at 1 MHz
   * - en_white_v_rthz, f_corner_hz, flicker_slope
     - e_w, f_c and a of the core's input-referred noise
     - the same deck, .noise at 1 kHz, 31.6 kHz and 1 MHz with the source resistor's own noise
       taken off
   * - slew_up_v_per_s, slew_down_v_per_s
     - the output's mean slope from 1.55 to 1.75 V and back
     - the same deck, 200 mV input steps in open loop (KLU)
   * - rise_lag_v
     - VOUT's travel after 20 ns of rising slew, from which SR_2 follows
     - the same deck, the input 200 mV up for 20 ns and then back
   * - restart_s, bn_swing_v, bn_rate_v_per_s, bp_swing_v, bp_rate_v_per_s, sink_swing_v,
       sink_rate_v_per_s
     - t_0, and each line's swing and rate in the wake-up
     - the same deck with pd high for 20 us, v(xcore.vbn), v(xcore.vbp) and v(xcore.xst1.nsb),
       each rate from 20 to 80 % of the swing and each start found by running that line back
   * - r_source_ohm
     - the bench's 1 kOhm rppd source resistor
     - an operating point at 10 mV

At 10 kHz the rail's lag already takes 0.6 % off tau, which is why tau is read at 1 kHz. The bench
refuses a rail fit that misses the simulated response by more than 25 % anywhere in its band.

The record also holds a grid of the DC fields (vos_v, a0 and the three string resistances) over
3.0, 3.3 and 3.6 V and -40, 27 and 85 C at the run's process, for the yield run.

The model bench evaluates the model at codes 0, 1, 2, 4, 8, 16, 32 and 63, where every pair of bits
differs somewhere, and simulates the whole buffer at the same codes with the trim bench's
operating-point deck. max_err_mv is the worst difference, held to the specification's 0.5 mV at tt
by the row model_match. The string's values come from codes 0 and 63 alone, so a tree that routes a
bit to the wrong level moves codes 1 and 2 by a whole step (about 1.4 mV at VOUT) while the model
does not follow. The planted fault tree_bits_swapped does exactly that.

At tt the model agrees with the whole buffer within 0.0012 mV at every one of the eight codes
(``signoff run signoff/refbuf.toml`` at commit 1e96b30, both leaves extracted), and within
0.0009 mV at the other corners (the plots run at 94c7b80). Its other figures are printed beside the
transistors' and gate nothing. The bench also runs the settle and wake decks on the same cells and
prints their t_settle_ns and t_wake_us beside model_t_settle_ns and model_t_wake_us, with
model_t_bias_us for the bias chain alone. Under a mismatch sample neither deck is run.

======= ============== ============== ==============
corner  10 kHz         100 kHz        1 MHz
======= ============== ============== ==============
tt      76.96 / 76.97  60.10 / 60.16  61.81 / 62.26
ss_cold 77.50 / 77.51  59.96 / 60.01  62.21 / 62.63
ff_hot  69.25 / 69.25  58.77 / 58.82  59.17 / 59.55
sf_hot  76.19 / 76.21  60.40 / 60.49  62.88 / 63.46
======= ============== ============== ==============

The table gives PSRR from AVDD in dB at code 32, model / transistors, from ``signoff sim
signoff/refbuf.toml model --corner tt,ss_cold,ff_hot,sf_hot --samples 0`` at commit bb252f8 with
both leaves extracted, before the macro's wire loads were set. The transistor figures are the psrr
deck's on the same cells. The model lies within 0.1 dB of the transistors at 10 kHz and 100 kHz and
within 0.6 dB at 1 MHz at every corner. Before the output stage's own supply gain was added, it read
65.7, 64.9, 63.4 and 71.4 dB at 1 MHz (doc/design_notes.rst).

The model shows where AVDD enters. The tree's conducting devices have their gates on vq, because
either the bit or its complement is high at every level, and their gate capacitance couples vq into
the taps and the tree's nodes (tau = 1.24 ns through the resistance at fb at tt). At 10 kHz the
core's own coupling (abs(s0) = 4.7e-5 at tt, referred to its input) and the coupling onto fb
(2 pi f tau = 7.8e-5) are of the same order. At 1 MHz the rail takes the fb path from 7.8e-3 down to
3.9e-4. Above about 70 kHz (310 kHz at ff_hot) the output stage's own gain g, which the loop
suppresses without A(f) in front of it, outweighs both, and it sets the figure at 1 MHz. The curve's
lowest point lies between the rail's roll-off and g's pole pair, at 170 to 250 kHz.

There is no slow doublet in the loop. The only slow part of a step is the gate rail's tail, a few
tenths of a millivolt, and the 1 mV figure is set by the overshoot after slewing on a rising step
and by the loop's own decay on a falling one. The overshoot grows with VOUT's lag behind the stage
while it slews up. The departure of v(fb)/v(vout) from the string's ratio above 5 MHz is the
input's feedforward x_in.

======= ============ ============ =========== =========== ============ ============
corner  t_settle     t_settle     t_wake      t_wake      100 Hz       10 kHz
        model (ns)   trans. (ns)  model (us)  trans. (us) model/trans. model/trans.
======= ============ ============ =========== =========== ============ ============
tt      86.3         85.0         1.595       1.583       772.9/776.0  62.3/62.5
ss_cold 83.6         85.0         1.715       1.693       676.1/679.1  54.1/54.3
ff_hot  86.6         84.2         1.487       1.494       849.2/851.9  68.7/68.9
sf_hot  103.9        102.7        1.901       1.840       851.9/854.5  70.1/70.3
======= ============ ============ =========== =========== ============ ============

The table is from ``signoff sim signoff/refbuf.toml model noise --corner
tt,ss_cold,ff_hot,sf_hot`` with both leaves extracted from the layout of commit 2f5d412, and so are
the figures at tt quoted above from f_fb onwards. The last two columns are the output noise density
in nV/rtHz, the transistors' from the noise bench. The model's settling is within 3 % of the
transistors' at every corner and its wake-up within 4 %. The rising step sets both settling figures
at every corner. The model overshoots by more than the transistors (10.5 against 6.4 mV at tt, and
5.1 to 14.3 against 2.5 to 8.2 mV over the corners), and its falling step is within 7 % of theirs. Over 100 Hz to 10 MHz the model gives 83.9, 70.8, 95.0
and 96.4 uVrms against 84.2, 71.1, 95.5 and 96.6 uVrms.

On the schematics of both leaves (the same command with ``--schematic``) the settling is within 3 %
and the wake-up within 5 % as well. There the transistors overshoot by only 0.4 to 2.7 mV, and the
falling step sets their figure at ss_cold and sf_hot. The model's rising step settles 28 % early at
ss_cold on its own, where its overshoot is 0.3 mV against 1.4 mV.

Layout
------

``make layout`` draws both leaf cells from the kit's PCells, the core by ``layout/refbuf_core.py``
and fb_trim by ``layout/fb_trim.py``, and then the macro by ``layout/refbuf.py``, which places the
two as their scripts draw them and adds the top level's wires, pins, tie ring and LEF abstract.

refbuf
~~~~~~

.. image:: plots/refbuf.png
   :width: 100 %

The macro is 282.9 um x 193.4 um (54722 um2). The core lies along the bottom. fb_trim is turned
270 deg and placed 1 um above it, so that its fb pad, which lies on its right edge when upright,
comes down right over the core's inn track. fb then runs 15.2 um straight up on Metal3 from inn
to the pad. It crosses the core's out1 and pd tracks and fb_trim's vq line and tie ring on other
layers and runs beside no trim gate line and no avdd strap. vout leaves the driver's Metal4 track
3 um wide to the pin on the right edge and rises on 3 um of Metal5 up the right side to the top of
the string. The core's 4 um avdd and avss tracks run out to both edges. A 4 um Metal5 riser on the
right takes avdd up to fb_trim's pad, and a 6 um Metal5 strap takes fb_trim's avss to the left
edge and down onto the core's avss track. The trim lines run straight out on Metal3 from fb_trim's
pads to the left edge, and pd and vin are the core's tracks carried to the left and right edges.

A substrate-tie ring, 1 um wide, runs round the whole macro on avss. It is joined to the avss track
by a via stack every 20 um and bridged to the core's bottom ties and to fb_trim's own ring. Every
rppd point of the macro lies within 19.0 um of a tie. The core's three cmims lie 43 to 45 um from
the nearest tie. The core was not redrawn for them, because LU.b covers only N+ outside a well.

The LEF abstract (lef/refbuf.lef, CLASS BLOCK, origin at the lower left corner) gives each pin as the
outer 1 um of its wire at the edge, on the wire's metal, and an OBS over the whole macro on every
metal from Metal1 to TopMetal1, less the pin strips. The level above may cross the macro on
TopMetal2 alone. The macro holds no fill, so the level above fills.

In ``signoff run signoff/refbuf_macro.toml`` at commit 9792724 the macro passes the kit's DRC deck,
LVS against ip/refbuf.spice with its two leaves, the flat extraction, the LEF check (size, every
pin on its own net's metal, every shape under a PIN or OBS) and the rebuilt check, which holds the
committed LEF equal to the one built. LVS catches the planted fault trim_bus_reversed, which labels
the trim pins in the reverse order. layout/rules.py finds no violation of LU.b or the wide-metal
spacing on the macro's GDS.

refbuf_core
~~~~~~~~~~~

The three blocks are placed side by side, ztc_bias, fc_stage and cs_output from left to right, and
joined by Metal4 tracks above them (avdd and the signals) and below them (avss), with a Metal3 drop
from each block's port pad. The blocks use GatPoly, Metal1 and Metal2 inside, so Metal3 and Metal4
belong to the wiring between them. The core is 275.4 um x 111.6 um.

.. image:: plots/refbuf_core.png
   :width: 100 %

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Block
     - Size (um)
     - Placement
   * - ztc_bias
     - 106.1 x 74.8
     - A PMOS row over seven Metal2 tracks over an NMOS row. The ZTC core sits in a p+ guard ring
       beside the 112 rppd segments of the reference resistor (two rows of 56), XP5B has its own
       well, and both 45 um cmim decoupling capacitors lie on top. The core mirror XP1/XP2 is two 2u
       fingers of each device in one orientation, dummy a b b a dummy (a XP1, b XP2), with the
       dummies tied to avdd. XP3 is drawn in 2u fingers too, because a 4u finger copying the 2u
       mirror moved the ZTC current over temperature (doc/design_notes.rst). The pd inverter and
       clamps stand right of the guard ring in a channel of their own, the NMOS clamps on their own
       substrate-tie row and the PMOS clamps in their own n-well.
   * - fc_stage
     - 101.8 x 63.2
     - The input pair is common-centroid (DABBAD over DBAABD, dummies on ntail) in one n-well tied to
       ntail by one strap, inside a p+ guard ring. The sinks XM3/XM4 are interdigitated ABAB over
       BABA with a 12u/8u dummy finger at each end of both rows, and the NMOS cascodes are ABBA.
       Both rows of the PMOS cascode mirror (XM7/XM8 over XM9/XM10) are dummy A B B A dummy. Every
       dummy has its gate, strips and bulk on its own rail.
   * - cs_output
     - 51.5 x 76.6
     - The driver XMN is one 28-finger PCell over a substrate strip and the load XMP 16 fingers in
       one n-well. Rz is one rppd and Cc one 48.3 um cmim on top. The clamp XQD stands left of the
       driver, its drain on the in strap.

The sizes are the blocks' bounding boxes. The layout passes the kit's KLayout DRC deck, Magic and
netgen LVS and the extraction in ``signoff run signoff/refbuf_core.toml`` at 94c7b80, which also
catches the planted fault pair_well_to_avdd, and layout/rules.py finds no violation of LU.b or the
wide-metal spacing on the GDS drawn at 94c7b80. The locked row core_dc_gain, the open-loop gain of
the extracted core alone loaded by fb_trim's netlist and the line (core_ac bench), is 106.6 dB at tt
and 98.4 dB at worst (ff_hot).

fb_trim
~~~~~~~

fb_trim is 78.7 um x 203.0 um. The string fills the left side. From the foot up it holds the bottom
section (143 units of w=4.015u in six columns of 24 rows), the trim column (63 segments of
w=29.535u, one above the other) and the top section (69 units of w=4.0u in three columns of 23
rows). Every rppd has l=0.5u and the same orientation. Each section is an array of identical units
with a row of dummies below and above it, each row shorted to avss by one Metal1 plate, and the
dummy rows where two sections meet form one plate. The top section has 6 dummies, the trim column 2
and the bottom section 13, the last of which is the spare place in its last column. One pSD and one
EXTBlock rectangle cover each array, because those of neighbouring PCells leave slivers.

The segments are stacked at a pitch of 1.66 um, two source-drain pitches of a level-1 pair, so each
tap runs straight on Metal1 from the shared head of its two segments into its pass device. The trim
column's two end dummies stand at the same pitch, so segments 1 and 63 see the same neighbours as
the rest. Each dummy is shorted by a strip at its left end and takes avss from its far head. On its
inner head, which faces tap0 or tap63, the kit cell's contact bar and Metal1 strip are cut back to
one contact at the left end, because a full strip there coupled 4.7 fF more onto the end tap.

The tree's six levels stand in columns right of the trim column, level 1 beside the taps and
level 6 at the right edge, where fb leaves on Metal2 to its pad. The two devices of each pair that
share an output are drawn as one PCell, with one finger each at levels 1 and 2 and two fingers each
above. Inputs come in on the left (Metal1 at level 1, Metal2 above), and the gates leave on the
right to two Metal3 buses a level, sel and sel_b. A p+ tie column follows each level, and Metal1
plates of avss lie under and over the tree in line with the trim column's dummy rows.

The twelve inverters are placed in one row under the tree, right of the bottom section, two under
each level's column. Their NMOS devices sit on an avss tie rail, and their PMOS devices in one n-well
whose tie row is the vq rail. Each trim pin runs down on Metal2 from its first inverter's gate to
its pad at the bottom edge, and the two outputs rise to the level's Metal3 buses. The rail filter
lies above the trim column and the tree. XMQD1, XMQ1, XMQ2_0, XMQ2_1 and XMQD2 form one row in an
n-well of their own on avdd, with the 40 um cmim of vq1 and the 13 um cmim of vq above them and both
bottom plates on a Metal5 strip to avss. vq runs from its cmim's via stack down the right edge on
Metal4 to the inverters' rail. The avdd port lies on the top edge, on a 2 um Metal3 strap under the
large cmim.

A substrate-tie ring runs round the whole cell and is joined to avss at the tree's plates, the
string's outer dummy rows and the bottom section's side. One tie strip runs up the left side of the
large cmim and one across its middle, and one runs up the right side of the bottom section. The
farthest rppd point lies 18.7 um from a tie, the cmims 14.6 um and XMQD1 4.2 um (against 55.5,
52.4 and 20.2 um before the ring).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wiring capacitance (fF)
     - Note
   * - tap1 to tap62
     - 7.71 to 7.74
     - each
   * - tap0, tap63
     - 8.49, 8.44
     - the ends of the trim column
   * - fb
     - 2.76
     - to the pad, without the top level's 1.6 fF
   * - vq
     - 22.1
     - the rail, from its cmim down the right edge to the inverters
   * - all nets
     - 1059
     - the sum over the cell

The figures include coupling and sum every capacitor on the net, from ``signoff extract
signoff/fb_trim.toml`` at commit 9792724. Before the end dummies came back to the pitch, tap0 and
tap63 carried 8.86 and 8.08 fF.

In ``signoff run signoff/fb_trim.toml`` at 1e96b30 the cell passes the kit's DRC deck, LVS (432
devices and 10 ports: 275 rppd, 126 pass devices, the 24 devices of the inverters, the rail's five
PMOS devices and two cmims, with the shorted dummies dropped) and the extraction, and its locked row
fb_gain_c32 reads 1.500035 to 1.500036 over the four corners. LVS merges resistors in series and
compares no resistor's size, so layout/resistors.py (part of ``make check``) compares the drawn
string with the generator. It finds 69, 63 and 143 units at the generator's widths, with 6, 2 and 13
dummies, and it reports any two rppd bodies that overlap. That check and layout/rules.py (no
violation) were run on the GDS drawn at 94c7b80.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI,
by ``make crossings`` (``signoff run tb/crossings.toml --only spec`` on 2026-12-25, on the schematic
with the wire loads estimated before the core was drawn). The table was committed at 19d80b9, and
the commit that the run was made at was not recorded. The crossing corners are slow and cold at low supply
(ss_cold_low), fast and hot at low supply (ff_hot_low), and passives against transistors: slow MOS
with bcs rppd and cmim at -40 C (ss_bcs_cold), fast MOS with wcs passives at 85 C and 3.6 V
(ff_wcs_hot), and typical MOS with wcs (tt_wcs) and bcs (tt_bcs) passives at 27 C.

=========== ===== ===== ===== ===== ====== ======= ========
corner      A0    PM    t_s   func  ZTC    ratio   margin
            (dB)  (deg) (ns)  (mV)  (%)    (mV)    (mV)
=========== ===== ===== ===== ===== ====== ======= ========
tt          106.6 70.0  86.3  0.122 0.17   0.0023  75.5
ss_cold_low 108.8 69.1  74.4  0.076 0.49   0.0023  70.3
ff_hot_low  99.4  69.7  101.7 0.214 0.91   0.0023  79.7
ss_bcs_cold 108.7 66.8  62.5  0.078 1.38   0.0025  74.4
ff_wcs_hot  100.2 71.8  118.8 0.298 1.76   0.0023  75.5
tt_wcs      106.8 71.6  100.7 0.119 1.04   0.0023  71.6
tt_bcs      106.4 67.9  72.4  0.127 0.97   0.0025  80.1
=========== ===== ===== ===== ===== ====== ======= ========

The columns are the loop bench's A0 and phase margin, the settle bench's settling time, the
function bench's error at code 32, the bias bench's ZTC current spread over -40, 27 and 85 C, the
ratio bench's drift and the margin bench's worst saturation margin of the first stage. Every block
works at every crossing, and every row holds there with the same margins as at the locked corners,
so no case was added.
