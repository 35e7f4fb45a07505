* ztc_bias -- ZTC-point bias generator: a reference sg13_hv_nmos held at its zero-temperature-
* coefficient gate voltage by a V_GS/R loop, with start-up and the two output bias lines.
* Ports: avdd avss vbp vbn
* Budget (architecture.md, "Blocks, ports and budgets"): <= 60 uA from AVDD; reference current
* within +-3 % over -40..85 C at each corner (tt, ss, ff, sf); start-up off once the loop holds.
* Bias contract: vbp = gate voltage at which ONE sg13_hv_pmos w=4u l=2u (source, bulk at avdd)
* carries 10 uA; vbn = gate voltage at which ONE sg13_hv_nmos w=2u l=2u (source, bulk at avss)
* carries 10 uA. vbp is decoupled to avdd, vbn to avss. Users mirror with L=2u.
*
* V_ZTC of sg13_hv_nmos w=2u l=2u, VDS=2.0 V (DC sweep at -40/27/85 C, crossing of the -40 and
* 85 C curves; /tmp run, the bench prints the same sweep at each corner's process as vztc_v):
*   tt 1.053 V, 10.2 uA | ss 1.104 V, 10.0 uA | ff 1.000 V, 10.4 uA | sf 1.079 V, 10.1 uA
* i.e. ~10 uA per square at L=2u, V_ZTC/I_ZTC = 96..110 kOhm. Three-curve spread: 27 C crosses
* -40 and 85 C within +-9 mV of V_ZTC.
*
* Loop: XM1 (reference) has its gate on nx; the follower XM2 copies V_GS1 onto the rppd string R
* (nx -> avss), so I_R = V_GS1/R; the PMOS mirror XP1/XP2 returns I_R to XM1's drain. The only
* stable non-zero point is I1 = I_R = V_GS1/R with gm1*R > 1: the line I = V/R meets every
* temperature's ID-VGS curve where they all cross when R = V_ZTC/I_ZTC, so XM1 sits at V_ZTC and
* the current follows R alone. R is 112 segments of rppd l=1.5u: the heads (-950 ppm/K) are
* 70/(70+390) = 15 % of each segment, the body (+170 ppm/K) 85 %, so first-order TC cancels
* (simulated: 903.5 / 901.9 / 902.8 Ohm per segment at -40 / 27 / 85 C).
* AVDD: XM1's VDS is V_GS1 + V_GS2, fixed; XM2's VDS follows AVDD but its current is set by R; XP2's
* VSD follows AVDD (no room to cascode it at 3.0 V, ss, -40 C: AVDD - v(na) = 0.72 V), and its
* r_o error reaches I_R only through (I/gm1)/V_ZTC ~ 0.2. The output branches are cascoded.
*
* Current (tt, 3.3 V): core 2 x 10 uA, vbn branch 10, vbp branch 10, cascode bias 5, start-up
* pull-up ~1 uA: ~47 uA.

* The reference resistor in bars of 16 equal segments (one L throughout, so one head fraction).
.subckt ztc_bias_rbar a b sub
XR1  a  r1  sub rppd w=0.5u l=1.5u
XR2  r1 r2  sub rppd w=0.5u l=1.5u
XR3  r2 r3  sub rppd w=0.5u l=1.5u
XR4  r3 r4  sub rppd w=0.5u l=1.5u
XR5  r4 r5  sub rppd w=0.5u l=1.5u
XR6  r5 r6  sub rppd w=0.5u l=1.5u
XR7  r6 r7  sub rppd w=0.5u l=1.5u
XR8  r7 r8  sub rppd w=0.5u l=1.5u
XR9  r8 r9  sub rppd w=0.5u l=1.5u
XR10 r9 r10 sub rppd w=0.5u l=1.5u
XR11 r10 r11 sub rppd w=0.5u l=1.5u
XR12 r11 r12 sub rppd w=0.5u l=1.5u
XR13 r12 r13 sub rppd w=0.5u l=1.5u
XR14 r13 r14 sub rppd w=0.5u l=1.5u
XR15 r14 r15 sub rppd w=0.5u l=1.5u
XR16 r15 b   sub rppd w=0.5u l=1.5u
.ends ztc_bias_rbar

.subckt ztc_bias avdd avss vbp vbn
* --- ZTC core ---
* Reference: w=2u l=2u sits at its ZTC point with ~10 uA (the same device as the vbn contract).
XM1 na nx avss avss sg13_hv_nmos w=2u l=2u
* Follower: 4 squares keep V_GS2 low (v(na) = 2.28 V at ss, -40 C) for XP2's headroom.
XM2 nc na nx avss sg13_hv_nmos w=8u l=2u
* R = 7 bars x 16 x 0.90 kOhm = 101 kOhm ~ V_ZTC/I_ZTC at tt (and wcs/bcs R track ss/ff V_ZTC).
XRB1 nx  nb1 avss ztc_bias_rbar
XRB2 nb1 nb2 avss ztc_bias_rbar
XRB3 nb2 nb3 avss ztc_bias_rbar
XRB4 nb3 nb4 avss ztc_bias_rbar
XRB5 nb4 nb5 avss ztc_bias_rbar
XRB6 nb5 nb6 avss ztc_bias_rbar
XRB7 nb6 avss avss ztc_bias_rbar
* Core mirror 1:1, L=2u as the users: XP1 diode on the R branch, XP2 feeds the reference.
XP1 nc nc avdd avdd sg13_hv_pmos w=4u l=2u
XP2 na nc avdd avdd sg13_hv_pmos w=4u l=2u
* --- Cascode bias vcp: 5 uA from a half-size copy of the reference (XN5, gate nx, not vbn, so
* this branch cannot hold a second zero state) into a wide diode (low V_SG) and a diode in its own
* well (no body effect): vcp ~0.65 V at ss, -40 C, 3.0 V, leaving XN5 in saturation.
XN5  vcp nx avss avss sg13_hv_nmos w=1u l=2u
XP5A n5 n5 avdd avdd sg13_hv_pmos w=8u l=2u
XP5B vcp vcp n5 n5 sg13_hv_pmos w=2u l=2u
* --- vbn line: copy of I_R (XP3, cascoded by XP3C so its VSD ~0.7 V does not follow AVDD) into
* the vbn output diode, the contract device itself.
XP3  n3 nc avdd avdd sg13_hv_pmos w=4u l=2u
XP3C vbn vcp n3 avdd sg13_hv_pmos w=4u l=2u
XN3  vbn vbn avss avss sg13_hv_nmos w=2u l=2u
* --- vbp line: contract NMOS on vbn (VDS ~0.9 V, close to XN3's V_GS), cascoded from na
* (V_GS1 + V_GS2, independent of AVDD), into the vbp output diode, the contract device itself.
XN4  n4 vbn avss avss sg13_hv_nmos w=2u l=2u
XN4C vbp na n4 avss sg13_hv_nmos w=2u l=2u
XP4  vbp vbp avdd avdd sg13_hv_pmos w=4u l=2u
* --- Start-up: with the loop off (nx = 0) the weak pull-up XS1 holds ns at AVDD and XS3 injects
* into na, which turns the follower on. Once nx passes ~0.7 V, XS2 (10 uA capacity) pulls ns to
* ~20 mV and XS3 is off by 2 V; only XS1's ~1 uA stays.
XS1 ns avss avdd avdd sg13_hv_pmos w=0.3u l=50u
XS2 ns nx avss avss sg13_hv_nmos w=2u l=2u
XS3 avdd ns na avss sg13_hv_nmos w=1u l=1u
* --- Decoupling: 45u x 45u cmim = 3.0 pF each; with the diodes' gm ~50 uS the lines' noise is
* filtered above ~2.6 MHz, and vbp follows AVDD (cap to avdd), vbn follows AVSS. ~30 user gates
* (~0.4 pF) add to it.
XCP vbp avdd cap_cmim w=45u l=45u
XCN vbn avss cap_cmim w=45u l=45u
.ends ztc_bias
