v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ibias dir=in}
L 7 -100 -100 -80 -100 {}
T {ibias} -75 -106 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ib1 dir=out}
L 7 80 -100 100 -100 {}
T {ib1} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib2 dir=out}
L 7 80 -80 100 -80 {}
T {ib2} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ib3 dir=out}
L 7 80 -60 100 -60 {}
T {ib3} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib4 dir=out}
L 7 80 -40 100 -40 {}
T {ib4} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ib5 dir=out}
L 7 80 -20 100 -20 {}
T {ib5} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib6 dir=out}
L 7 80 0 100 0 {}
T {ib6} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib7 dir=out}
L 7 80 20 100 20 {}
T {ib7} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib8 dir=out}
L 7 80 40 100 40 {}
T {ib8} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vcm dir=out}
L 7 80 80 100 80 {}
T {vcm} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=gf dir=out}
L 7 80 100 100 100 {}
T {gf} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=well dir=out}
L 7 80 120 100 120 {}
T {well} 75 114 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 7 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
L 7 -100 120 -80 120 {}
T {vss} -75 114 0 0 0.2 0.2 {}
T {@symname} -30 -160 0 0 0.25 0.25 {}
T {@name} -30 144 0 0 0.25 0.25 {}
