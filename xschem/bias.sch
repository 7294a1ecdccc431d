v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input diode and nMOS mirror} -900 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 300 0 0 {name=M1
l=12u
w=6u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=2.04p ps=12.68u pd=12.68u"
}
C {devices/lab_pin.sym} -840 270 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -840 330 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -880 300 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -840 300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 300 0 0 {name=M2
l=12u
w=6u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=2.04p ps=12.68u pd=12.68u"
}
C {devices/lab_pin.sym} -680 270 0 0 {name=l5 lab=pgate}
C {devices/lab_pin.sym} -680 330 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -720 300 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} -680 300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 300 0 0 {name=M4
l=230u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"
}
C {devices/lab_pin.sym} -360 270 0 0 {name=l13 lab=replica}
C {devices/lab_pin.sym} -360 330 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -400 300 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} -360 300 0 1 {name=l16 lab=vss}
T {M1, M2 12 fingers of 0.5/12, as M4} -900 380 0 0 0.3 0.3 {}
T {M4 one 0.5 um finger, L 230 um: 20 nA} -900 440 0 0 0.3 0.3 {}
T {pMOS mirror, eight outputs and the buffer currents} -900 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -300 0 0 {name=M5
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} -840 -270 0 0 {name=l17 lab=pgate}
C {devices/lab_pin.sym} -840 -330 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -880 -300 0 0 {name=l19 lab=pgate}
C {devices/lab_pin.sym} -840 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -710 -300 0 0 {name=M6
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} -690 -270 0 0 {name=l21 lab=ib1}
C {devices/lab_pin.sym} -690 -330 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -730 -300 0 0 {name=l23 lab=pgate}
C {devices/lab_pin.sym} -690 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -300 0 0 {name=M7
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} -540 -270 0 0 {name=l25 lab=ib2}
C {devices/lab_pin.sym} -540 -330 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l27 lab=pgate}
C {devices/lab_pin.sym} -540 -300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -410 -300 0 0 {name=M8
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} -390 -270 0 0 {name=l29 lab=ib3}
C {devices/lab_pin.sym} -390 -330 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -430 -300 0 0 {name=l31 lab=pgate}
C {devices/lab_pin.sym} -390 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -300 0 0 {name=M9
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} -240 -270 0 0 {name=l33 lab=ib4}
C {devices/lab_pin.sym} -240 -330 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l35 lab=pgate}
C {devices/lab_pin.sym} -240 -300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -110 -300 0 0 {name=M10
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} -90 -270 0 0 {name=l37 lab=ib5}
C {devices/lab_pin.sym} -90 -330 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -130 -300 0 0 {name=l39 lab=pgate}
C {devices/lab_pin.sym} -90 -300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 0 {name=M11
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} 60 -270 0 0 {name=l41 lab=ib6}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l43 lab=pgate}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 190 -300 0 0 {name=M12
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} 210 -270 0 0 {name=l45 lab=ib7}
C {devices/lab_pin.sym} 210 -330 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 170 -300 0 0 {name=l47 lab=pgate}
C {devices/lab_pin.sym} 210 -300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=M13
l=12u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l49 lab=ib8}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l51 lab=pgate}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l52 lab=vdd}
T {W/L 8/12: 0.14% sigma between outputs} -900 -110 0 0 0.3 0.3 {}
T {L 12 um: 0.05% over 0.8 to 1.3 V loads} -900 -80 0 0 0.3 0.3 {}
T {vcm divider, 18 units of 46.4 kOhm} 700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 -460 0 0 {name=R1
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -490 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l58 lab=top1}
C {sg13g2_pr/rppd.sym} 700 -360 0 0 {name=R2
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -390 0 0 {name=l59 lab=top1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l60 lab=top2}
C {sg13g2_pr/rppd.sym} 700 -260 0 0 {name=R3
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l61 lab=top2}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l62 lab=top3}
C {sg13g2_pr/rppd.sym} 700 -160 0 0 {name=R4
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l63 lab=top3}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l64 lab=top4}
C {sg13g2_pr/rppd.sym} 700 -60 0 0 {name=R5
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l65 lab=top4}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l66 lab=vcm}
C {sg13g2_pr/rppd.sym} 700 40 0 0 {name=R6
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 10 0 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 700 70 0 0 {name=l68 lab=tap}
C {sg13g2_pr/rppd.sym} 820 -460 0 0 {name=R7
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -490 0 0 {name=l69 lab=tap}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l70 lab=halfway}
C {sg13g2_pr/rppd.sym} 960 -460 0 0 {name=R19
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 960 -490 0 0 {name=l145 lab=halfway}
C {devices/lab_pin.sym} 960 -430 0 0 {name=l146 lab=bottom1}
T {R7 and R19 are one unit in two halves} 880 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 820 -360 0 0 {name=R8
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l71 lab=bottom1}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l72 lab=bottom2}
C {sg13g2_pr/rppd.sym} 820 -260 0 0 {name=R9
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l73 lab=bottom2}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l74 lab=bottom3}
C {sg13g2_pr/rppd.sym} 820 -160 0 0 {name=R10
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l75 lab=bottom3}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l76 lab=bottom4}
C {sg13g2_pr/rppd.sym} 820 -60 0 0 {name=R11
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l77 lab=bottom4}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l78 lab=bottom5}
C {sg13g2_pr/rppd.sym} 820 40 0 0 {name=R12
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 10 0 0 {name=l79 lab=bottom5}
C {devices/lab_pin.sym} 820 70 0 0 {name=l80 lab=bottom6}
C {sg13g2_pr/rppd.sym} 940 -460 0 0 {name=R13
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 940 -490 0 0 {name=l81 lab=bottom6}
C {devices/lab_pin.sym} 940 -430 0 0 {name=l82 lab=bottom7}
C {sg13g2_pr/rppd.sym} 940 -360 0 0 {name=R14
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 940 -390 0 0 {name=l83 lab=bottom7}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l84 lab=bottom8}
C {sg13g2_pr/rppd.sym} 940 -260 0 0 {name=R15
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 940 -290 0 0 {name=l85 lab=bottom8}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l86 lab=bottom9}
C {sg13g2_pr/rppd.sym} 940 -160 0 0 {name=R16
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 940 -190 0 0 {name=l87 lab=bottom9}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l88 lab=bottom10}
C {sg13g2_pr/rppd.sym} 940 -60 0 0 {name=R17
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 940 -90 0 0 {name=l89 lab=bottom10}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l90 lab=bottom11}
C {sg13g2_pr/rppd.sym} 940 40 0 0 {name=R18
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 940 10 0 0 {name=l91 lab=bottom11}
C {devices/lab_pin.sym} 940 70 0 0 {name=l92 lab=vss}
T {vcm 13/18 of vdd, 166 kOhm} 700 150 0 0 0.3 0.3 {}
T {tap one unit below vcm} 700 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1150 -420 0 0 {name=C1
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1150 -450 0 0 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 1150 -390 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 -420 0 0 {name=C2
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1250 -450 0 0 {name=l95 lab=vcm}
C {devices/lab_pin.sym} 1250 -390 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 -420 0 0 {name=C3
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -450 0 0 {name=l97 lab=vcm}
C {devices/lab_pin.sym} 1350 -390 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1450 -420 0 0 {name=C4
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1450 -450 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 1450 -390 0 0 {name=l100 lab=vss}
T {34 pF: 25 kHz pole with 166 kOhm} 1130 -340 0 0 0.3 0.3 {}
T {gf replica} -100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=M17
l=120u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.8p ad=6.8p ps=40.68u pd=40.68u"
}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l101 lab=replica}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l102 lab=halfway}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l103 lab=replica}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l104 lab=well}
T {MRC device: L 120 um, 2 um fingers, body on well as in the MRC units} -100 40 0 0 0.3 0.3 {}
T {20 nA: about 0.06 V above Vt (measured at L 150 um)} -100 70 0 0 0.3 0.3 {}
T {source 1.5 units below vcm: 0.40 to 0.46 V of overdrive at gf over the corners (bias bench), for linearity} -100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C5
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 130 0 0 {name=l113 lab=replica}
C {devices/lab_pin.sym} 0 190 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 160 0 0 {name=C6
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 130 0 0 {name=l115 lab=replica}
C {devices/lab_pin.sym} 100 190 0 0 {name=l116 lab=vss}
T {17 pF: replica gate stays below target while vdd ramps} -100 230 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 450 160 0 0 {name=C7
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 450 130 0 0 {name=l117 lab=gf}
C {devices/lab_pin.sym} 450 190 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1000 300 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -1000 270 0 0 {name=l119 lab=ibias}
C {devices/lab_pin.sym} -1000 330 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1000 -300 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} -1000 -330 0 0 {name=l121 lab=pgate}
C {devices/lab_pin.sym} -1000 -270 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -650 -180 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -650 -210 0 0 {name=l123 lab=ib1}
C {devices/lab_pin.sym} -650 -150 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 -180 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -500 -210 0 0 {name=l125 lab=ib2}
C {devices/lab_pin.sym} -500 -150 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -350 -180 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -350 -210 0 0 {name=l127 lab=ib3}
C {devices/lab_pin.sym} -350 -150 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -180 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -200 -210 0 0 {name=l129 lab=ib4}
C {devices/lab_pin.sym} -200 -150 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -50 -180 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -50 -210 0 0 {name=l131 lab=ib5}
C {devices/lab_pin.sym} -50 -150 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 -180 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l133 lab=ib6}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 -180 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 250 -210 0 0 {name=l135 lab=ib7}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -180 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l137 lab=ib8}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 -420 0 0 {name=C18 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1550 -450 0 0 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 1550 -390 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1030 60 0 0 {name=C19 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1030 30 0 0 {name=l141 lab=tap}
C {devices/lab_pin.sym} 1030 90 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 160 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 130 0 0 {name=l143 lab=replica}
C {devices/lab_pin.sym} 200 190 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 160 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 550 130 0 0 {name=l147 lab=gf}
C {devices/lab_pin.sym} 550 190 0 0 {name=l148 lab=vss}
T {estimated wire loads to vss} -760 -130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1200 -200 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -1200 -170 0 0 {name=p2 lab=ib1}
C {devices/opin.sym} -1200 -140 0 0 {name=p3 lab=ib2}
C {devices/opin.sym} -1200 -110 0 0 {name=p4 lab=ib3}
C {devices/opin.sym} -1200 -80 0 0 {name=p5 lab=ib4}
C {devices/opin.sym} -1200 -50 0 0 {name=p6 lab=ib5}
C {devices/opin.sym} -1200 -20 0 0 {name=p7 lab=ib6}
C {devices/opin.sym} -1200 10 0 0 {name=p8 lab=ib7}
C {devices/opin.sym} -1200 40 0 0 {name=p9 lab=ib8}
C {devices/opin.sym} -1200 70 0 0 {name=p10 lab=vcm}
C {devices/opin.sym} -1200 100 0 0 {name=p11 lab=gf}
C {devices/iopin.sym} -1200 130 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -1200 160 0 0 {name=p13 lab=vss}
T {gf buffer: two stages, class A, low impedance at twice the signal frequency} 250 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MF1
l=12u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 320 530 0 1 {name=l_MF1_d1 lab=gftail}
C {devices/lab_pin.sym} 280 500 0 0 {name=l_MF1_g2 lab=pgate}
C {devices/lab_pin.sym} 320 470 0 1 {name=l_MF1_s3 lab=vdd}
C {devices/lab_pin.sym} 320 500 0 1 {name=l_MF1_b4 lab=vdd}
T {tail 1.25 uA} 260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 620 0 0 {name=MF2
l=5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"
}
C {devices/lab_pin.sym} 470 650 0 1 {name=l_MF2_d5 lab=gffirst}
C {devices/lab_pin.sym} 430 620 0 0 {name=l_MF2_g6 lab=replica}
C {devices/lab_pin.sym} 470 590 0 1 {name=l_MF2_s7 lab=gftail}
C {devices/lab_pin.sym} 470 620 0 1 {name=l_MF2_b8 lab=gftail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 620 0 0 {name=MF3
l=5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"
}
C {devices/lab_pin.sym} 620 650 0 1 {name=l_MF3_d9 lab=gfmirror}
C {devices/lab_pin.sym} 580 620 0 0 {name=l_MF3_g10 lab=gf}
C {devices/lab_pin.sym} 620 590 0 1 {name=l_MF3_s11 lab=gftail}
C {devices/lab_pin.sym} 620 620 0 1 {name=l_MF3_b12 lab=gftail}
T {pair W/L 3/5: gm near 4 uS for a 5 pF Miller cap} 410 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=MF4
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 620 730 0 1 {name=l_MF4_d13 lab=gfmirror}
C {devices/lab_pin.sym} 580 760 0 0 {name=l_MF4_g14 lab=gfmirror}
C {devices/lab_pin.sym} 620 790 0 1 {name=l_MF4_s15 lab=vss}
C {devices/lab_pin.sym} 620 760 0 1 {name=l_MF4_b16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 760 0 0 {name=MF5
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 470 730 0 1 {name=l_MF5_d17 lab=gffirst}
C {devices/lab_pin.sym} 430 760 0 0 {name=l_MF5_g18 lab=gfmirror}
C {devices/lab_pin.sym} 470 790 0 1 {name=l_MF5_s19 lab=vss}
C {devices/lab_pin.sym} 470 760 0 1 {name=l_MF5_b20 lab=vss}
T {mirror W/L 2/20: low gm, little offset} 410 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 760 0 0 {name=MF6
l=2u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=13.6p ad=13.6p ps=80.68u pd=80.68u"
}
C {devices/lab_pin.sym} 820 730 0 1 {name=l_MF6_d21 lab=gf}
C {devices/lab_pin.sym} 780 760 0 0 {name=l_MF6_g22 lab=gffirst}
C {devices/lab_pin.sym} 820 790 0 1 {name=l_MF6_s23 lab=vss}
C {devices/lab_pin.sym} 820 760 0 1 {name=l_MF6_b24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 620 0 0 {name=MF7
l=12u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=10.88p ad=10.88p ps=64.68u pd=64.68u"
}
C {devices/lab_pin.sym} 820 650 0 1 {name=l_MF7_d25 lab=gf}
C {devices/lab_pin.sym} 780 620 0 0 {name=l_MF7_g26 lab=pgate}
C {devices/lab_pin.sym} 820 590 0 1 {name=l_MF7_s27 lab=vdd}
C {devices/lab_pin.sym} 820 620 0 1 {name=l_MF7_b28 lab=vdd}
T {output 20 uA, W/L 40/2: its gm keeps the pole of 100 pF of MRC gates above the crossover} 760 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 690 0 0 {name=CF
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 660 0 0 {name=l_CF_p29 lab=gf}
C {devices/lab_pin.sym} 950 720 0 0 {name=l_CF_m30 lab=gffirst}
T {5 pF Miller: 0.13 to 0.30 kOhm at 6 kHz, 4.4 to 5.5 kOhm at the peak (bias bench)} 920 735 0 0 0.2 0.2 {}
T {well buffer: wells one divider unit above vcm, 0.17 V above the MRC sources at 3.0 V} 1150 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 760 0 0 {name=MW1
l=12u
w=1.5u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.51p ad=0.51p ps=3.68u pd=3.68u"
}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l_MW1_d31 lab=welltail}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l_MW1_g32 lab=ibias}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l_MW1_s33 lab=vss}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l_MW1_b34 lab=vss}
T {tail 1.25 uA} 1160 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 620 0 0 {name=MW2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"
}
C {devices/lab_pin.sym} 1370 590 0 1 {name=l_MW2_d35 lab=wellfirst}
C {devices/lab_pin.sym} 1330 620 0 0 {name=l_MW2_g36 lab=top4}
C {devices/lab_pin.sym} 1370 650 0 1 {name=l_MW2_s37 lab=welltail}
C {devices/lab_pin.sym} 1370 620 0 1 {name=l_MW2_b38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 620 0 0 {name=MW3
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"
}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l_MW3_d39 lab=wellmirror}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l_MW3_g40 lab=well}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l_MW3_s41 lab=welltail}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l_MW3_b42 lab=vss}
T {pair W/L 1/8} 1310 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MW4
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l_MW4_d43 lab=wellmirror}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l_MW4_g44 lab=wellmirror}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l_MW4_s45 lab=vdd}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l_MW4_b46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 500 0 0 {name=MW5
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1370 530 0 1 {name=l_MW5_d47 lab=wellfirst}
C {devices/lab_pin.sym} 1330 500 0 0 {name=l_MW5_g48 lab=wellmirror}
C {devices/lab_pin.sym} 1370 470 0 1 {name=l_MW5_s49 lab=vdd}
C {devices/lab_pin.sym} 1370 500 0 1 {name=l_MW5_b50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 500 0 0 {name=MW6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.8p ad=6.8p ps=40.68u pd=40.68u"
}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l_MW6_d51 lab=well}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l_MW6_g52 lab=wellfirst}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l_MW6_s53 lab=vdd}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l_MW6_b54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 760 0 0 {name=MW7
l=12u
w=12u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.08p ad=4.08p ps=24.68u pd=24.68u"
}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l_MW7_d55 lab=well}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l_MW7_g56 lab=ibias}
C {devices/lab_pin.sym} 1720 790 0 1 {name=l_MW7_s57 lab=vss}
C {devices/lab_pin.sym} 1720 760 0 1 {name=l_MW7_b58 lab=vss}
T {output 10 uA, class A: the wells draw only junction leakage} 1660 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1850 560 0 0 {name=CW
model=cap_cmim
w=81.6e-6
l=81.6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1850 530 0 0 {name=l_CW_p59 lab=well}
C {devices/lab_pin.sym} 1850 590 0 0 {name=l_CW_m60 lab=wellfirst}
T {10 pF Miller: 3.5 to 7.3 kOhm at 20 kHz (bias bench)} 1820 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 560 0 0 {name=CWD
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l_CWD_p61 lab=well}
C {devices/lab_pin.sym} 2000 590 0 0 {name=l_CWD_m62 lab=vss}
T {5 pF takes the charge that the channels couple into the wells} 1970 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 900 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -400 870 0 0 {name=l_C23_p63 lab=gftail}
C {devices/lab_pin.sym} -400 930 0 0 {name=l_C23_m64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 900 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -300 870 0 0 {name=l_C24_p65 lab=gffirst}
C {devices/lab_pin.sym} -300 930 0 0 {name=l_C24_m66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 900 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -200 870 0 0 {name=l_C25_p67 lab=gfmirror}
C {devices/lab_pin.sym} -200 930 0 0 {name=l_C25_m68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 900 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -100 870 0 0 {name=l_C26_p69 lab=welltail}
C {devices/lab_pin.sym} -100 930 0 0 {name=l_C26_m70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C27 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l_C27_p71 lab=wellfirst}
C {devices/lab_pin.sym} 0 930 0 0 {name=l_C27_m72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l_C28_p73 lab=wellmirror}
C {devices/lab_pin.sym} 100 930 0 0 {name=l_C28_m74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C29 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l_C29_p75 lab=well}
C {devices/lab_pin.sym} 200 930 0 0 {name=l_C29_m76 lab=vss}
C {devices/opin.sym} -1200 115 0 0 {name=p14 lab=well}
