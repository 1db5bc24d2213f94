v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
welstep_comp.sch   Two-stage comparator, output on VDDL
====================================================} -400 -420 0 0 0.3 0.3 {}
T {-- bias --------------------} -100 -100 0 0 0.3 0.3 {}
T {-- input stage -------------} 500 -100 0 0 0.3 0.3 {}
T {-- second stage ------------} 1100 -100 0 0 0.3 0.3 {}
T {-- output stage on VDDL ----} 1400 120 0 0 0.3 0.3 {}
T {-- enable ------------------} -100 -290 0 0 0.3 0.3 {}
T {Diode at the pin, 5 uA} 60 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 400 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l4 lab=vss}
T {Quarter of MN0, 1.25 uA} 360 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 400 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 370 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 320 430 0 0 {name=l8 lab=vss}
T {Three 4u fingers at 1.25 uA} 360 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MP0 l=1u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 320 100 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 320 70 0 0 {name=l12 lab=vdda}
T {Fifteen 4u fingers, Vdsat 0.14 V at 85 C} 760 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MP1 l=1u w=60u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 720 100 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 720 130 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 720 70 0 0 {name=l16 lab=vdda}
T {Pair of 96 um2 for 0.46 mV Vt sigma} 660 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MP2 l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 620 300 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 620 270 0 0 {name=l20 lab=tail}
T {Own well on tail, no body effect} 960 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MP3 l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 920 300 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 920 330 0 0 {name=l23 lab=nd}
C {lab_pin.sym} 920 270 0 0 {name=l24 lab=tail}
T {Long load keeps gm and offset low} 960 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MN2 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l25 lab=nd}
C {lab_pin.sym} 920 500 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 920 470 0 0 {name=l27 lab=nd}
C {lab_pin.sym} 920 530 0 0 {name=l28 lab=vss}
T {Matched to MN2, 72 um2} 660 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MN3 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 620 500 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 620 530 0 0 {name=l32 lab=vss}
T {Small gate keeps n1 fast} 1260 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MN4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1220 500 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1220 530 0 0 {name=l36 lab=vss}
T {Seven 4u fingers, 2.9 uA from MP8} 1260 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MP4 l=1u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l37 lab=vbload}
C {lab_pin.sym} 1220 100 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 1220 70 0 0 {name=l40 lab=vdda}
T {Thick oxide takes the VDDA swing} 1560 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 1520 300 0 0 {name=l42 lab=vddl}
C {lab_pin.sym} 1520 330 0 0 {name=l43 lab=n3}
C {lab_pin.sym} 1520 270 0 0 {name=l44 lab=vddl}
T {Level-down input, hv gate} 1560 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1520 500 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 470 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 1520 530 0 0 {name=l48 lab=vss}
T {Long channel, 0.3 nA leakage at ff, 85 C} 1860 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MP6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 1820 300 0 0 {name=l50 lab=vddl}
C {lab_pin.sym} 1820 330 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1820 270 0 0 {name=l52 lab=vddl}
T {Drives the seven logic inputs} 1860 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MN6 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l53 lab=n3}
C {lab_pin.sym} 1820 500 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1820 470 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1820 530 0 0 {name=l56 lab=vss}
T {Pulls vbp to VDDA while disabled} 360 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l57 lab=en}
C {lab_pin.sym} 320 -150 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 320 -120 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 320 -180 0 0 {name=l60 lab=vdda}
T {Pulls ibias to VSS while disabled} 60 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 20 700 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 20 730 0 0 {name=l64 lab=vss}
T {Holds n1 low while disabled} 660 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 620 750 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 620 780 0 0 {name=l68 lab=vss}
T {Holds n2 low, so out is low} 1260 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 1220 750 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 1220 780 0 0 {name=l72 lab=vss}
T {-- second-stage bias --------} 2000 -100 0 0 0.3 0.3 {}
T {Own bias, so n2 cannot kick the tail} 2160 -60 0 0 0.2 0.2 {}
T {Quarter of MN0, 1.25 uA} 2160 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MN10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 2120 400 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2120 370 0 0 {name=l75 lab=vbload}
C {lab_pin.sym} 2120 430 0 0 {name=l76 lab=vss}
T {Matches MP0, three 4u fingers} 2160 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=MP8 l=1u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l77 lab=vbload}
C {lab_pin.sym} 2120 100 0 0 {name=l78 lab=vdda}
C {lab_pin.sym} 2120 130 0 0 {name=l79 lab=vbload}
C {lab_pin.sym} 2120 70 0 0 {name=l80 lab=vdda}
T {Pulls vbload to VDDA while disabled} 2160 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -150 0 0 {name=MP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l81 lab=en}
C {lab_pin.sym} 2120 -150 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 2120 -120 0 0 {name=l83 lab=vbload}
C {lab_pin.sym} 2120 -180 0 0 {name=l84 lab=vdda}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=enb}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vddl}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
