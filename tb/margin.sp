saturation margin of the first stage
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 DC {vdd}
VREF vsrc 0 DC 1.0
XPKG vsup avdd fx_pkg
XRS vsrc vin 0 fx_rs
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code=32
XCORE avdd 0 0 vin fb vout refbuf_core
XFB avdd 0 vout fb t5 t4 t3 t2 t1 t0 fb_trim
XWIRES fb vout vin 0 refbuf_wires
XLINE vout vfar 0 fx_line

* replicas, each net of the stage copied by a source after the first operating point
* sizes must match fc_stage and cs_output
VCFA cfa 0 0
VCFB cfb 0 0
VCNSB cnsb 0 0
VCOUT cout 0 0
VCVCN cvcn 0 0
VCNM cnm 0 0
VCPA cpa 0 0
VCPB cpb 0 0
VCVCP cvcp 0 0
VCDD cdd 0 0
VCINP cinp 0 0
VCTAIL ctail 0 0
VCVOUT cvout 0 0
XR1 cfa cinp ctail ctail sg13_hv_pmos w=80u l=1u ng=8
XR3 cfa cnsb 0 0 sg13_hv_nmos w=96u l=8u ng=8
XR4 cfb cnsb 0 0 sg13_hv_nmos w=96u l=8u ng=8
XR5 cout cvcn cfa 0 sg13_hv_nmos w=20u l=1u ng=4
XR6 cnm cvcn cfb 0 sg13_hv_nmos w=20u l=1u ng=4
XR7 cpa cnm cdd cdd sg13_hv_pmos w=8u l=1u ng=2
XR8 cpb cnm cdd cdd sg13_hv_pmos w=8u l=1u ng=2
XR9 cout cvcp cpa cdd sg13_hv_pmos w=8u l=0.5u ng=2
XR10 cnm cvcp cpb cdd sg13_hv_pmos w=8u l=0.5u ng=2
XRN cvout cout 0 0 sg13_hv_nmos w=280u l=0.7u ng=28

* klu, because sparse 1.3 took minutes to factor the extracted fb_trim's coupling capacitors
.option klu

.control
op
let vout_op = v(vout)
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end
alter vcfa dc = v(xcore.xst1.fa)
alter vcfb dc = v(xcore.xst1.fb2)
alter vcnsb dc = v(xcore.xst1.nsb)
alter vcout dc = v(xcore.out1)
alter vcvcn dc = v(xcore.xst1.vcn)
alter vcnm dc = v(xcore.xst1.nm)
alter vcpa dc = v(xcore.xst1.pa)
alter vcpb dc = v(xcore.xst1.pb)
alter vcvcp dc = v(xcore.xst1.vcp)
alter vcdd dc = v(avdd)
alter vcinp dc = v(vin)
alter vctail dc = v(xcore.xst1.ntail)
alter vcvout dc = v(vout)
op
let vout_op = op1.vout_op

* margins in mV
let sink_a_mv = @n.xr3.nsg13_hv_nmos[vsat]*1e3
let sink_b_mv = @n.xr4.nsg13_hv_nmos[vsat]*1e3
let casn_a_mv = @n.xr5.nsg13_hv_nmos[vsat]*1e3
let casn_b_mv = @n.xr6.nsg13_hv_nmos[vsat]*1e3
let top_a_mv = @n.xr7.nsg13_hv_pmos[vsat]*1e3
let top_b_mv = @n.xr8.nsg13_hv_pmos[vsat]*1e3
let casp_a_mv = @n.xr9.nsg13_hv_pmos[vsat]*1e3
let casp_b_mv = @n.xr10.nsg13_hv_pmos[vsat]*1e3
let margin_mv = min(min(min(sink_a_mv, sink_b_mv), min(casn_a_mv, casn_b_mv)), min(min(top_a_mv, top_b_mv), min(casp_a_mv, casp_b_mv)))
print sink_a_mv sink_b_mv casn_a_mv casn_b_mv top_a_mv top_b_mv casp_a_mv casp_b_mv margin_mv

* gm of the input device and the driver
let gm1_ms = @n.xr1.nsg13_hv_pmos[gm]*1e3
let gm2_ms = @n.xrn.nsg13_hv_nmos[gm]*1e3
let id2_ua = @n.xrn.nsg13_hv_nmos[ids]*1e6
print gm1_ms gm2_ms id2_ua vout_op
.endc
.end
