v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welstep_unit.sch   Cascoded PMOS unit current source} -240 -220 0 0 0.3 0.3 {}
T {Source, 21 um2 of gate for 1.5% sigma(I)/I at 125 nA, ss, -40 C. Wide for the 2.4 V headroom, and longer, because width alone raises gm/I as fast as it adds area} 60 -100 0 0 0.2 0.2 {}
T {Cascode, wide for a low saturation voltage at 2.4 V, long enough for 57 MOhm per segment} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M1 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=p1 lab=vbp}
C {lab_pin.sym} 20 -110 0 0 {name=p2 lab=vdda}
C {lab_pin.sym} 20 -80 0 0 {name=p3 lab=vdda}
C {lab_pin.sym} 20 -50 0 0 {name=p4 lab=source}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 20 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=p5 lab=vbc}
C {lab_pin.sym} 20 -10 0 0 {name=p6 lab=source}
C {lab_pin.sym} 20 20 0 0 {name=p7 lab=vdda}
C {lab_pin.sym} 20 50 0 0 {name=p8 lab=d}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=d}
C {ipin.sym} -200 -140 0 0 {name=p10 lab=vbp}
C {ipin.sym} -200 -120 0 0 {name=p11 lab=vbc}
C {iopin.sym} -200 -100 0 0 {name=p12 lab=vdda}
