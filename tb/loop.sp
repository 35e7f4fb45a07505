loop gain at gain 1.5, code 32, with Tian's probe on fb
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

.param via=1 iia=0
VSUP vsup 0 DC {vdd}
VREF vsrc 0 DC 1.0

* fx_bench in pieces, so that the probe sits between the core and the string
XPKG vsup avdd fx_pkg
XAGG avdd 0 fx_aggr agg=0
XRS vsrc vin 0 fx_rs
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code=32
XCORE avdd 0 0 vin y vout refbuf_core
XFB avdd 0 vout x t5 t4 t3 t2 t1 t0 fb_trim
XLINE vout vfar 0 fx_line

* top-level wires, fb on the string's side
XWIRES x vout vin 0 refbuf_wires

* probe
Vi x y DC 0 AC {via}
Ii 0 x DC 0 AC {iia}

* klu, because sparse 1.3 took minutes to factor the extracted fb_trim's coupling capacitors
.option klu

.control
op
let vout_op = v(vout)
let beta0 = v(x)/v(vout)
print vout_op
let ok = 1
if vout_op lt 1.46
  echo "ERROR: operating point: VOUT below 1.46 V at code 32; no figures"
  let ok = 0
end
if vout_op gt 1.54
  echo "ERROR: operating point: VOUT above 1.54 V at code 32; no figures"
  let ok = 0
end
if ok lt 1
  let vout_op = no_such_vector_op_check
else
* voltage injection
ac dec 20 0.1 1g
let v1 = v(x)
let i1 = i(vi)

* current injection
alterparam via=0
alterparam iia=1
reset
ac dec 20 0.1 1g
let v2 = v(x)
let i2 = i(vi)

* return ratio, positive at dc for negative feedback
let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let tre = real(t)
let tmagb = tmag/op1.beta0
wrdata loop_gain.txt tmag tph

* figures
meas ac t10 find tre at=10
let a0_db = db(tmag[0]) - db(op1.beta0)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
meas ac gbw_hz when tmagb=1 fall=1
meas ac f180 when tph=-180 fall=1
meas ac tm180 find tmag at=f180
let gm_db = -db(tm180)
let beta0 = op1.beta0
let vout_op = op1.vout_op
if t10 gt 0
  let t_sign = 1
  print beta0 a0_db pm_deg ugf_hz gbw_hz gm_db t_sign vout_op
else
  echo "ERROR: loop gain at 10 Hz is positive feedback (a latched loop); no figures"
  let t_sign = no_such_vector_sign_check
end
end
.endc
.end
