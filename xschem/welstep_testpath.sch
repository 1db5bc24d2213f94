v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welstep_testpath   Sense T-switches and sense resistor} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=l1 lab=iout}
C {iopin.sym} -400 -280 0 0 {name=l2 lab=sense}
C {iopin.sym} -400 -260 0 0 {name=l3 lab=atb}
C {ipin.sym} -400 -240 0 0 {name=l4 lab=en}
C {ipin.sym} -400 -220 0 0 {name=l5 lab=enb}
C {ipin.sym} -400 -200 0 0 {name=l6 lab=atb_en}
C {ipin.sym} -400 -120 0 0 {name=p_safe lab=safe}
C {iopin.sym} -400 -180 0 0 {name=l7 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=l8 lab=vddl}
C {iopin.sym} -400 -140 0 0 {name=l9 lab=vss}
T {Output to sense, closed while en is high} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MA1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=iout}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=ma}
C {lab_pin.sym} 20 -200 0 1 {name=l13 lab=vss}
T {Carries the low end of the sense range} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MA2 l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=iout}
C {lab_pin.sym} 20 -130 0 1 {name=l16 lab=ma}
C {lab_pin.sym} 20 -100 0 1 {name=l17 lab=iout}
T {Well on iout, 106 mV with MA4 at 255 uA, slow corner} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MA3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=ma}
C {lab_pin.sym} 620 -170 0 1 {name=l20 lab=sense}
C {lab_pin.sym} 620 -200 0 1 {name=l21 lab=vss}
T {Matches MA1} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MA4 l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=ma}
C {lab_pin.sym} 620 -130 0 1 {name=l24 lab=sense}
C {lab_pin.sym} 620 -100 0 1 {name=l25 lab=iout}
T {Matches MA2} 700 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MA5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1220 -230 0 1 {name=l27 lab=ma}
C {lab_pin.sym} 1220 -170 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l29 lab=vss}
T {Shunt of the middle node, carries only leakage} 1300 -210 0 0 0.2 0.2 {}
T {Sense resistor} 1800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=R1 w=2u l=61.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l30 lab=sense}
C {lab_pin.sym} 1800 -170 0 1 {name=l31 lab=vss}
T {8.0 kOhm at res_typ, 30.9 squares} 1900 -210 0 0 0.2 0.2 {}
T {Sense to test bus, closed while atb_en is high} 0 100 0 0 0.3 0.3 {}
C {welstep_shift.sym} 200 250 0 0 {name=XS1}
C {lab_pin.sym} 100 270 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 100 230 0 0 {name=l59 lab=safe}
C {lab_pin.sym} 100 250 0 0 {name=l32 lab=atb_en}
C {lab_pin.sym} 300 230 0 1 {name=l33 lab=ah}
C {lab_pin.sym} 300 270 0 1 {name=l34 lab=ahb}
C {lab_pin.sym} 180 190 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 220 190 0 1 {name=l36 lab=vddl}
C {lab_pin.sym} 200 310 0 0 {name=l37 lab=vss}
T {atb_en comes at VDDL} 330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l38 lab=ah}
C {lab_pin.sym} 620 420 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 620 480 0 1 {name=l40 lab=mb}
C {lab_pin.sym} 620 450 0 1 {name=l41 lab=vss}
T {No DC current, sized for the bus settling} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 550 0 0 {name=MB2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 550 0 0 {name=l42 lab=ahb}
C {lab_pin.sym} 620 580 0 1 {name=l43 lab=sense}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=mb}
C {lab_pin.sym} 620 550 0 1 {name=l45 lab=vdda}
T {Well on vdda, atb is a pin} 700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=MB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=l46 lab=ah}
C {lab_pin.sym} 1220 420 0 1 {name=l47 lab=mb}
C {lab_pin.sym} 1220 480 0 1 {name=l48 lab=atb}
C {lab_pin.sym} 1220 450 0 1 {name=l49 lab=vss}
T {Matches MB1} 1300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 550 0 0 {name=MB4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 0 {name=l50 lab=ahb}
C {lab_pin.sym} 1220 580 0 1 {name=l51 lab=mb}
C {lab_pin.sym} 1220 520 0 1 {name=l52 lab=atb}
C {lab_pin.sym} 1220 550 0 1 {name=l53 lab=vdda}
T {Matches MB2} 1300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 450 0 0 {name=MB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l54 lab=ahb}
C {lab_pin.sym} 1820 420 0 1 {name=l55 lab=mb}
C {lab_pin.sym} 1820 480 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1820 450 0 1 {name=l57 lab=vss}
T {Matches MA5} 1900 440 0 0 0.2 0.2 {}
