.subckt ztc_bias_rbar a b sub
* l=1.5u, where the heads' tc cancels the body's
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

.subckt ztc_bias avdd avss pd vbp vbn

* ztc core
XM1 na nx avss avss sg13_hv_nmos w=2u l=2u
* four squares keep v(na) low, the headroom of XP2 at 3.0 V
XM2 nc na nx avss sg13_hv_nmos w=8u l=2u

* reference resistor, about 101 kOhm
XRB1 nx  nb1 avss ztc_bias_rbar
XRB2 nb1 nb2 avss ztc_bias_rbar
XRB3 nb2 nb3 avss ztc_bias_rbar
XRB4 nb3 nb4 avss ztc_bias_rbar
XRB5 nb4 nb5 avss ztc_bias_rbar
XRB6 nb5 nb6 avss ztc_bias_rbar
XRB7 nb6 avss avss ztc_bias_rbar

* core mirror
XP1 nc nc avdd avdd sg13_hv_pmos w=4u l=2u ng=2
XP2 na nc avdd avdd sg13_hv_pmos w=4u l=2u ng=2

* vcp cascode bias
* gated from nx, not vbn, so this branch has no zero-current state of its own
XN5  vcp nx avss avss sg13_hv_nmos w=1u l=2u
XP5A n5 n5 avdd avdd sg13_hv_pmos w=8u l=2u
* own well, no body effect
XP5B vcp vcp n5 n5 sg13_hv_pmos w=2u l=2u

* vbn line
* 2u fingers like XP1, whose narrow-width shift moves with temperature
XP3  n3 nc avdd avdd sg13_hv_pmos w=4u l=2u ng=2
XP3C vbn vcp n3 avdd sg13_hv_pmos w=4u l=2u
XN3  vbn vbn avss avss sg13_hv_nmos w=2u l=2u

* vbp line
XN4  n4 vbn avss avss sg13_hv_nmos w=2u l=2u
* cascode gate on na, which does not follow avdd
XN4C vbp na n4 avss sg13_hv_nmos w=2u l=2u
XP4  vbp vbp avdd avdd sg13_hv_pmos w=4u l=2u

* start-up
* 50u long, so only about 1 uA stays once the loop holds; off in power-down
XS1 ns pd avdd avdd sg13_hv_pmos w=0.3u l=50u
XS2 ns nx avss avss sg13_hv_nmos w=2u l=2u
XS3 avdd ns na avss sg13_hv_nmos w=1u l=1u

* power-down
XPDP pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u
XPDN pdb pd avss avss sg13_hv_nmos w=0.5u l=0.5u
* ns low, or XS3 drives na against its clamp
XQS ns pd avss avss sg13_hv_nmos w=0.5u l=1u
XQA na pd avss avss sg13_hv_nmos w=0.5u l=1u
XQC nc pdb avdd avdd sg13_hv_pmos w=0.5u l=1u
XQP vbp pdb avdd avdd sg13_hv_pmos w=1u l=1u
XQN vbn pd avss avss sg13_hv_nmos w=1u l=1u

* decoupling, 3 pF each
* vbp is decoupled to avdd so that it follows avdd
XCP vbp avdd cap_cmim w=45u l=45u
XCN vbn avss cap_cmim w=45u l=45u
.ends ztc_bias
