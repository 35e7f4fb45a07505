power-down for 20 us while running, then wake-up, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 PWL(0 0 2u {vdd})
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code=32 pd=0 pdon=12u pdw=20u
.tran 5n 44u 0 20n
.save v(vout) i(v.xb.vipin) v(xb.pd)
* klu, because sparse 1.3 factors the extracted core six times slower at ss_cold
.option klu

.control
run
wrdata wake.txt v(vout) v(xb.pd)

* operating point before pd rises
meas tran vout_op avg v(vout) from=10u to=12u
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end

* power-down, its last 5 us
* the mean holds whatever still charges floating nodes, as well as the leakage
meas tran ipd avg i(v.xb.vipin) from=27u to=32u
meas tran vout_pd_max max v(vout) from=27u to=32u
let pd_current_ua = ipd*1e6
let vout_pd_mv = vout_pd_max*1e3

* wake-up from pd's falling edge, against the operating point before pd rose
meas tran t_pd when v(xb.pd)=1.5 fall=1
meas tran t40 when v(vout)=1.46 rise=1 from=32u
let last = length(time) - 1
let err = abs(v(vout) - vout_op)
meas tran t_in when err=1e-3 cross=last from=32u
meas tran vout_peak max v(vout) from=32u to=44u
if (abs(v(vout)[last] - vout_op) > 1e-3)
  echo "Error: VOUT at the end is not back within 1 mV of its operating point"
end
let t_wake_us = (t_in - t_pd)*1e6
let t_wake_40mv_us = (t40 - t_pd)*1e6
let wake_overshoot_mv = (vout_peak - vout_op)*1e3
print pd_current_ua vout_pd_mv t_wake_us t_wake_40mv_us wake_overshoot_mv
.endc
.end
