v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welstep_mode   Latched level shifter for a mode pin} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=l1 lab=d}
C {ipin.sym} -400 -280 0 0 {name=l2 lab=le}
C {opin.sym} -400 -260 0 0 {name=l3 lab=out}
C {opin.sym} -400 -240 0 0 {name=l4 lab=outb}
C {ipin.sym} -400 -220 0 0 {name=p_safe lab=safe}
C {iopin.sym} -400 -200 0 0 {name=l5 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=l6 lab=vddl}
C {iopin.sym} -400 -160 0 0 {name=l7 lab=vss}
T {Latch, transparent while le is high} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=ML1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=le}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=leb}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 20 -200 0 1 {name=l11 lab=vddl}
T {Logic size} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=ML2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=le}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=leb}
C {lab_pin.sym} 20 -70 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l15 lab=vss}
T {Logic size} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=ML3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l16 lab=le}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=d}
C {lab_pin.sym} 620 -170 0 1 {name=l18 lab=dl}
C {lab_pin.sym} 620 -200 0 1 {name=l19 lab=vss}
T {Input gate, logic size} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=ML4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l20 lab=leb}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=d}
C {lab_pin.sym} 620 -130 0 1 {name=l22 lab=dl}
C {lab_pin.sym} 620 -100 0 1 {name=l23 lab=vddl}
T {Input gate, logic size} 700 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=ML5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l24 lab=dl}
C {lab_pin.sym} 1220 -170 0 1 {name=l25 lab=dlb}
C {lab_pin.sym} 1220 -230 0 1 {name=l26 lab=vddl}
C {lab_pin.sym} 1220 -200 0 1 {name=l27 lab=vddl}
T {Logic size, drives the shifter} 1300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=ML6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l28 lab=dl}
C {lab_pin.sym} 1220 -130 0 1 {name=l29 lab=dlb}
C {lab_pin.sym} 1220 -70 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l31 lab=vss}
T {Logic size} 1300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=ML7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l32 lab=dlb}
C {lab_pin.sym} 1820 -170 0 1 {name=l33 lab=dlf}
C {lab_pin.sym} 1820 -230 0 1 {name=l34 lab=vddl}
C {lab_pin.sym} 1820 -200 0 1 {name=l35 lab=vddl}
T {Minimum keeper} 1900 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=ML8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l36 lab=dlb}
C {lab_pin.sym} 1820 -130 0 1 {name=l37 lab=dlf}
C {lab_pin.sym} 1820 -70 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l39 lab=vss}
T {Minimum keeper} 1900 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=ML9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l40 lab=leb}
C {lab_pin.sym} 2420 -230 0 1 {name=l41 lab=dlf}
C {lab_pin.sym} 2420 -170 0 1 {name=l42 lab=dl}
C {lab_pin.sym} 2420 -200 0 1 {name=l43 lab=vss}
T {Keeper gate, closed while le is low} 2500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=ML10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l44 lab=le}
C {lab_pin.sym} 2420 -70 0 1 {name=l45 lab=dlf}
C {lab_pin.sym} 2420 -130 0 1 {name=l46 lab=dl}
C {lab_pin.sym} 2420 -100 0 1 {name=l47 lab=vddl}
T {Keeper gate} 2500 -110 0 0 0.2 0.2 {}
T {Shift to VDDA, out follows the latched d} 0 100 0 0 0.3 0.3 {}
C {welstep_shift.sym} 200 250 0 0 {name=XS1}
C {lab_pin.sym} 100 270 0 0 {name=l94 lab=safe}
C {lab_pin.sym} 100 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 100 250 0 0 {name=l48 lab=dlb}
C {lab_pin.sym} 300 230 0 1 {name=l49 lab=outb}
C {lab_pin.sym} 300 270 0 1 {name=l50 lab=out}
C {lab_pin.sym} 180 190 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 220 190 0 1 {name=l52 lab=vddl}
C {lab_pin.sym} 200 310 0 0 {name=l53 lab=vss}
T {Inverted input, so the shifter outb is d. Safe sets the shifter, so out is low} 330 290 0 0 0.2 0.2 {}
