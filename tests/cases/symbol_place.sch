v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {symbol_place   The welstep symbol with a pin on every port} -400 -400 0 0 0.4 0.4 {}
C {welstep.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -140 -180 0 0 {name=l1 lab=iout}
C {iopin.sym} -140 -100 0 0 {name=l2 lab=iref}
C {ipin.sym} -140 100 0 0 {name=l3 lab=vthr}
C {iopin.sym} -140 180 0 0 {name=l4 lab=atb}
C {ipin.sym} 140 -220 0 1 {name=l5 lab=code7}
C {ipin.sym} 140 -200 0 1 {name=l6 lab=code6}
C {ipin.sym} 140 -180 0 1 {name=l7 lab=code5}
C {ipin.sym} 140 -160 0 1 {name=l8 lab=code4}
C {ipin.sym} 140 -140 0 1 {name=l9 lab=code3}
C {ipin.sym} 140 -120 0 1 {name=l10 lab=code2}
C {ipin.sym} 140 -100 0 1 {name=l11 lab=code1}
C {ipin.sym} 140 -80 0 1 {name=l12 lab=code0}
C {ipin.sym} 140 -60 0 1 {name=l27 lab=range}
C {ipin.sym} 140 -40 0 1 {name=l13 lab=load}
C {ipin.sym} 140 0 0 1 {name=l14 lab=trim3}
C {ipin.sym} 140 20 0 1 {name=l15 lab=trim2}
C {ipin.sym} 140 40 0 1 {name=l16 lab=trim1}
C {ipin.sym} 140 60 0 1 {name=l17 lab=trim0}
C {ipin.sym} 140 100 0 1 {name=l18 lab=test}
C {ipin.sym} 140 120 0 1 {name=l19 lab=start}
C {ipin.sym} 140 140 0 1 {name=l20 lab=clk}
C {ipin.sym} 140 160 0 1 {name=l21 lab=rst_n}
C {opin.sym} 140 200 0 1 {name=l22 lab=sdo}
C {opin.sym} 140 220 0 1 {name=l23 lab=done}
C {iopin.sym} -40 -260 0 0 {name=l24 lab=vdda}
C {iopin.sym} 40 -260 0 1 {name=l25 lab=vddl}
C {iopin.sym} 0 260 0 0 {name=l26 lab=vss}
