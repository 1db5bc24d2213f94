v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -240 120 -240 {}
L 4 -120 240 120 240 {}
L 4 -120 -240 -120 240 {}
L 4 120 -240 120 240 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=iout dir=inout}
L 4 -140 -180 -120 -180 {}
T {iout} -115 -185 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=iref dir=inout}
L 4 -140 -100 -120 -100 {}
T {iref} -115 -105 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=vthr dir=in}
L 4 -140 100 -120 100 {}
T {vthr} -115 95 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=atb dir=inout}
L 4 -140 180 -120 180 {}
T {atb} -115 175 0 0 0.2 0.2 {}
B 5 137.5 -222.5 142.5 -217.5 {name=code7 dir=in}
L 4 120 -220 140 -220 {}
T {code7} 115 -225 0 1 0.2 0.2 {}
B 5 137.5 -202.5 142.5 -197.5 {name=code6 dir=in}
L 4 120 -200 140 -200 {}
T {code6} 115 -205 0 1 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=code5 dir=in}
L 4 120 -180 140 -180 {}
T {code5} 115 -185 0 1 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=code4 dir=in}
L 4 120 -160 140 -160 {}
T {code4} 115 -165 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=code3 dir=in}
L 4 120 -140 140 -140 {}
T {code3} 115 -145 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=code2 dir=in}
L 4 120 -120 140 -120 {}
T {code2} 115 -125 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=code1 dir=in}
L 4 120 -100 140 -100 {}
T {code1} 115 -105 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=code0 dir=in}
L 4 120 -80 140 -80 {}
T {code0} 115 -85 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=range dir=in}
L 4 120 -60 140 -60 {}
T {range} 115 -65 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=load dir=in}
L 4 120 -40 140 -40 {}
T {load} 115 -45 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=trim3 dir=in}
L 4 120 0 140 0 {}
T {trim3} 115 -5 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=trim2 dir=in}
L 4 120 20 140 20 {}
T {trim2} 115 15 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=trim1 dir=in}
L 4 120 40 140 40 {}
T {trim1} 115 35 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=trim0 dir=in}
L 4 120 60 140 60 {}
T {trim0} 115 55 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=test dir=in}
L 4 120 100 140 100 {}
T {test} 115 95 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=start dir=in}
L 4 120 120 140 120 {}
T {start} 115 115 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=clk dir=in}
L 4 120 140 140 140 {}
T {clk} 115 135 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=rst_n dir=in}
L 4 120 160 140 160 {}
T {rst_n} 115 155 0 1 0.2 0.2 {}
B 5 137.5 197.5 142.5 202.5 {name=sdo dir=out}
L 4 120 200 140 200 {}
T {sdo} 115 195 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=done dir=out}
L 4 120 220 140 220 {}
T {done} 115 215 0 1 0.2 0.2 {}
B 5 -42.5 -262.5 -37.5 -257.5 {name=vdda dir=inout}
L 4 -40 -260 -40 -240 {}
T {vdda} -45 -235 0 0 0.2 0.2 {}
B 5 37.5 -262.5 42.5 -257.5 {name=vddl dir=inout}
L 4 40 -260 40 -240 {}
T {vddl} 35 -235 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 240 0 260 {}
T {vss} -7 220 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 125 -260 0 0 0.2 0.2 {}
