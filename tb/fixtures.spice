.subckt fx_pkg vsup avdd
* ideal r and l, the kit has no inductor model
RPKG vsup npkg 1
LPKG npkg avdd 2n
.ends fx_pkg

.subckt fx_aggr avdd avss agg=0 td=5u
* agg=0 also moves the first edge 1000 s out, because an idle clock still sets a time-step breakpoint
* at every edge
VCK ck avss PULSE(0 {agg*vdd} {td + (1 - agg)*1e3} 1n 1n 9n 20n)
VBU bu avss PULSE(0 {agg*vdd} {td + (1 - agg)*1e3} 1n 1n 2u 10u)
RCK ck g1 100
RBU bu g2 100
XMA avdd g1 nm avss sg13_hv_nmos w=14u l=0.45u ng=2
XMB nm g2 avss avss sg13_hv_nmos w=14u l=0.45u ng=2
.ends fx_aggr

.subckt fx_rs src vin avss
XRS src vin avss rppd w=2u l=7.42u
.ends fx_rs

.subckt fx_line near far avss
XR1 near n1 avss rsil w=4u l=10.2u
XC1 n1 avss cap_cmim w=25.8u l=25.8u
XR2 n1 n2 avss rsil w=4u l=10.2u
XC2 n2 avss cap_cmim w=25.8u l=25.8u
XR3 n2 n3 avss rsil w=4u l=10.2u
XC3 n3 avss cap_cmim w=25.8u l=25.8u
XR4 n3 n4 avss rsil w=4u l=10.2u
XC4 n4 avss cap_cmim w=25.8u l=25.8u
XR5 n4 n5 avss rsil w=4u l=10.2u
XC5 n5 avss cap_cmim w=25.8u l=25.8u
XR6 n5 n6 avss rsil w=4u l=10.2u
XC6 n6 avss cap_cmim w=25.8u l=25.8u
XR7 n6 n7 avss rsil w=4u l=10.2u
XC7 n7 avss cap_cmim w=25.8u l=25.8u
XR8 n7 n8 avss rsil w=4u l=10.2u
XC8 n8 avss cap_cmim w=25.8u l=25.8u
XR9 n8 n9 avss rsil w=4u l=10.2u
XC9 n9 avss cap_cmim w=25.8u l=25.8u
XR10 n9 far avss rsil w=4u l=10.2u
XC10 far avss cap_cmim w=25.8u l=25.8u
.ends fx_line

* bit i of the code
.func fx_bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}
.subckt fx_trim vsup t5 t4 t3 t2 t1 t0 avss code=32
ES5 s5 avss vsup avss {fx_bit(code, 5)}
ES4 s4 avss vsup avss {fx_bit(code, 4)}
ES3 s3 avss vsup avss {fx_bit(code, 3)}
ES2 s2 avss vsup avss {fx_bit(code, 2)}
ES1 s1 avss vsup avss {fx_bit(code, 1)}
ES0 s0 avss vsup avss {fx_bit(code, 0)}
R5 s5 t5 1k
R4 s4 t4 1k
R3 s3 t3 1k
R2 s2 t2 1k
R1 s1 t1 1k
R0 s0 t0 1k
.ends fx_trim

* pd pin: level pd, the other level from pdon for pdw, then high from pd2on for pd2w, 1 ns edges
* the default 1e3 s moves the edges out of the run, as for the aggressor; a high level follows the
* supply, as a cmos gate on avdd would drive it
.subckt fx_pd vsup pd avss pd=0 pdon=1e3 pdw=1 pd2on=1e3 pd2w=1
VPDC pdc avss PULSE({pd} {1 - pd} {pdon} 1n 1n {pdw} 1e4)
VPDC2 pdc2 avss PULSE(0 1 {pd2on} 1n 1n {pd2w} 1e4)
BPD spd avss V = v(vsup, avss)*(v(pdc, avss) + v(pdc2, avss))
RPD spd pd 1k
.ends fx_pd

.subckt fx_bench vsup vsrc vout vfar code=32 agg=0 td=5u pd=0 pdon=1e3 pdw=1 pd2on=1e3 pd2w=1
XPKG vsup pad fx_pkg
* aggressor on the package side of the pin
XAGG pad 0 fx_aggr agg={agg} td={td}
* the macro's own current
VIPIN pad avdd 0
XRS vsrc vin 0 fx_rs
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code={code}
XPD vsup pd 0 fx_pd pd={pd} pdon={pdon} pdw={pdw} pd2on={pd2on} pd2w={pd2w}
XDUT avdd 0 vin vout pd t5 t4 t3 t2 t1 t0 refbuf
XLINE vout vfar 0 fx_line
.ends fx_bench
