v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pair} -700 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 -200 0 0 {name=M1
l=6u
w=60u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=20.4p ad=20.4p ps=121.36u pd=121.36u"
}
C {devices/lab_pin.sym} -640 -230 0 0 {name=l1 lab=midp}
C {devices/lab_pin.sym} -640 -170 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -680 -200 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} -640 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -200 0 0 {name=M2
l=6u
w=60u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=20.4p ad=20.4p ps=121.36u pd=121.36u"
}
C {devices/lab_pin.sym} -440 -230 0 0 {name=l5 lab=midn}
C {devices/lab_pin.sym} -440 -170 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} -480 -200 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} -440 -200 0 1 {name=l8 lab=vss}
T {60/6: area for flicker and offset} -700 -120 0 0 0.3 0.3 {}
T {5 uA each, gm 72 uS} -700 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 40 0 0 {name=M9
l=8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=17.36u pd=17.36u"
}
C {devices/lab_pin.sym} -540 10 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -540 70 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -580 40 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} -540 40 0 1 {name=l12 lab=vss}
T {Tail, two bias fingers: 10 uA} -700 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -480 0 0 {name=M3
l=8u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=21.36u pd=21.36u"
}
C {devices/lab_pin.sym} -640 -450 0 0 {name=l13 lab=midp}
C {devices/lab_pin.sym} -640 -510 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -680 -480 0 0 {name=l15 lab=pload}
C {devices/lab_pin.sym} -640 -480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -480 0 0 {name=M4
l=8u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=21.36u pd=21.36u"
}
C {devices/lab_pin.sym} -440 -450 0 0 {name=l17 lab=midn}
C {devices/lab_pin.sym} -440 -510 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -480 -480 0 0 {name=l19 lab=pload}
C {devices/lab_pin.sym} -440 -480 0 1 {name=l20 lab=vdd}
T {Loads, two 5/8 fingers: 6.25 uA} -700 -580 0 0 0.3 0.3 {}
T {saturated under the Vsg of M5 at every corner} -700 -550 0 0 0.3 0.3 {}
T {Second stage} -200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -480 0 0 {name=M5
l=1u
w=200u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=68p ad=68p ps=402.72u pd=402.72u"
}
C {devices/lab_pin.sym} -140 -450 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} -140 -510 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l23 lab=midp}
C {devices/lab_pin.sym} -140 -480 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -480 0 0 {name=M6
l=1u
w=200u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=68p ad=68p ps=402.72u pd=402.72u"
}
C {devices/lab_pin.sym} 60 -450 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 60 -510 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l27 lab=midn}
C {devices/lab_pin.sym} 60 -480 0 1 {name=l28 lab=vdd}
T {200/1, 30 uA: gm 0.44 mS} -200 -580 0 0 0.3 0.3 {}
T {second pole near 2 MHz in 33 pF} -200 -550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 40 0 0 {name=M7
l=8u
w=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.16p ad=8.16p ps=48.68u pd=48.68u"
}
C {devices/lab_pin.sym} -140 10 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} -140 70 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -180 40 0 0 {name=l31 lab=ib}
C {devices/lab_pin.sym} -140 40 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 40 0 0 {name=M8
l=8u
w=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.16p ad=8.16p ps=48.68u pd=48.68u"
}
C {devices/lab_pin.sym} 60 10 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 60 70 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} 60 40 0 1 {name=l36 lab=vss}
T {Sinks, six times the bias diode: 30 uA} -200 110 0 0 0.3 0.3 {}
T {L 8 um for output resistance} -200 140 0 0 0.3 0.3 {}
T {Miller RC} 240 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 280 -260 0 0 {name=C1
model=cap_cmim
w=44.72e-6
l=44.72e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -290 0 0 {name=l37 lab=millerp}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l38 lab=outp}
C {sg13g2_pr/rppd.sym} 280 -140 0 0 {name=R1
w=1e-06
l=7.5e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l39 lab=millerp}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l40 lab=midp}
C {sg13g2_pr/cap_cmim.sym} 440 -260 0 0 {name=C2
model=cap_cmim
w=44.72e-6
l=44.72e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -290 0 0 {name=l41 lab=millern}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l42 lab=outn}
C {sg13g2_pr/rppd.sym} 440 -140 0 0 {name=R2
w=1e-06
l=7.5e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l43 lab=millern}
C {devices/lab_pin.sym} 440 -110 0 0 {name=l44 lab=midn}
T {3 pF: GBW above 2 MHz at ss, 85 C} 240 -70 0 0 0.3 0.3 {}
T {19 kOhm: zero near the load pole} 240 -40 0 0 0.3 0.3 {}
T {bottom plates on the outputs} 240 -10 0 0 0.3 0.3 {}
T {Common-mode sense} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 660 -260 0 0 {name=R3
w=5e-07
l=0.00389
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 -290 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l46 lab=sense}
C {sg13g2_pr/rppd.sym} 820 -260 0 0 {name=R4
w=5e-07
l=0.00389
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l48 lab=sense}
C {sg13g2_pr/cap_cmim.sym} 660 -140 0 0 {name=C3
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l49 lab=sense}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l50 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 820 -140 0 0 {name=C4
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l51 lab=sense}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l52 lab=outn}
T {2 MOhm each: keeps the DC gain} 620 -70 0 0 0.3 0.3 {}
T {1 pF across each: lead in the CM loop} 620 -40 0 0 0.3 0.3 {}
T {CMFB error amplifier} 1000 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -480 0 0 {name=M13
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 1060 -450 0 0 {name=l53 lab=pload}
C {devices/lab_pin.sym} 1060 -510 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l55 lab=pload}
C {devices/lab_pin.sym} 1060 -480 0 1 {name=l56 lab=vdd}
T {Diode, 0.4 of a load: 2.5 uA} 1000 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -200 0 0 {name=M11
l=16u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=9.36u pd=9.36u"
}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l57 lab=pload}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l58 lab=cmtail}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l59 lab=sense}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -200 0 0 {name=M12
l=16u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1260 -230 0 0 {name=l61 lab=midp}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l62 lab=cmtail}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -200 0 0 {name=M14
l=16u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l65 lab=midn}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l66 lab=cmtail}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l68 lab=vss}
T {L 16 um: CM crossover a third of the DM one} 1000 -120 0 0 0.3 0.3 {}
T {M12, M14 take 1.25 uA from the first stage} 1000 -90 0 0 0.3 0.3 {}
T {and all of the tail while the outputs are low} 1000 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 40 0 0 {name=M10
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 1160 10 0 0 {name=l69 lab=cmtail}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l71 lab=ib}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l72 lab=vss}
T {One bias finger: 5 uA} 1000 110 0 0 0.3 0.3 {}
T {Bias diode} -1000 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 40 0 0 {name=M0
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} -940 10 0 0 {name=l73 lab=ib}
C {devices/lab_pin.sym} -940 70 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} -980 40 0 0 {name=l75 lab=ib}
C {devices/lab_pin.sym} -940 40 0 1 {name=l76 lab=vss}
T {4/8: 5 uA at 0.37 V overdrive} -1000 110 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1000 -540 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1000 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1000 -480 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -1000 -450 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -1000 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 -390 0 0 {name=p8 lab=vss}
