output noise from 100 Hz to 10 MHz, code 32
.include ip/refbuf_core.spice
.include tb/refbuf_wired.spice
.include tb/fixtures.spice

VSUP vsup 0 DC {vdd}
VREF vsrc 0 DC 1.0 AC 1
XB vsup vsrc vout vfar fx_bench code=32

* a firmer shunt than the sign-off's 1e15 Ohm, because the two operating points took 4.5 min
* each at ss_cold on sparse 1.3 with it (20 s with 1e12 Ohm)
.option rshunt=1e12

.control
op
let vout_op = v(vout)
if (vout_op < 1.46 | vout_op > 1.54)
  echo "Error: operating point: VOUT = $&vout_op V at code 32, outside 1.46..1.54 V"
end

noise v(vout) vref dec 20 100 10meg
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

* densities at 1 kHz and 100 kHz
setplot noise1
wrdata noise_density.txt onoise_spectrum
let vn_1k_nv = onoise_spectrum[20]*1e9
let vn_100k_nv = onoise_spectrum[60]*1e9
print frequency[20] frequency[60] vn_1k_nv vn_100k_nv
.endc
.end
