ztc_bias alone: unit currents over temperature and supply, start-up
.include ip/ztc_bias.spice

* package, dc for the operating points, a 2 us ramp for the start-up
Vsup vs 0 DC {vdd} PWL(0 0 2u {vdd})
Rpk vs vp 1
Lpk vp avdd 2n

XDUT avdd 0 0 vbp vbn ztc_bias

* one contract device on each line, 1.0 V across it
XLP dp vbp avdd avdd sg13_hv_pmos w=4u l=2u
Vip dp dps 0
Vdp avdd dps 1.0
XLN dn vbn 0 0 sg13_hv_nmos w=2u l=2u
Vin dn dns 0
Vdn dns 0 1.0

* v_ztc probe, the reference device's size, not connected to the cell
XZ zd zg 0 0 sg13_hv_nmos w=2u l=2u
Vzd zd 0 2.0
Vzg zg 0 1.0

.save v(vs) v(avdd) v(vbp) v(vbn) i(vsup) i(vip) i(vin) i(vzd) v(xdut.nx) v(xdut.na) v(xdut.ns)

.control
set errs = 0
* operating point
op
let ip = i(vip)*1e6
let in = -i(vin)*1e6
let iavdd = -i(vsup)*1e6
set ip0 = "$&ip"
set in0 = "$&in"
set iavdd0 = "$&iavdd"
let vddv = v(vs)
set vddv = "$&vddv"
let tmp = v(vbp)
set vbp0 = "$&tmp"
let tmp = v(vbn)
set vbn0 = "$&tmp"
let tmp = v(xdut.nx)
set vgs0 = "$&tmp"
let tmp = v(xdut.na)
set vds0 = "$&tmp"
let tmp = v(xdut.ns)
set vns0 = "$&tmp"

* start-up
tran 5n 40u
let ep = abs(i(vip)*1e6/$ip0 - 1)
let en = abs(-i(vin)*1e6/$in0 - 1)
let e = (ep + en + abs(ep - en))/2
* a failed measure keeps its old value, so -1 marks a start-up that never settled
let tstart_s = -1
meas tran tstart_s when e=0.01 fall=last
let efin = e[length(e)-1]
set ts0 = "$&tstart_s"
set efin0 = "$&efin"

* supply at 3.0 and 3.6 V
alter vsup dc=3.0
op
let tmp = i(vip)*1e6
set ip30 = "$&tmp"
let tmp = -i(vin)*1e6
set in30 = "$&tmp"
alter vsup dc=3.6
op
let tmp = i(vip)*1e6
set ip36 = "$&tmp"
let tmp = -i(vin)*1e6
set in36 = "$&tmp"
alter vsup dc=$vddv

* temperature
option temp=-40
op
let tmp = i(vip)*1e6
set ipc = "$&tmp"
let tmp = -i(vin)*1e6
set inc = "$&tmp"
option temp=27
op
let tmp = i(vip)*1e6
set ipr = "$&tmp"
let tmp = -i(vin)*1e6
set inr = "$&tmp"
option temp=85
op
let tmp = i(vip)*1e6
set iph = "$&tmp"
let tmp = -i(vin)*1e6
set inh = "$&tmp"

* v_ztc, points 0..400 at -40 C and 401..801 at 85 C
dc vzg 0.7 1.5 0.002 temp -40 85 125
let dz = i(vzd)[0,400] - i(vzd)[401,801]
let vztc_meas_v = -1
meas dc vztc_meas_v when dz=0 cross=last
set vztc0 = "$&vztc_meas_v"

* assertions
let ibias_ua = $ip0
let ibias_n_ua = $in0
if ibias_ua < 7 or ibias_ua > 13 or ibias_n_ua < 7 or ibias_n_ua > 13
  echo "ERROR: bias operating point outside 7..13 uA: vbp unit $ip0 uA, vbn unit $in0 uA"
  set errs = 1
end
let ts = $ts0
let efin = $efin0
if ts < 0 or efin > 0.01
  echo "ERROR: start-up failed: the unit currents never settled within 1 % (final error $efin0)"
  set errs = 1
end
let vztc_v = $vztc0
if vztc_v < 0
  echo "ERROR: V_ZTC probe found no crossing"
  set errs = 1
end
if $errs > 0
  print bias_run_void_undefined_vector
  quit 1
end

* figures
compose tp values $ipc $ipr $iph
compose tn values $inc $inr $inh
let spp = (vecmax(tp) - vecmin(tp))/mean(tp)*100
let spn = (vecmax(tn) - vecmin(tn))/mean(tn)*100
let ibias_span_pct = (spp + spn + abs(spp - spn))/2
let ibias_span_p_pct = spp
let ibias_span_n_pct = spn
let lp = abs($ip36/$ip30 - 1)*100
let ln = abs($in36/$in30 - 1)*100
let ibias_line_pct = (lp + ln + abs(lp - ln))/2
let iavdd_bias_ua = $iavdd0
let t_start_us = ts*1e6
let vbp_v = $vbp0
let vbn_v = $vbn0
let vgs_ref_v = $vgs0
let vds_ref_v = $vds0
let vgs_minus_vztc_mv = (vgs_ref_v - vztc_v)*1000
let startup_node_v = $vns0
let ibias_m40_ua = $ipc
let ibias_27_ua = $ipr
let ibias_85_ua = $iph
print ibias_ua ibias_n_ua
print ibias_span_pct ibias_span_p_pct ibias_span_n_pct ibias_m40_ua ibias_27_ua ibias_85_ua
print iavdd_bias_ua ibias_line_pct t_start_us
print vbp_v vbn_v vgs_ref_v vztc_v vgs_minus_vztc_mv vds_ref_v startup_node_v
.endc
.end
