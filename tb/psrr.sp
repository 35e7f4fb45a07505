psrr from avdd at 10 kHz, 100 kHz and 1 MHz and its minimum between, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 DC {vdd} AC 1
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code=32

* klu, because sparse 1.3 took minutes to factor the extracted fb_trim's coupling capacitors
.option klu

.control
op
let vout_op = v(vout)
* pin current, the aggressor is off
let iavdd_ma = -i(vsup)*1000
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
ac dec 20 100 100meg
let psrr = -db(v(vout)/v(vsup))
meas ac psrr_10k_db find psrr at=10k
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_1m_db find psrr at=1meg
* curve for the datasheet
wrdata psrr_curve.txt psrr

* minimum over 10 kHz to 1 MHz, on a finer grid
ac dec 100 10k 1meg
let band = -db(v(vout)/v(vsup))
let psrr_min_db = vecmin(band)
let k = 0
let lowest = 0
while k < length(band)
  if band[k] le psrr_min_db
    let lowest = k
  end
  let k = k + 1
end
let psrr_min_khz = real(frequency[lowest])/1e3
print psrr_min_db psrr_min_khz
let iavdd_ma = op1.iavdd_ma
let vout_op = op1.vout_op
print iavdd_ma vout_op
end
.endc
.end
