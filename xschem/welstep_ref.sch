v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welstep_ref.sch   Reference mirror, cascode bias and trim} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vbc}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=test}
C {opin.sym} -400 -220 0 0 {name=p10 lab=testh}
C {opin.sym} -400 -200 0 0 {name=p11 lab=testhb}
C {ipin.sym} -400 -130 0 0 {name=p_rangeh lab=rangeh}
C {ipin.sym} -400 -125 0 0 {name=p_rangehb lab=rangehb}
C {ipin.sym} -400 -120 0 0 {name=p_safe lab=safe}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vddl}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {Reference diode, nine unit stacks and the fixed fraction below make ten at trim code 0} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MS0 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 20 -470 0 0 {name=l16 lab=s_ref0}
C {lab_pin.sym} 20 -530 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 20 -500 0 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MC0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=vbc}
C {lab_pin.sym} 20 -370 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 20 -430 0 0 {name=l21 lab=s_ref0}
C {lab_pin.sym} 20 -400 0 0 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MS1 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 220 -470 0 0 {name=l24 lab=s_ref1}
C {lab_pin.sym} 220 -530 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 220 -500 0 0 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l27 lab=vbc}
C {lab_pin.sym} 220 -370 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 220 -430 0 0 {name=l29 lab=s_ref1}
C {lab_pin.sym} 220 -400 0 0 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MS2 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 420 -470 0 0 {name=l32 lab=s_ref2}
C {lab_pin.sym} 420 -530 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 420 -500 0 0 {name=l34 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l35 lab=vbc}
C {lab_pin.sym} 420 -370 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 420 -430 0 0 {name=l37 lab=s_ref2}
C {lab_pin.sym} 420 -400 0 0 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MS3 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 620 -470 0 0 {name=l40 lab=s_ref3}
C {lab_pin.sym} 620 -530 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 620 -500 0 0 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l43 lab=vbc}
C {lab_pin.sym} 620 -370 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 620 -430 0 0 {name=l45 lab=s_ref3}
C {lab_pin.sym} 620 -400 0 0 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MS4 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 820 -470 0 0 {name=l48 lab=s_ref4}
C {lab_pin.sym} 820 -530 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 820 -500 0 0 {name=l50 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l51 lab=vbc}
C {lab_pin.sym} 820 -370 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 820 -430 0 0 {name=l53 lab=s_ref4}
C {lab_pin.sym} 820 -400 0 0 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=MS5 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 1020 -470 0 0 {name=l56 lab=s_ref5}
C {lab_pin.sym} 1020 -530 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1020 -500 0 0 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MC5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l59 lab=vbc}
C {lab_pin.sym} 1020 -370 0 0 {name=l60 lab=iref}
C {lab_pin.sym} 1020 -430 0 0 {name=l61 lab=s_ref5}
C {lab_pin.sym} 1020 -400 0 0 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MS6 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l63 lab=iref}
C {lab_pin.sym} 1220 -470 0 0 {name=l64 lab=s_ref6}
C {lab_pin.sym} 1220 -530 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1220 -500 0 0 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MC6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l67 lab=vbc}
C {lab_pin.sym} 1220 -370 0 0 {name=l68 lab=iref}
C {lab_pin.sym} 1220 -430 0 0 {name=l69 lab=s_ref6}
C {lab_pin.sym} 1220 -400 0 0 {name=l70 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=MS7 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l71 lab=iref}
C {lab_pin.sym} 1420 -470 0 0 {name=l72 lab=s_ref7}
C {lab_pin.sym} 1420 -530 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1420 -500 0 0 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MC7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l75 lab=vbc}
C {lab_pin.sym} 1420 -370 0 0 {name=l76 lab=iref}
C {lab_pin.sym} 1420 -430 0 0 {name=l77 lab=s_ref7}
C {lab_pin.sym} 1420 -400 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MS8 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l79 lab=iref}
C {lab_pin.sym} 1620 -470 0 0 {name=l80 lab=s_ref8}
C {lab_pin.sym} 1620 -530 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1620 -500 0 0 {name=l82 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MC8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l83 lab=vbc}
C {lab_pin.sym} 1620 -370 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 1620 -430 0 0 {name=l85 lab=s_ref8}
C {lab_pin.sym} 1620 -400 0 0 {name=l86 lab=vdda}
T {Trim of the diode size, 0.05 unit a step, two's complement on TRIM} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MSF l=7u w=1.56u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l87 lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l88 lab=s_f}
C {lab_pin.sym} 20 -230 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 20 -200 0 0 {name=l90 lab=vdda}
T {Fixed fraction, sized so that trim code 0 gives 255 uA at tt} 40 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MCF l=2u w=1.04u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l91 lab=vbc}
C {lab_pin.sym} 20 -70 0 0 {name=l92 lab=iref}
C {lab_pin.sym} 20 -130 0 0 {name=l93 lab=s_f}
C {lab_pin.sym} 20 -100 0 0 {name=l94 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MST3 l=7u w=1.47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 320 -170 0 0 {name=l96 lab=s_t3}
C {lab_pin.sym} 320 -230 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 320 -200 0 0 {name=l98 lab=vdda}
T {0.4 unit, in while TRIM3 is high} 340 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MCT3 l=2u w=0.98u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l99 lab=vbc}
C {lab_pin.sym} 320 -70 0 0 {name=l100 lab=d_t3}
C {lab_pin.sym} 320 -130 0 0 {name=l101 lab=s_t3}
C {lab_pin.sym} 320 -100 0 0 {name=l102 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MWT3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l103 lab=t3b}
C {lab_pin.sym} 320 30 0 0 {name=l104 lab=iref}
C {lab_pin.sym} 320 -30 0 0 {name=l105 lab=d_t3}
C {lab_pin.sym} 320 0 0 0 {name=l106 lab=vdda}
T {Switch, 0.4 uA at most} 340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MST2 l=7u w=0.69u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l107 lab=iref}
C {lab_pin.sym} 620 -170 0 0 {name=l108 lab=s_t2}
C {lab_pin.sym} 620 -230 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 620 -200 0 0 {name=l110 lab=vdda}
T {0.2 unit, in while TRIM2 is low} 640 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MCT2 l=2u w=0.46u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l111 lab=vbc}
C {lab_pin.sym} 620 -70 0 0 {name=l112 lab=d_t2}
C {lab_pin.sym} 620 -130 0 0 {name=l113 lab=s_t2}
C {lab_pin.sym} 620 -100 0 0 {name=l114 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MWT2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l115 lab=t2}
C {lab_pin.sym} 620 30 0 0 {name=l116 lab=iref}
C {lab_pin.sym} 620 -30 0 0 {name=l117 lab=d_t2}
C {lab_pin.sym} 620 0 0 0 {name=l118 lab=vdda}
T {Switch, 0.4 uA at most} 640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MST1 l=7u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l119 lab=iref}
C {lab_pin.sym} 920 -170 0 0 {name=l120 lab=s_t1}
C {lab_pin.sym} 920 -230 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 920 -200 0 0 {name=l122 lab=vdda}
T {0.1 unit, in while TRIM1 is low} 940 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MCT1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l123 lab=vbc}
C {lab_pin.sym} 920 -70 0 0 {name=l124 lab=d_t1}
C {lab_pin.sym} 920 -130 0 0 {name=l125 lab=s_t1}
C {lab_pin.sym} 920 -100 0 0 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MWT1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l127 lab=t1}
C {lab_pin.sym} 920 30 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 920 -30 0 0 {name=l129 lab=d_t1}
C {lab_pin.sym} 920 0 0 0 {name=l130 lab=vdda}
T {Switch, 0.4 uA at most} 940 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MST0 l=14u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l131 lab=iref}
C {lab_pin.sym} 1220 -170 0 0 {name=l132 lab=s_t0}
C {lab_pin.sym} 1220 -230 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1220 -200 0 0 {name=l134 lab=vdda}
T {0.05 unit, in while TRIM0 is low} 1240 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MCT0 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l135 lab=vbc}
C {lab_pin.sym} 1220 -70 0 0 {name=l136 lab=d_t0}
C {lab_pin.sym} 1220 -130 0 0 {name=l137 lab=s_t0}
C {lab_pin.sym} 1220 -100 0 0 {name=l138 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MWT0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l139 lab=t0}
C {lab_pin.sym} 1220 30 0 0 {name=l140 lab=iref}
C {lab_pin.sym} 1220 -30 0 0 {name=l141 lab=d_t0}
C {lab_pin.sym} 1220 0 0 0 {name=l142 lab=vdda}
T {Switch, 0.4 uA at most} 1240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l143 lab=iref}
C {lab_pin.sym} 1600 -170 0 0 {name=l144 lab=vbp}
T {20 kOhm, with the array gates a 0.2 us filter from the pad} 1620 -210 0 0 0.15 0.15 {}
T {Cascode bias, 2 uA in both ranges, no loop through VBC so no start-up state} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MB0 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 20 170 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 20 200 0 0 {name=l148 lab=vdda}
T {Copies, uncascoded} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MB1 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 220 230 0 0 {name=l150 lab=nbias}
C {lab_pin.sym} 220 170 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 220 200 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l153 lab=nbias}
C {lab_pin.sym} 420 270 0 0 {name=l154 lab=nbias}
C {lab_pin.sym} 420 330 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l157 lab=nbias}
C {lab_pin.sym} 620 270 0 0 {name=l158 lab=vbc}
C {lab_pin.sym} 620 330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MD0 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l161 lab=vbc}
C {lab_pin.sym} 820 230 0 0 {name=l162 lab=vbc}
C {lab_pin.sym} 820 170 0 0 {name=l163 lab=vdda}
C {lab_pin.sym} 820 200 0 0 {name=l164 lab=vdda}
T {VBC diode, 0.05 to 0.1 V of source margin at 85 C} 840 190 0 0 0.15 0.15 {}
T {Comparator bias, 5 uA while TEST is high} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MK0 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 20 530 0 0 {name=l166 lab=ncomp}
C {lab_pin.sym} 20 470 0 0 {name=l167 lab=vdda}
C {lab_pin.sym} 20 500 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MK1 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 220 530 0 0 {name=l170 lab=ncomp}
C {lab_pin.sym} 220 470 0 0 {name=l171 lab=vdda}
C {lab_pin.sym} 220 500 0 0 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MK2 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l173 lab=vbp}
C {lab_pin.sym} 420 530 0 0 {name=l174 lab=ncomp}
C {lab_pin.sym} 420 470 0 0 {name=l175 lab=vdda}
C {lab_pin.sym} 420 500 0 0 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MK3 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l177 lab=vbp}
C {lab_pin.sym} 620 530 0 0 {name=l178 lab=ncomp}
C {lab_pin.sym} 620 470 0 0 {name=l179 lab=vdda}
C {lab_pin.sym} 620 500 0 0 {name=l180 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MK4 l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l181 lab=vbp}
C {lab_pin.sym} 820 530 0 0 {name=l182 lab=ncomp}
C {lab_pin.sym} 820 470 0 0 {name=l183 lab=vdda}
C {lab_pin.sym} 820 500 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MKS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l185 lab=testhb}
C {lab_pin.sym} 1020 630 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 1020 570 0 0 {name=l187 lab=ncomp}
C {lab_pin.sym} 1020 600 0 0 {name=l188 lab=vdda}
T {Switch} 1040 590 0 0 0.15 0.15 {}
T {TRIM and TEST to VDDA levels} 1400 140 0 0 0.2 0.2 {}
C {welstep_shift.sym} 1500 200 0 0 {name=XS3}
C {lab_pin.sym} 1400 220 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 1400 180 0 0 {name=l225 lab=safe}
C {lab_pin.sym} 1400 200 0 0 {name=l190 lab=trim3}
C {lab_pin.sym} 1600 180 0 0 {name=l191 lab=t3}
C {lab_pin.sym} 1600 220 0 0 {name=l192 lab=t3b}
C {lab_pin.sym} 1480 140 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 1520 140 0 0 {name=l194 lab=vddl}
C {lab_pin.sym} 1500 260 0 0 {name=l195 lab=vss}
C {welstep_shift.sym} 1500 360 0 0 {name=XS2}
C {lab_pin.sym} 1400 380 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1400 340 0 0 {name=l227 lab=safe}
C {lab_pin.sym} 1400 360 0 0 {name=l197 lab=trim2}
C {lab_pin.sym} 1600 340 0 0 {name=l198 lab=t2}
C {lab_pin.sym} 1600 380 0 0 {name=l199 lab=t2b}
C {lab_pin.sym} 1480 300 0 0 {name=l200 lab=vdda}
C {lab_pin.sym} 1520 300 0 0 {name=l201 lab=vddl}
C {lab_pin.sym} 1500 420 0 0 {name=l202 lab=vss}
C {welstep_shift.sym} 1500 520 0 0 {name=XS1}
C {lab_pin.sym} 1400 540 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 1400 500 0 0 {name=l229 lab=safe}
C {lab_pin.sym} 1400 520 0 0 {name=l204 lab=trim1}
C {lab_pin.sym} 1600 500 0 0 {name=l205 lab=t1}
C {lab_pin.sym} 1600 540 0 0 {name=l206 lab=t1b}
C {lab_pin.sym} 1480 460 0 0 {name=l207 lab=vdda}
C {lab_pin.sym} 1520 460 0 0 {name=l208 lab=vddl}
C {lab_pin.sym} 1500 580 0 0 {name=l209 lab=vss}
C {welstep_shift.sym} 1500 680 0 0 {name=XS0}
C {lab_pin.sym} 1400 700 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1400 660 0 0 {name=l231 lab=safe}
C {lab_pin.sym} 1400 680 0 0 {name=l211 lab=trim0}
C {lab_pin.sym} 1600 660 0 0 {name=l212 lab=t0}
C {lab_pin.sym} 1600 700 0 0 {name=l213 lab=t0b}
C {lab_pin.sym} 1480 620 0 0 {name=l214 lab=vdda}
C {lab_pin.sym} 1520 620 0 0 {name=l215 lab=vddl}
C {lab_pin.sym} 1500 740 0 0 {name=l216 lab=vss}
C {welstep_shift.sym} 1500 840 0 0 {name=XST}
C {lab_pin.sym} 1400 860 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1400 820 0 0 {name=l233 lab=safe}
C {lab_pin.sym} 1400 840 0 0 {name=l218 lab=test}
C {lab_pin.sym} 1600 820 0 0 {name=l219 lab=testh}
C {lab_pin.sym} 1600 860 0 0 {name=l220 lab=testhb}
C {lab_pin.sym} 1480 780 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} 1520 780 0 0 {name=l222 lab=vddl}
C {lab_pin.sym} 1500 900 0 0 {name=l223 lab=vss}
T {125 nA range, 67 more unit stacks and the trim copies join the diode, 80 units at trim code 0} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MSL[66:0] l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l_MSL[66:0]_g lab=vbp}
C {lab_pin.sym} 20 1130 0 0 {name=l_MSL[66:0]_d lab=sl[66:0]}
C {lab_pin.sym} 20 1070 0 0 {name=l_MSL[66:0]_s lab=vdda}
C {lab_pin.sym} 20 1100 0 0 {name=l_MSL[66:0]_b lab=vdda}
T {One unit source each, so every stack has its own mismatch} 40 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MCL[66:0] l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l_MCL[66:0]_g lab=vbc}
C {lab_pin.sym} 20 1230 0 0 {name=l_MCL[66:0]_d lab=dlow}
C {lab_pin.sym} 20 1170 0 0 {name=l_MCL[66:0]_s lab=sl[66:0]}
C {lab_pin.sym} 20 1200 0 0 {name=l_MCL[66:0]_b lab=vdda}
T {Unit cascodes} 40 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=MSTL3 l=7u w=8.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l_MSTL3_g lab=vbp}
C {lab_pin.sym} 620 1130 0 0 {name=l_MSTL3_d lab=s_tl3}
C {lab_pin.sym} 620 1070 0 0 {name=l_MSTL3_s lab=vdda}
C {lab_pin.sym} 620 1100 0 0 {name=l_MSTL3_b lab=vdda}
T {2.8 units, in while TRIM3 is high} 640 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MCTL3 l=2u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l_MCTL3_g lab=vbc}
C {lab_pin.sym} 620 1230 0 0 {name=l_MCTL3_d lab=d_tl3}
C {lab_pin.sym} 620 1170 0 0 {name=l_MCTL3_s lab=s_tl3}
C {lab_pin.sym} 620 1200 0 0 {name=l_MCTL3_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MWTL3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l_MWTL3_g lab=t3b}
C {lab_pin.sym} 620 1330 0 0 {name=l_MWTL3_d lab=dlow}
C {lab_pin.sym} 620 1270 0 0 {name=l_MWTL3_s lab=d_tl3}
C {lab_pin.sym} 620 1300 0 0 {name=l_MWTL3_b lab=vdda}
T {Switch} 640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=MSTL2 l=7u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l_MSTL2_g lab=vbp}
C {lab_pin.sym} 920 1130 0 0 {name=l_MSTL2_d lab=s_tl2}
C {lab_pin.sym} 920 1070 0 0 {name=l_MSTL2_s lab=vdda}
C {lab_pin.sym} 920 1100 0 0 {name=l_MSTL2_b lab=vdda}
T {1.4 units, in while TRIM2 is low} 940 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MCTL2 l=2u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l_MCTL2_g lab=vbc}
C {lab_pin.sym} 920 1230 0 0 {name=l_MCTL2_d lab=d_tl2}
C {lab_pin.sym} 920 1170 0 0 {name=l_MCTL2_s lab=s_tl2}
C {lab_pin.sym} 920 1200 0 0 {name=l_MCTL2_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MWTL2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l_MWTL2_g lab=t2}
C {lab_pin.sym} 920 1330 0 0 {name=l_MWTL2_d lab=dlow}
C {lab_pin.sym} 920 1270 0 0 {name=l_MWTL2_s lab=d_tl2}
C {lab_pin.sym} 920 1300 0 0 {name=l_MWTL2_b lab=vdda}
T {Switch} 940 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1100 0 0 {name=MSTL1 l=7u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l_MSTL1_g lab=vbp}
C {lab_pin.sym} 1220 1130 0 0 {name=l_MSTL1_d lab=s_tl1}
C {lab_pin.sym} 1220 1070 0 0 {name=l_MSTL1_s lab=vdda}
C {lab_pin.sym} 1220 1100 0 0 {name=l_MSTL1_b lab=vdda}
T {0.7 unit, in while TRIM1 is low} 1240 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MCTL1 l=2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l_MCTL1_g lab=vbc}
C {lab_pin.sym} 1220 1230 0 0 {name=l_MCTL1_d lab=d_tl1}
C {lab_pin.sym} 1220 1170 0 0 {name=l_MCTL1_s lab=s_tl1}
C {lab_pin.sym} 1220 1200 0 0 {name=l_MCTL1_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=MWTL1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l_MWTL1_g lab=t1}
C {lab_pin.sym} 1220 1330 0 0 {name=l_MWTL1_d lab=dlow}
C {lab_pin.sym} 1220 1270 0 0 {name=l_MWTL1_s lab=d_tl1}
C {lab_pin.sym} 1220 1300 0 0 {name=l_MWTL1_b lab=vdda}
T {Switch} 1240 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MSTL0 l=7u w=1.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=l_MSTL0_g lab=vbp}
C {lab_pin.sym} 1520 1130 0 0 {name=l_MSTL0_d lab=s_tl0}
C {lab_pin.sym} 1520 1070 0 0 {name=l_MSTL0_s lab=vdda}
C {lab_pin.sym} 1520 1100 0 0 {name=l_MSTL0_b lab=vdda}
T {0.35 unit, in while TRIM0 is low} 1540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MCTL0 l=2u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l_MCTL0_g lab=vbc}
C {lab_pin.sym} 1520 1230 0 0 {name=l_MCTL0_d lab=d_tl0}
C {lab_pin.sym} 1520 1170 0 0 {name=l_MCTL0_s lab=s_tl0}
C {lab_pin.sym} 1520 1200 0 0 {name=l_MCTL0_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=MWTL0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l_MWTL0_g lab=t0}
C {lab_pin.sym} 1520 1330 0 0 {name=l_MWTL0_d lab=dlow}
C {lab_pin.sym} 1520 1270 0 0 {name=l_MWTL0_s lab=d_tl0}
C {lab_pin.sym} 1520 1300 0 0 {name=l_MWTL0_b lab=vdda}
T {Switch} 1540 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1450 0 0 {name=MRL1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1450 0 0 {name=l_MRL1_g lab=rangehb}
C {lab_pin.sym} 20 1480 0 0 {name=l_MRL1_d lab=dlow_on}
C {lab_pin.sym} 20 1420 0 0 {name=l_MRL1_s lab=dlow}
C {lab_pin.sym} 20 1450 0 0 {name=l_MRL1_b lab=vdda}
T {On while RANGE is latched high} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1450 0 0 {name=MRL2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1450 0 0 {name=l_MRL2_g lab=testh}
C {lab_pin.sym} 320 1480 0 0 {name=l_MRL2_d lab=iref}
C {lab_pin.sym} 320 1420 0 0 {name=l_MRL2_s lab=dlow_on}
C {lab_pin.sym} 320 1450 0 0 {name=l_MRL2_b lab=vdda}
T {Open in test mode, which forces the 1 uA range} 340 1440 0 0 0.15 0.15 {}
T {125 nA range: the generator keeps its 2 uA from 16 copies, and its diode takes three times the width. The unit cascode enters weak inversion at 125 nA, so the diode runs below the 1 uA range density to hold the source 0.1 V above saturation. Four times the width held 0.08 V, but VBC then had 0.43 V to travel and the change back to the 1 uA range took 6.5 us} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MBL[13:0] l=7u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l_MBL[13:0]_g lab=vbp}
C {lab_pin.sym} 1020 230 0 0 {name=l_MBL[13:0]_d lab=nbl}
C {lab_pin.sym} 1020 170 0 0 {name=l_MBL[13:0]_s lab=vdda}
C {lab_pin.sym} 1020 200 0 0 {name=l_MBL[13:0]_b lab=vdda}
T {Unit source copies} 1040 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MBS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l_MBS1_g lab=rangehb}
C {lab_pin.sym} 1220 230 0 0 {name=l_MBS1_d lab=nbl_on}
C {lab_pin.sym} 1220 170 0 0 {name=l_MBS1_s lab=nbl}
C {lab_pin.sym} 1220 200 0 0 {name=l_MBS1_b lab=vdda}
T {On while RANGE is latched high} 1240 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MBS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l_MBS2_g lab=testh}
C {lab_pin.sym} 1420 230 0 0 {name=l_MBS2_d lab=nbias}
C {lab_pin.sym} 1420 170 0 0 {name=l_MBS2_s lab=nbl_on}
C {lab_pin.sym} 1420 200 0 0 {name=l_MBS2_b lab=vdda}
T {Open in test mode} 1440 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 320 0 0 {name=MDW[1:0] l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l_MDW[2:0]_g lab=vbc}
C {lab_pin.sym} 1020 350 0 0 {name=l_MDW[2:0]_d lab=dwide}
C {lab_pin.sym} 1020 290 0 0 {name=l_MDW[2:0]_s lab=vdda}
C {lab_pin.sym} 1020 320 0 0 {name=l_MDW[2:0]_b lab=vdda}
T {Match MD0} 1040 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MDS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 320 0 0 {name=l_MDS1_g lab=rangehb}
C {lab_pin.sym} 1220 350 0 0 {name=l_MDS1_d lab=dwide_on}
C {lab_pin.sym} 1220 290 0 0 {name=l_MDS1_s lab=dwide}
C {lab_pin.sym} 1220 320 0 0 {name=l_MDS1_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=MDS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l_MDS2_g lab=testh}
C {lab_pin.sym} 1420 350 0 0 {name=l_MDS2_d lab=vbc}
C {lab_pin.sym} 1420 290 0 0 {name=l_MDS2_s lab=dwide_on}
C {lab_pin.sym} 1420 320 0 0 {name=l_MDS2_b lab=vdda}
T {Nodes of the low-range parts held at VDDA while they are out, so none floats in the 1 uA range or in test mode} 0 1550 0 0 0.2 0.2 {}
T {0.5 um by 0.5 um: each only holds its node against junction leakage, and both of a pair are off whenever the low range is in (RANGEH high, TESTHB high)} 0 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MHdlow1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l_MHdlow1_g lab=rangeh}
C {lab_pin.sym} 20 1630 0 0 {name=l_MHdlow1_d lab=dlow}
C {lab_pin.sym} 20 1570 0 0 {name=l_MHdlow1_s lab=vdda}
C {lab_pin.sym} 20 1600 0 0 {name=l_MHdlow1_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MHdlow2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=l_MHdlow2_g lab=testhb}
C {lab_pin.sym} 220 1630 0 0 {name=l_MHdlow2_d lab=dlow}
C {lab_pin.sym} 220 1570 0 0 {name=l_MHdlow2_s lab=vdda}
C {lab_pin.sym} 220 1600 0 0 {name=l_MHdlow2_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MHnbl1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=l_MHnbl1_g lab=rangeh}
C {lab_pin.sym} 420 1630 0 0 {name=l_MHnbl1_d lab=nbl}
C {lab_pin.sym} 420 1570 0 0 {name=l_MHnbl1_s lab=vdda}
C {lab_pin.sym} 420 1600 0 0 {name=l_MHnbl1_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=MHnbl2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l_MHnbl2_g lab=testhb}
C {lab_pin.sym} 620 1630 0 0 {name=l_MHnbl2_d lab=nbl}
C {lab_pin.sym} 620 1570 0 0 {name=l_MHnbl2_s lab=vdda}
C {lab_pin.sym} 620 1600 0 0 {name=l_MHnbl2_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MHdwide1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l_MHdwide1_g lab=rangeh}
C {lab_pin.sym} 820 1630 0 0 {name=l_MHdwide1_d lab=dwide}
C {lab_pin.sym} 820 1570 0 0 {name=l_MHdwide1_s lab=vdda}
C {lab_pin.sym} 820 1600 0 0 {name=l_MHdwide1_b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=MHdwide2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1600 0 0 {name=l_MHdwide2_g lab=testhb}
C {lab_pin.sym} 1020 1630 0 0 {name=l_MHdwide2_d lab=dwide}
C {lab_pin.sym} 1020 1570 0 0 {name=l_MHdwide2_s lab=vdda}
C {lab_pin.sym} 1020 1600 0 0 {name=l_MHdwide2_b lab=vdda}
