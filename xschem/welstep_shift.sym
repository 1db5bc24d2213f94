v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
L 4 80 -20 100 -20 {}
T {out} 75 -25 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outb dir=out}
L 4 80 20 100 20 {}
T {outb} 75 15 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=set dir=in}
L 4 -100 20 -80 20 {}
T {set} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clear dir=in}
L 4 -100 -20 -80 -20 {}
T {clear} -75 -25 0 0 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdda dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdda} -25 -35 0 0 0.2 0.2 {}
B 5 17.5 -62.5 22.5 -57.5 {name=vddl dir=inout}
L 4 20 -60 20 -40 {}
T {vddl} 15 -35 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -5 25 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
