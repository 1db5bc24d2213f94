v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welstep_shift   Level shifter from VDDL to VDDA} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=l1 lab=in}
C {opin.sym} -400 -280 0 0 {name=l2 lab=out}
C {opin.sym} -400 -260 0 0 {name=l3 lab=outb}
C {ipin.sym} -400 -240 0 0 {name=l47 lab=set}
C {ipin.sym} -400 -220 0 0 {name=l48 lab=clear}
C {iopin.sym} -400 -200 0 0 {name=l4 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=l5 lab=vddl}
C {iopin.sym} -400 -160 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=inb}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=vddl}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=vddl}
T {Logic size, drives one input gate} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=inb}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l14 lab=vss}
T {Logic size} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l15 lab=x}
C {lab_pin.sym} 620 -170 0 1 {name=l16 lab=xb}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 620 -200 0 1 {name=l18 lab=vdda}
T {Long weak load, the inputs win at 1.08 V} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l19 lab=in}
C {lab_pin.sym} 620 -130 0 1 {name=l20 lab=xb}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l22 lab=vss}
T {Fight ratio 3.6 at ss, -40 C, 3.6 V, 1.08 V} 700 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1220 -170 0 1 {name=l24 lab=x}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1220 -200 0 1 {name=l26 lab=vdda}
T {Matches MP1} 1300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l27 lab=inb}
C {lab_pin.sym} 1220 -130 0 1 {name=l28 lab=x}
C {lab_pin.sym} 1220 -70 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l30 lab=vss}
T {Matches MN1} 1300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 620 130 0 1 {name=l32 lab=out}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 620 100 0 1 {name=l34 lab=vdda}
T {Small buffer keeps the core node light} 700 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 620 170 0 1 {name=l36 lab=out}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l38 lab=vss}
T {Half the PMOS width for a mid threshold} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MB3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1220 130 0 1 {name=l40 lab=outb}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1220 100 0 1 {name=l42 lab=vdda}
T {Matches MB1} 1300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=x}
C {lab_pin.sym} 1220 170 0 1 {name=l44 lab=outb}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l46 lab=vss}
T {Matches MB2} 1300 190 0 0 0.2 0.2 {}
T {Safe state while VDDL is absent} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MF1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l49 lab=set}
C {lab_pin.sym} 620 470 0 1 {name=l50 lab=xb}
C {lab_pin.sym} 620 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=vss}
T {Pulls xb low, so out is high. Overrides MP1 more than tenfold} 700 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MF2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l53 lab=clear}
C {lab_pin.sym} 1220 470 0 1 {name=l54 lab=x}
C {lab_pin.sym} 1220 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l56 lab=vss}
T {Pulls x low, so out is low. Matches MF1} 1300 490 0 0 0.2 0.2 {}
