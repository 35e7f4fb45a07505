mode changes: power-up with pd high, wake-up, then a 50 ns pd pulse, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 PWL(0 0 2u {vdd})
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code=32 pd=1 pdon=12u pdw=1 pd2on=30u pd2w=50n
.tran 5n 40u 0 20n
.save v(vout) i(v.xb.vipin) v(xb.pd)
* klu, because sparse 1.3 factors the extracted core six times slower at ss_cold
.option klu

.control
run

* avdd ramping with pd high, and held
meas tran ipd avg i(v.xb.vipin) from=7u to=12u
meas tran vout_ramp_max max v(vout) from=0 to=12u
let ramp_pd_current_ua = ipd*1e6
let ramp_vout_pd_mv = vout_ramp_max*1e3

* operating point after the wake-up, before the pulse
meas tran vout_op avg v(vout) from=28u to=30u
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end
meas tran iavdd_op avg i(v.xb.vipin) from=28u to=30u
let last = length(time) - 1
let err = abs(v(vout) - vout_op)

* wake-up from pd's first falling edge
meas tran t_pd when v(xb.pd)=1.5 fall=1
meas tran t40 when v(vout)=1.46 rise=1 from=12u
meas tran t_in when err=1e-3 cross=last from=12u to=30u
let t_wake_ramp_us = (t_in - t_pd)*1e6
let t_wake_ramp_40mv_us = (t40 - t_pd)*1e6

* 50 ns pulse, recovery from its falling edge
meas tran t_pulse when v(xb.pd)=1.5 fall=2
meas tran t_back when err=1e-3 cross=last from=30u
meas tran vout_pulse_min min v(vout) from=30u to=40u
if (abs(v(vout)[last] - vout_op) > 1e-3)
  echo "Error: VOUT at the end is not back within 1 mV of its operating point"
end
meas tran iavdd_end avg i(v.xb.vipin) from=39u to=40u
let t_pulse_recover_us = (t_back - t_pulse)*1e6
let pulse_dip_mv = (vout_op - vout_pulse_min)*1e3
let pulse_iavdd_end_pct = (iavdd_end/iavdd_op - 1)*100
print ramp_pd_current_ua ramp_vout_pd_mv t_wake_ramp_us t_wake_ramp_40mv_us t_pulse_recover_us pulse_dip_mv pulse_iavdd_end_pct
.endc
.end
