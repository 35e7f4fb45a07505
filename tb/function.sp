whole buffer from power-up with the avdd aggressor on
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

.param code=32
* avdd rises in 2 us, the first aggressor burst starts at 8 us
VSUP vsup 0 PWL(0 0 2u {vdd})
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code={code} agg=1 td=8u
.save v(vout) v(vfar) v(xb.avdd) v(vsup)
* klu, because sparse 1.3 factors the extracted core six times slower at ss_cold
.option klu

.control
tran 1n 10.2u
meas tran vsup_dc find v(vsup) at=10u
set vsup_dc = $&vsup_dc
meas tran vout_op avg v(vout) from=6u to=8u
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end

* error, worse of the quiet and burst windows
meas tran vout_quiet avg v(vout) from=6u to=8u
meas tran vout_burst avg v(vout) from=8u to=10u
let vout_err_mv = max(abs(vout_quiet - 1.5), abs(vout_burst - 1.5))*1e3

* disturbance during the burst
meas tran vmax max v(vout) from=8u to=10.2u
meas tran vmin min v(vout) from=8u to=10.2u
meas tran vfmax max v(vfar) from=8u to=10.2u
meas tran vfmin min v(vfar) from=8u to=10.2u
meas tran avdd_min min v(xb.avdd) from=8u to=10.2u
meas tran avdd_max max v(xb.avdd) from=8u to=10.2u
let ripple_uvpp = (vmax - vmin)*1e6
let ripple_far_uvpp = (vfmax - vfmin)*1e6
let peak_uv = max(vmax - vout_quiet, vout_quiet - vmin)*1e6
let peak_far_uv = max(vfmax - vout_quiet, vout_quiet - vfmin)*1e6
let avdd_ripple_mvpp = (avdd_max - avdd_min)*1e3
print vout_err_mv ripple_uvpp ripple_far_uvpp peak_uv peak_far_uv avdd_ripple_mvpp

* trim span from operating points at codes 0 and 63
* reset reloads the supply's pwl from 0 V, so it is altered again after each reset
alterparam code=0
reset
alter vsup pwl = [ 0 $vsup_dc 1 $vsup_dc ]
op
let vout_c0 = v(vout)
set vout_c0 = $&vout_c0
alterparam code=63
reset
alter vsup pwl = [ 0 $vsup_dc 1 $vsup_dc ]
op
let vout_c63 = v(vout)
let vout_c0 = $vout_c0
let trim_span_mv = (vout_c63 - vout_c0)*1e3
if (vout_c0 < 1.40 | vout_c0 > 1.50 | vout_c63 < 1.50 | vout_c63 > 1.60)
  echo "Error: operating point at code 0 or 63 outside the trim range: $&vout_c0 V, $&vout_c63 V"
end
print vout_c0 vout_c63 trim_span_mv
.endc
.end
