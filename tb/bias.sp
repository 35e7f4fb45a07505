* bias -- ztc_bias alone: the unit current of the vbp and vbn lines, its span over -40/27/85 C,
* the cell's supply current, its AVDD line sensitivity and its start-up from AVDD = 0.
* The cell (ztc_bias) is supplied by signoff. Each line is loaded by one contract device whose drain
* goes to a bench source through a 0 V ammeter: the PMOS w=4u l=2u at VSD = 1.0 V (source held
* 1.0 V below the avdd pin), the NMOS w=2u l=2u at VDS = 1.0 V; no ideal source enters the cell.
* Figures: ibias_ua is the vbp unit current (ibias_n_ua the vbn one); ibias_span_pct and
* ibias_line_pct are the worse of the two lines; t_start_us is the later of the two to enter and
* stay within 1 % of its operating-point value. The operating point is asserted: a unit current
* outside 7..13 uA, a failed or unsettled start-up, voids the run and prints no figure.
* A separate w=2u l=2u device (XZ, VDS = 2.0 V, not connected to the cell) is swept at -40 and
* 85 C to print this corner's V_ZTC beside the reference device's V_GS.

* Supply: {vdd} through 1 Ohm and 2 nH of package; DC {vdd} for the operating points, a 2 us ramp
* from 0 for the start-up transient.
Vsup vs 0 DC {vdd} PWL(0 0 2u {vdd})
Rpk vs vp 1
Lpk vp avdd 2n

XDUT avdd 0 vbp vbn ztc_bias

* Unit loads (the contract devices), read by 0 V ammeters.
XLP dp vbp avdd avdd sg13_hv_pmos w=4u l=2u
Vip dp dps 0
Vdp avdd dps 1.0
XLN dn vbn 0 0 sg13_hv_nmos w=2u l=2u
Vin dn dns 0
Vdn dns 0 1.0

* V_ZTC probe: the reference device's size, alone.
XZ zd zg 0 0 sg13_hv_nmos w=2u l=2u
Vzd zd 0 2.0
Vzg zg 0 1.0

.save v(vs) v(avdd) v(vbp) v(vbn) i(vsup) i(vip) i(vin) i(vzd) v(xdut.nx) v(xdut.na) v(xdut.ns)

.control
set errs = 0
* --- 1. operating point at the corner's temperature and {vdd} ---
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

* --- 2. start-up: AVDD 0 -> {vdd} in 2 us, from zero ---
tran 5n 40u
let ep = abs(i(vip)*1e6/$ip0 - 1)
let en = abs(-i(vin)*1e6/$in0 - 1)
let e = (ep + en + abs(ep - en))/2
* A failed measure keeps its old value: -1 marks "never settled".
let tstart_s = -1
meas tran tstart_s when e=0.01 fall=last
let efin = e[length(e)-1]
set ts0 = "$&tstart_s"
set efin0 = "$&efin"

* --- 3. AVDD line: 3.0 and 3.6 V at the corner's temperature ---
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

* --- 4. temperature: operating points at -40, 27 and 85 C; V_ZTC of the probe device ---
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
* One DC sweep nested in temperature: points 0..400 at -40 C, 401..801 at 85 C.
dc vzg 0.7 1.5 0.002 temp -40 85 125
let dz = i(vzd)[0,400] - i(vzd)[401,801]
let vztc_meas_v = -1
meas dc vztc_meas_v when dz=0 cross=last
set vztc0 = "$&vztc_meas_v"

* --- 5. assert, then print ---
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
