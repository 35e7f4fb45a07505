fb_trim alone: ratio, span, drift over temperature and the fb pole

XDUT avdd 0 vout fb t5 t4 t3 t2 t1 t0 fb_trim
vdd avdd 0 {vdd}

* 1.6 Ohm of rsil stands for the closed-loop output impedance
vout vsrc 0 dc 1.5 ac 1
XRO vsrc vout 0 rsil w=10u l=1u

* input pair's gate
XCL fb 0 cparasitic c=100f

* test current for the thevenin resistance
itest 0 fb dc 0 ac 0

* trim pins through 1 kOhm
vt5 p5 0 dc 0
vt4 p4 0 dc 0
vt3 p3 0 dc 0
vt2 p2 0 dc 0
vt1 p1 0 dc 0
vt0 p0 0 dc 0
XRT5 p5 t5 0 rppd w=1u l=3.58u
XRT4 p4 t4 0 rppd w=1u l=3.58u
XRT3 p3 t3 0 rppd w=1u l=3.58u
XRT2 p2 t2 0 rppd w=1u l=3.58u
XRT1 p1 t1 0 rppd w=1u l=3.58u
XRT0 p0 t0 0 rppd w=1u l=3.58u

* klu, because sparse 1.3 took minutes to factor the extracted fb_trim's coupling capacitors
.option klu

.control
* a vector lives in its own analysis's plot, so results are carried in strings, as ppm from 1.5
* because $& keeps six significant digits

* code 0 at the corner's temperature
op
let vhi = v(avdd)
set vhi = "$&vhi"
let gp = (v(vout)/v(fb) - 1.5)*1e6
set gc0 = "$&gp"

* code 63
alter vt5 dc = $vhi
alter vt4 dc = $vhi
alter vt3 dc = $vhi
alter vt2 dc = $vhi
alter vt1 dc = $vhi
alter vt0 dc = $vhi
op
let gp = (v(vout)/v(fb) - 1.5)*1e6
set gc63 = "$&gp"

* code 32
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let gain_c32 = v(vout)/v(fb)
let itail_ua = -i(vout)*1e6
set itail = "$&itail_ua"
if (gain_c32 lt 1.49) or (gain_c32 gt 1.51)
  echo "ERROR: operating point: gain_c32 outside 1.49..1.51"
  print gain_c32
  let void = ratio_op_assertion_failed
  quit 1
end
let gp = (gain_c32 - 1.5)*1e6
set gc32 = "$&gp"

* fb pole at code 32
ac dec 40 100k 10g
let hfb = db(v(fb)/v(vout))
let h3 = hfb[0] - 3
meas ac fbpole_hz when hfb=h3 fall=1
let fbpole_mhz = fbpole_hz/1e6
set fbpole = "$&fbpole_mhz"

* thevenin resistance at fb, code 32
alter vout acmag = 0
alter itest acmag = 1
ac lin 1 1k 1k
let rth_kohm = mag(v(fb))/1e3
set rth = "$&rth_kohm"

* drift from 27 C to -40 and 85 C at codes 0, 32 and 63
foreach tt 27 -40 85
  option temp = $tt
  alter vt5 dc = 0
  op
  let gp = (v(vout)/v(fb) - 1.5)*1e6
  set d0_{$tt} = "$&gp"
  alter vt5 dc = $vhi
  op
  let gp = (v(vout)/v(fb) - 1.5)*1e6
  set d32_{$tt} = "$&gp"
  alter vt4 dc = $vhi
  alter vt3 dc = $vhi
  alter vt2 dc = $vhi
  alter vt1 dc = $vhi
  alter vt0 dc = $vhi
  op
  let gp = (v(vout)/v(fb) - 1.5)*1e6
  set d63_{$tt} = "$&gp"
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
end

* figures
let gain_c0 = 1.5 + ($gc0)/1e6
let gain_c32 = 1.5 + ($gc32)/1e6
let gain_c63 = 1.5 + ($gc63)/1e6
let span_pct = (gain_c63/gain_c0 - 1)*100
let itail_ua = $itail
let rth_kohm = $rth
let fbpole_mhz = $fbpole
let g27 = vector(3)
let gm40 = vector(3)
let g85 = vector(3)
let g27[0] = 1.5 + ($d0_27)/1e6
let g27[1] = 1.5 + ($d32_27)/1e6
let g27[2] = 1.5 + ($d63_27)/1e6
let gm40[0] = 1.5 + ($d0_-40)/1e6
let gm40[1] = 1.5 + ($d32_-40)/1e6
let gm40[2] = 1.5 + ($d63_-40)/1e6
let g85[0] = 1.5 + ($d0_85)/1e6
let g85[1] = 1.5 + ($d32_85)/1e6
let g85[2] = 1.5 + ($d63_85)/1e6
let dm40 = 1500*(gm40/g27 - 1)
let d85 = 1500*(g85/g27 - 1)
* worse end of the two, signed
let dw = dm40*(abs(dm40) ge abs(d85)) + d85*(abs(dm40) lt abs(d85))
let drift_c0_mv = dw[0]
let drift_c32_mv = dw[1]
let drift_c63_mv = dw[2]
let ratio_drift_mv = vecmax(abs(dw))
print gain_c0
print gain_c32
print gain_c63
print span_pct
print itail_ua
print rth_kohm
print fbpole_mhz
let cfb_ff = 1e6/(2*pi*rth_kohm*fbpole_mhz)
print cfb_ff
print drift_c0_mv
print drift_c32_mv
print drift_c63_mv
print ratio_drift_mv
.endc
.end
