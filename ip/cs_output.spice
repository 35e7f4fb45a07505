.subckt cs_output avdd avss pd in out vbp

* load, 38 units of vbp
XMP out vbp avdd avdd sg13_hv_pmos w=152u l=2u ng=16

* driver
* l=0.7u raises V_GS, the first stage's headroom at 85 C
XMN out in avss avss sg13_hv_nmos w=280u l=0.7u ng=28

* miller compensation
* rz above 1/gm2 at every corner, so the zero stays in the left half-plane
XRZ out nz avss rppd w=2u l=7.42u
XCC nz in cap_cmim w=48.3u l=48.3u

* driver off in power-down
XQD in pd avss avss sg13_hv_nmos w=1u l=1u
.ends cs_output
