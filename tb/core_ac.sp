open-loop gain of the core alone
.include ip/fb_trim.spice
.include tb/fixtures.spice

VSUP vsup 0 DC {vdd}
VREF vsrc 0 DC 1.0 AC 1
XPKG vsup avdd fx_pkg
XRS vsrc vin 0 fx_rs
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code=32
XCORE avdd 0 0 vin inn vout refbuf_core
XFB avdd 0 vout fb t5 t4 t3 t2 t1 t0 fb_trim
XLINE vout vfar 0 fx_line

* dc feedback only: the loop opens above a few nanohertz
RDC fb inn 1g
CDC inn 0 1

* a lone source resistor, whose noise is taken off the input-referred figure
XRN 0 rn 0 fx_rs

.control
op
let vout_op = v(vout)
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end
ac dec 10 0.1 100meg
let gain_db = db(v(vout)/(v(vin) - v(inn)))
meas ac a0_db find gain_db at=0.1
meas ac f3db_hz when gain_db=a0_db-3 fall=1

* input-referred noise of the core, the 1 kOhm source taken off
noise v(vout) vref dec 10 10 10meg
setplot noise1
let vin_sq = inoise_spectrum^2
noise v(rn) vref dec 10 10 10meg
setplot noise3
let core_sq = noise1.vin_sq - onoise_spectrum^2
let core_nv = sqrt(core_sq)*1e9
* points at 10 Hz times 10^(k/10): k = 20 is 1 kHz, k = 50 is 1 MHz
let vn_1k_nv = core_nv[20]
let vn_white_nv = core_nv[50]
let f_corner_hz = 1e3*(vn_1k_nv^2 - vn_white_nv^2)/vn_white_nv^2
if (abs(frequency[20] - 1e3) > 1 | abs(frequency[50] - 1e6) > 1e3)
  echo "Error: noise points moved, 1 kHz and 1 MHz are no longer at index 20 and 50"
end
let vout_op = op1.vout_op
print vout_op vn_white_nv vn_1k_nv f_corner_hz
.endc
.end
