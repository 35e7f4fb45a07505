.subckt fc_stage avdd avss inp inn out vbp vbn

* tail
XMT ntail vbp avdd avdd sg13_hv_pmos w=20u l=2u ng=4

* input pair, out falls as inp rises
* wells on the tail, so avdd ripple stays common mode
XM1 fa inp ntail ntail sg13_hv_pmos w=80u l=1u ng=8
XM2 fb2 inn ntail ntail sg13_hv_pmos w=80u l=1u ng=8

* folding sinks
* l=8u from a local diode for low flicker noise, at a third of the unit density for headroom at 85 C
XM3 fa nsb avss avss sg13_hv_nmos w=96u l=8u ng=8
XM4 fb2 nsb avss avss sg13_hv_nmos w=96u l=8u ng=8

* nmos cascodes
XM5 out vcn fa avss sg13_hv_nmos w=20u l=1u ng=4
XM6 nm vcn fb2 avss sg13_hv_nmos w=20u l=1u ng=4

* pmos cascode mirror
XM7 pa nm avdd avdd sg13_hv_pmos w=8u l=1u ng=2
XM8 pb nm avdd avdd sg13_hv_pmos w=8u l=1u ng=2
XM9 out vcp pa avdd sg13_hv_pmos w=8u l=0.5u ng=2
XM10 nm vcp pb avdd sg13_hv_pmos w=8u l=0.5u ng=2

* vcn bias
* 2.5 uA into a diode at the driver's length and one above it, so vcn tracks the driver's V_GS
XMB1 vcn vbp avdd avdd sg13_hv_pmos w=1u l=2u
XMB2 vcn vcn nr avss sg13_hv_nmos w=40u l=1u ng=2
XMB5 nr nr avss avss sg13_hv_nmos w=40u l=0.7u ng=4

* sink bias
XMB6 nsb vbp avdd avdd sg13_hv_pmos w=2u l=2u
XMB7 nsb nsb avss avss sg13_hv_nmos w=12u l=8u

* vcp bias
XMB3 vcp vbn avss avss sg13_hv_nmos w=1u l=2u
* w/l of 0.5 leaves both the top devices and their cascodes saturated at 85 C
XMB4 vcp vcp avdd avdd sg13_hv_pmos w=2u l=4u
.ends fc_stage
