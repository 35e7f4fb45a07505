* loop -- loop gain of the buffer at gain 1.5, code 32, 10 pF line (DR-4). Tian's probe breaks the loop
* on fb, BETWEEN refbuf_core's inn (node y) and fb_trim's fb (node x): refbuf_core and fb_trim are
* instantiated here, not refbuf, with refbuf.spice's two wire loads copied as bench elements.
* Convention, checked on a throw-away loop with a known answer (an inverting gm/C amplifier with
* 10 MOhm, behind a 2/3 divider: T0 = 6667, ugf 106 kHz, PM 90 deg; the formula gave 6640, 107 kHz,
* 90.0 deg, and -6640 when the amplifier was made non-inverting): with x the divider's side, y the
* amplifier's input and i(Vi) ngspice's current from x through Vi into y, the formula gives the
* return ratio T, positive real at DC for negative feedback (t_sign = +1); PM = 180 + phase(T) at ugf.
* Prints a0_db = |T(0)| dB - 20*log10(beta0) (beta0 = v(fb)/v(vout) at the operating point), pm_deg and
* ugf_hz (|T| = 1), gbw_hz (|T|/beta0 = 1), gm_db, t_sign, vout_op. VOUT must sit within 1.46..1.54 V
* and T at 10 Hz must be negative feedback, else the deck references an undefined vector (DR-10, DR-1).
.include ip/refbuf_core.spice
.include ip/refbuf.spice
.include tb/fixtures.spice
.param via=1 iia=0
VSUP vsup 0 DC {vdd}
VREF vsrc 0 DC 1.0
* The pieces of fx_bench: package, aggressor (off), 1 kOhm source, trim pins at code 32, the line.
XPKG vsup avdd fx_pkg
XAGG avdd 0 fx_aggr agg=0
XRS vsrc vin 0 fx_rs
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code=32
XCORE avdd 0 vin y vout refbuf_core
XFB avdd 0 vout x t5 t4 t3 t2 t1 t0 fb_trim
XLINE vout vfar 0 fx_line
* Copied from refbuf.spice (bench elements here): fb wire 15 fF (on the string's side of the probe,
* node x), vout wire 50 fF.
XCW1 x 0 cparasitic c=15f
XCW2 vout 0 cparasitic c=50f
* Tian's probe: series voltage source x -> y, shunt current source into x.
Vi x y DC 0 AC {via}
Ii 0 x DC 0 AC {iia}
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
* run 1: voltage injection
ac dec 20 0.1 1g
let v1 = v(x)
let i1 = i(vi)
* run 2: current injection
alterparam via=0
alterparam iia=1
reset
ac dec 20 0.1 1g
let v2 = v(x)
let i2 = i(vi)
let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tmag = abs(t)
let tph = 180/pi*cph(t)
let tre = real(t)
let tmagb = tmag/op1.beta0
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
