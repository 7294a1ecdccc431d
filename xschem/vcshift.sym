v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
L 7 -100 -100 -80 -100 {}
T {inp} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
L 7 -100 -80 -80 -80 {}
T {inn} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sump dir=inout}
L 7 -100 -40 -80 -40 {}
T {sump} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sumn dir=inout}
L 7 -100 -20 -80 -20 {}
T {sumn} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=gtune dir=out}
L 7 80 -100 100 -100 {}
T {gtune} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ivc dir=inout}
L 7 80 -80 100 -80 {}
T {ivc} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=gfbuf dir=out}
L 7 80 -60 100 -60 {}
T {gfbuf} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gf dir=in}
L 7 -100 20 -80 20 {}
T {gf} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=well dir=in}
L 7 -100 40 -80 40 {}
T {well} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=inout}
L 7 -100 60 -80 60 {}
T {ib} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 7 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 7 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 124 0 0 0.25 0.25 {}
