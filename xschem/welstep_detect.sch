v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welstep_detect.sch   VDDL-present detector on VDDA} -400 -520 0 0 0.3 0.3 {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=safe}
C {opin.sym} -400 -420 0 0 {name=p5 lab=present}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
T {Weak pull-up, no bias from IREF} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MU1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 -420 0 1 {name=l2 lab=up1}
C {lab_pin.sym} 20 -480 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vdda}
T {Three long devices in series, 0.16 to 0.36 uA over the corners and crossings} 100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MU2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l6 lab=up2}
C {lab_pin.sym} 20 -380 0 1 {name=l7 lab=up1}
C {lab_pin.sym} 20 -350 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MU3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l10 lab=probe}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=up2}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MH l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l13 lab=present}
C {lab_pin.sym} 620 -220 0 1 {name=l14 lab=probe}
C {lab_pin.sym} 620 -280 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 620 -250 0 1 {name=l16 lab=vdda}
T {On while VDDL is absent, which gives 90 to 130 mV of hysteresis} 700 -260 0 0 0.2 0.2 {}
T {VDDL sense} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=vddl}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=probe}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {Releases at 0.60 to 0.80 V of VDDL and asserts again at 0.48 to 0.70 V, about half of 1.08 V} 100 -10 0 0 0.2 0.2 {}
T {Output} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MI1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=probe}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=present}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdda}
T {Long, so a slow VDDL ramp draws little through it} 100 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MI2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=probe}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=present}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=present}
C {lab_pin.sym} 620 330 0 1 {name=l30 lab=safe}
C {lab_pin.sym} 620 270 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vdda}
T {Drives the eighteen shifter overrides} 700 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l33 lab=present}
C {lab_pin.sym} 620 370 0 1 {name=l34 lab=safe}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CU model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1200 30 0 1 {name=l38 lab=probe}
T {About 100 fF. Lifts probe with a VDDA ramp that the weak pull-up cannot follow below 1.5 V} 1300 -10 0 0 0.2 0.2 {}
