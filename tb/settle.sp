settling after a 200 mV input step, rising and falling, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 DC {vdd}
VREF vsrc 0 PWL(0 1.0 1u 1.0 1.001u 1.2 3u 1.2 3.001u 1.0)
XB vsup vsrc vout vfar fx_bench code=32
.save v(vout) v(vsrc)
* klu, because sparse 1.3 factors the extracted core six times slower at ss_cold
.option klu

.control
op
let vout_op = v(vout)
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end

tran 0.5n 5u
wrdata step.txt v(vout) v(vsrc)

* last exit from 1 mV of the value before the next edge
meas tran v_hi find v(vout) at=2.999u
meas tran v_lo find v(vout) at=4.999u
let err_r = abs(v(vout) - v_hi)
let err_f = abs(v(vout) - v_lo)
meas tran t_r when err_r=1e-3 cross=last from=1u to=2.999u
meas tran t_f when err_f=1e-3 cross=last from=3u to=4.999u
let t_rise_ns = (t_r - 1u)*1e9
let t_fall_ns = (t_f - 3u)*1e9
let t_settle_ns = max(t_rise_ns, t_fall_ns)
let step_mv = (v_hi - v_lo)*1e3
print t_rise_ns t_fall_ns t_settle_ns step_mv

* steepest edges of the output
let slope = deriv(v(vout))/1e6
meas tran slew_up_v_us max slope from=1u to=1.5u
meas tran slew_min min slope from=3u to=3.5u
let slew_down_v_us = -slew_min
print slew_up_v_us slew_down_v_us
.endc
.end
