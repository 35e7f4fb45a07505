v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {refbuf.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -140 3 0 {name=p1 lab=avdd}
C {iopin.sym} 0 140 1 0 {name=p2 lab=avss}
C {ipin.sym} -100 -80 0 0 {name=p3 lab=vin}
C {opin.sym} 100 -80 0 0 {name=p4 lab=vout}
C {ipin.sym} -100 -40 0 0 {name=p5 lab=pd}
C {ipin.sym} -100 0 0 0 {name=p6 lab=trim5}
C {ipin.sym} -100 20 0 0 {name=p7 lab=trim4}
C {ipin.sym} -100 40 0 0 {name=p8 lab=trim3}
C {ipin.sym} -100 60 0 0 {name=p9 lab=trim2}
C {ipin.sym} -100 80 0 0 {name=p10 lab=trim1}
C {ipin.sym} -100 100 0 0 {name=p11 lab=trim0}
