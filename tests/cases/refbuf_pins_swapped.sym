v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(* refbuf and its two leaves
.include [abs_sym_path refbuf_core.spice]
.include [abs_sym_path fb_trim.spice]
.include [abs_sym_path refbuf.spice]
)"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -80 100 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=avdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=avss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vin dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=vout dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim5 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim4 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=trim0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trim1 dir=in}
T {@symname} 20 -26 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -137 0 0 0.2 0.2 {}
T {avdd} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {avss} 0 103 0 0 0.2 0.2 {hcenter=true}
T {vin} -75 -84 0 0 0.2 0.2 {}
T {vout} 75 -84 0 1 0.2 0.2 {}
T {pd} -75 -44 0 0 0.2 0.2 {}
T {trim5} -75 -4 0 0 0.2 0.2 {}
T {trim4} -75 16 0 0 0.2 0.2 {}
T {trim3} -75 36 0 0 0.2 0.2 {}
T {trim2} -75 56 0 0 0.2 0.2 {}
T {trim1} -75 76 0 0 0.2 0.2 {}
T {trim0} -75 96 0 0 0.2 0.2 {}
