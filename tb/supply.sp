supply current at the avdd pin, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 PWL(0 0 2u {vdd})
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code=32
.save v(vout) i(v.xb.vipin)
* klu, because sparse 1.3 factors the extracted core six times slower at ss_cold
.option klu

.control
* from a transient, because an operating point can silently become a transient one
tran 10n 12u
meas tran vout_op avg v(vout) from=10u to=12u
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end
meas tran iavdd_a avg i(v.xb.vipin) from=10u to=12u
let iavdd_ma = iavdd_a*1e3
print iavdd_ma
.endc
.end
