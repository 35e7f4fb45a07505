power-up from avdd = 0, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

.param ramp=2u
VSUP vsup 0 PWL(0 0 {ramp} {vdd})
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code=32
* vdd on a node of its own, for the operating point at full supply
VDDREF vddref 0 DC {vdd}
RDDREF vddref 0 1meg

* internal step at most ramp/100 or 20 ns
* at ss_cold the 200 us ramp stopped on 'timestep too small' where VOUT enters regulation at
* avdd = 1.87 V with a 100 ns or 50 ns step; 20 ns runs through
.tran 5n {ramp + 25u} 0 {min(ramp/100, 20n)}
.save v(vout) v(xb.avdd) v(xb.xdut.xcore.vbn) i(v.xb.vipin) v(vddref)
* klu, because sparse 1.3 factors the extracted core six times slower at ss_cold
.option klu

.control
* operating point at full supply
op
let vdd_v = v(vddref)
alter vsup pwl = [ 0 $&vdd_v 1 $&vdd_v ]
op
let vout_op = v(vout)
let vbn_op = v(xb.xdut.xcore.vbn)
let iavdd_op = i(v.xb.vipin)
set vout_op = $&vout_op
set vbn_op = $&vbn_op
set iavdd_op = $&iavdd_op
print vout_op
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end

* ramp
reset
run
let last = length(time) - 1
let err = abs(v(vout) - $vout_op)
meas tran t29 when v(xb.avdd)=2.9 rise=1
meas tran t40 when v(vout)=1.46 rise=1
meas tran t_in when err=1e-3 cross=last
let vout_end = v(vout)[last]
let vbn_end = v(xb.xdut.xcore.vbn)[last]
let iavdd_end = i(v.xb.vipin)[last]
if (abs(vout_end - $vout_op) > 1e-3)
  echo "Error: VOUT at the end ($&vout_end V) is not the operating point ($vout_op V)"
end

* figures
let vout_in_40mv_us = (t40 - t29)*1e6
let t_ready_us = (t_in - t29)*1e6
if (t_ready_us < 0)
  echo "note: VOUT was within 1 mV of final before AVDD reached 2.9 V; t_ready counts as 0"
  let t_ready_us = 0
end
let vbn_end_mv = (vbn_end - $vbn_op)*1e3
let iavdd_end_pct = (iavdd_end/$iavdd_op - 1)*100
print t_ready_us vout_in_40mv_us vbn_end_mv iavdd_end_pct
.endc
.end
