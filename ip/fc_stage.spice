* fc_stage -- PMOS-input folded-cascode first stage with its own cascode bias.
* Ports: avdd avss inp inn out vbp vbn
* Polarity (DR-1): out FALLS as inp rises. inp's drain folds into the branch whose cascode drain is
* out; inn's branch holds the diode side of the PMOS cascode mirror. cs_output inverts again, so VOUT
* rises with inp, and fb -> inn closes negative feedback.
* Budget (architecture.md): <= 150 uA; gm1 >= 0.25 mS; white noise <= 18 nV/rtHz input-referred at
* 85 C; 1/f corner <= 20 kHz; input common mode 1.0 V at 3.0 V, ss, -40 C.
* Bias contract: vbp = 10 uA in one pmos w=4u l=2u, vbn = 10 uA in one nmos w=2u l=2u. Every device
* on vbp/vbn below is L=2u with W scaled from that unit.
* Currents: tail 50 uA, sinks 2 x 40 uA (15 uA in each cascode branch), sink and cascode bias 3 x 5 uA:
* 145 uA.
* Pole table (DR-6): in ip/cs_output.spice, which holds the loop's compensation. gm1 (.op of the whole
* buffer, a deck outside the repository, 2026-12-25): 0.289 mS tt, 0.322 ss_cold, 0.267 ff_hot,
* 0.245 sf_hot (under the 0.25 mS budget there).
.subckt fc_stage avdd avss inp inn out vbp vbn
* Tail: 5 units of vbp -> 50 uA. L=2u (contract) keeps r_o high; the tail swing is common mode.
XMT ntail vbp avdd avdd sg13_hv_pmos w=20u l=2u ng=4
* Input pair: 25 uA each, L=1u W=80u -> gm1 0.29 mS at tt, 0.245 at sf_hot; Cgg ~ 0.22 pF: wider raises
* gm only as sqrt and loads fb (fb pole). n-well tied to the tail: no body effect, AVDD ripple stays
* common mode. Separate instances: each its own mismatch draw.
XM1 fa inp ntail ntail sg13_hv_pmos w=80u l=1u ng=8
XM2 fb2 inn ntail ntail sg13_hv_pmos w=80u l=1u ng=8
* Folding sinks: 40 uA each (25 uA from the pair + 15 uA in the cascode branch), mirrored from a
* local long-L diode (XMB7), not from vbn: at L=2u their flicker noise set the 1/f corner at ~120 kHz
* (a .noise run: the sinks gave most of the output noise at 10 kHz). W/L = 4 at L=8u keeps the unit's
* current density (same V_ov, same gm ~0.18 mS) with 16x the gate area.
XM3 fa nsb avss avss sg13_hv_nmos w=96u l=8u ng=8
XM4 fb2 nsb avss avss sg13_hv_nmos w=96u l=8u ng=8
* NMOS cascodes: 15 uA; L=1u for r_o, W=10u so that the folding-node pole (gm ~ 0.2 mS over
* ~0.25 pF of pair drain, sink drain and its own source) sits above 100 MHz.
XM5 out vcn fa avss sg13_hv_nmos w=20u l=1u ng=4
XM6 nm vcn fb2 avss sg13_hv_nmos w=20u l=1u ng=4
* PMOS cascode mirror load (low-voltage form: the top gates hang on the cascode drain nm).
* Top devices L=1u W=8u (r_o for gain, small gate area for the mirror pole at nm).
XM7 pa nm avdd avdd sg13_hv_pmos w=8u l=1u ng=2
XM8 pb nm avdd avdd sg13_hv_pmos w=8u l=1u ng=2
* Cascodes L=0.5u: short, their r_o is multiplied by gm*r_o of the top; small Cgs at vcp.
XM9 out vcp pa avdd sg13_hv_pmos w=8u l=0.5u ng=2
XM10 nm vcp pb avdd sg13_hv_pmos w=8u l=0.5u ng=2
* Cascode bias. vcn follows AVSS and tracks cs_output's V_GS: a 5 uA PMOS (half unit of vbp) into
* a diode at the output driver's length (XMB5, L=0.7u like cs_output's XMN, 5 uA in 40u: about a
* seventh of the driver's density, so its V_GS sits below V_GS2) under a cascode-like diode (XMB2). The folding nodes then sit ~0.15-0.2 V below out, so
* the cascodes stay saturated at ff_hot, where V_GS2 (= out) is lowest, and the sinks get what is left.
XMB1 vcn vbp avdd avdd sg13_hv_pmos w=1u l=2u
XMB2 vcn vcn nr avss sg13_hv_nmos w=40u l=1u ng=2
XMB5 nr nr avss avss sg13_hv_nmos w=40u l=0.7u ng=4
* Sink bias, follows AVSS: 5 uA (half unit of vbp) into a diode of the unit's density at L=8u.
XMB6 nsb vbp avdd avdd sg13_hv_pmos w=2u l=2u
XMB7 nsb nsb avss avss sg13_hv_nmos w=12u l=8u
* vcp follows AVDD: a 5 uA NMOS (half unit of vbn) out of a PMOS diode of low W/L, so the top
* mirror devices keep ~0.3 V of V_SD.
XMB3 vcp vbn avss avss sg13_hv_nmos w=1u l=2u
XMB4 vcp vcp avdd avdd sg13_hv_pmos w=2u l=4u
.ends fc_stage
