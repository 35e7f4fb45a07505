* psrr -- rejection of AVDD at 10 kHz and 1 MHz: the whole macro closed at gain 1.5, code 32, through
* the package (1 Ohm, 2 nH) with the 1 kOhm source and the 10 pF line (fixtures fx_bench).
* AC 1 V on the supply source vsup; PSRR = -20*log10(|v(vout)/v(vsup)|) at the macro's VOUT pin.
* Also prints iavdd_ma (DC, at the AVDD pin, i.e. through the package) and vout_op. VOUT must sit
* within 1.46..1.54 V at code 32, else the deck references an undefined vector and prints no figure
* (DR-10).
.include ip/refbuf_core.spice
.include ip/refbuf.spice
.include tb/fixtures.spice
VSUP vsup 0 DC {vdd} AC 1
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code=32
.control
op
let vout_op = v(vout)
* current into the macro's AVDD pin = the package's current (the aggressor is off and draws none)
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
meas ac psrr_1m_db find psrr at=1meg
let iavdd_ma = op1.iavdd_ma
let vout_op = op1.vout_op
print iavdd_ma vout_op
end
.endc
.end
