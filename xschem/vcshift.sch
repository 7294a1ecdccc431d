v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MB_d lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MB_g lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MB_s lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MB_b lab=vss}
T {5 uA reference} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT1
l=4u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.442p ad=0.442p ps=3.28u pd=3.28u"
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MT1_d lab=t1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MT1_g lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MT1_s lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MT1_b lab=vss}
T {tails 3.25 uA each, for a top clamp above 0.66 V at ss_hot} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MT2
l=4u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.442p ad=0.442p ps=3.28u pd=3.28u"
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MT2_d lab=t2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MT2_g lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MT2_s lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MT2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=M1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l_M1_d lab=d1}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l_M1_g lab=inp}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l_M1_s lab=t1}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l_M1_b lab=vss}
T {pair, long for matching} 140 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=M2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l_M2_d lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l_M2_g lab=inn}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l_M2_s lab=t2}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l_M2_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MP1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l_MP1_d lab=d1}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l_MP1_g lab=d1}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l_MP1_s lab=vdd}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MP2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l_MP2_d lab=n3}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l_MP2_g lab=d1}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l_MP2_s lab=vdd}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l_MP2_b lab=vdd}
T {mirror 1:1} 340 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3
l=4u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=5.44p ps=32.68u pd=32.68u"
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MN3_d lab=n3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN3_g lab=n3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MN3_s lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MN3_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN4
l=4u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=5.44p ps=32.68u pd=32.68u"
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MN4_d lab=setpoint}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MN4_g lab=n3}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MN4_s lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MN4_b lab=vss}
T {the steered current into the set point; W/L 16/4 for a low saturation voltage at the top of the window} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN5
l=4u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=5.44p ps=32.68u pd=32.68u"
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_MN5_d lab=ivc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_MN5_g lab=n3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_MN5_s lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MN5_b lab=vss}
T {the same current, the limiter's tail} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN6
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_MN6_d lab=setpoint}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MN6_g lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_MN6_s lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_MN6_b lab=vss}
T {floor, about 0.7 uA into the set point, vc 0.071 V at ff_cold (vcshift bench). MN7 puts three times that into ivc, so the limiter swings vc plus about 0.14 V and the detector keeps its drive at the bottom of the window.} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN7
l=5u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.306p ad=0.306p ps=2.48u pd=2.48u"
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_MN7_d lab=ivc}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MN7_g lab=ib}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_MN7_s lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_MN7_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNP
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_MNP_d lab=pb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MNP_g lab=ib}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MNP_s lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_MNP_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MPP
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 20 680 0 1 {name=l_MPP_d lab=pb}
C {devices/lab_pin.sym} -20 650 0 0 {name=l_MPP_g lab=pb}
C {devices/lab_pin.sym} 20 620 0 1 {name=l_MPP_s lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_MPP_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 650 0 0 {name=MPT
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"
}
C {devices/lab_pin.sym} 220 680 0 1 {name=l_MPT_d lab=tb}
C {devices/lab_pin.sym} 180 650 0 0 {name=l_MPT_g lab=pb}
C {devices/lab_pin.sym} 220 620 0 1 {name=l_MPT_s lab=vdd}
C {devices/lab_pin.sym} 220 650 0 1 {name=l_MPT_b lab=vdd}
T {buffer tail 2.5 uA} 140 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 420 680 0 1 {name=l_MB1_d lab=o1}
C {devices/lab_pin.sym} 380 650 0 0 {name=l_MB1_g lab=gf}
C {devices/lab_pin.sym} 420 620 0 1 {name=l_MB1_s lab=tb}
C {devices/lab_pin.sym} 420 650 0 1 {name=l_MB1_b lab=tb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 650 0 0 {name=MB2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 620 680 0 1 {name=l_MB2_d lab=dm}
C {devices/lab_pin.sym} 580 650 0 0 {name=l_MB2_g lab=gfbuf}
C {devices/lab_pin.sym} 620 620 0 1 {name=l_MB2_s lab=tb}
C {devices/lab_pin.sym} 620 650 0 1 {name=l_MB2_b lab=tb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MB3
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"
}
C {devices/lab_pin.sym} 620 870 0 1 {name=l_MB3_d lab=dm}
C {devices/lab_pin.sym} 580 900 0 0 {name=l_MB3_g lab=dm}
C {devices/lab_pin.sym} 620 930 0 1 {name=l_MB3_s lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l_MB3_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MB4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l_MB4_d lab=o1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l_MB4_g lab=dm}
C {devices/lab_pin.sym} 420 930 0 1 {name=l_MB4_s lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l_MB4_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MB5
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 820 870 0 1 {name=l_MB5_d lab=gfbuf}
C {devices/lab_pin.sym} 780 900 0 0 {name=l_MB5_g lab=o1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l_MB5_s lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l_MB5_b lab=vss}
T {sinks what the resistors do not take} 740 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 650 0 0 {name=MB6
l=4u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.38p ad=2.38p ps=14.68u pd=14.68u"
}
C {devices/lab_pin.sym} 820 680 0 1 {name=l_MB6_d lab=gfbuf}
C {devices/lab_pin.sym} 780 650 0 0 {name=l_MB6_g lab=pb}
C {devices/lab_pin.sym} 820 620 0 1 {name=l_MB6_s lab=vdd}
C {devices/lab_pin.sym} 820 650 0 1 {name=l_MB6_b lab=vdd}
T {pull-up 17.5 uA, feeds R1 and the limiter, 13.5 uA at most} 740 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 650 0 0 {name=MK1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"
}
C {devices/lab_pin.sym} 1120 680 0 1 {name=l_MK1_d lab=sumn}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l_MK1_g lab=sumn}
C {devices/lab_pin.sym} 1120 620 0 1 {name=l_MK1_s lab=inp}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l_MK1_b lab=well}
T {clamps across the integrator capacitors, wells on the MRC well level so that no junction opens past 0.35 V at the clamp} 1040 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 650 0 0 {name=MK2
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"
}
C {devices/lab_pin.sym} 1320 680 0 1 {name=l_MK2_d lab=inp}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l_MK2_g lab=inp}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l_MK2_s lab=sumn}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l_MK2_b lab=well}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 650 0 0 {name=MK3
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"
}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l_MK3_d lab=sump}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l_MK3_g lab=sump}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l_MK3_s lab=inn}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l_MK3_b lab=well}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 650 0 0 {name=MK4
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"
}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l_MK4_d lab=inn}
C {devices/lab_pin.sym} 1680 650 0 0 {name=l_MK4_g lab=inn}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l_MK4_s lab=sump}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l_MK4_b lab=well}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RD
w=0.5e-6
l=267e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l_RD_p lab=t1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l_RD_m lab=t2}
T {208k degeneration, vc slope 0.30 V/V} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -250 0 0 {name=R1
w=0.5e-6
l=200e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l_R1_p lab=gfbuf}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l_R1_m lab=setpoint}
T {104k: vc = (0.7 + 0 to 6.1 uA) x 104k at tt} 1120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CC
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l_CC_p lab=gfbuf}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l_CC_m lab=o1}
T {Miller 0.6 pF} 1020 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 0 0 {name=CG1
model=cap_cmim
w=81.6e-6
l=81.6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -280 0 0 {name=l_CG1_p lab=setpoint}
C {devices/lab_pin.sym} 1600 -220 0 0 {name=l_CG1_m lab=gfbuf}
C {sg13g2_pr/cap_cmim.sym} 1700 -250 0 0 {name=CG2
model=cap_cmim
w=81.6e-6
l=81.6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -280 0 0 {name=l_CG2_p lab=setpoint}
C {devices/lab_pin.sym} 1700 -220 0 0 {name=l_CG2_m lab=gfbuf}
T {30 pF with R1, a corner near 50 kHz. They return to gfbuf, so gf's ripple reaches gtune and vc stays still.} 1600 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -250 0 0 {name=W1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -280 0 0 {name=l_W1_p lab=gtune}
C {devices/lab_pin.sym} 1900 -220 0 0 {name=l_W1_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -250 0 0 {name=W2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -280 0 0 {name=l_W2_p lab=ivc}
C {devices/lab_pin.sym} 2000 -220 0 0 {name=l_W2_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -250 0 0 {name=W3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=l_W3_p lab=gfbuf}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l_W3_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -250 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -280 0 0 {name=l_W4_p lab=o1}
C {devices/lab_pin.sym} 2200 -220 0 0 {name=l_W4_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -250 0 0 {name=W5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2300 -280 0 0 {name=l_W5_p lab=d1}
C {devices/lab_pin.sym} 2300 -220 0 0 {name=l_W5_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -250 0 0 {name=W6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -280 0 0 {name=l_W6_p lab=n3}
C {devices/lab_pin.sym} 2400 -220 0 0 {name=l_W6_m lab=vss}
C {devices/ipin.sym} -300 -700 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 -670 0 0 {name=p_inn lab=inn}
C {devices/iopin.sym} -300 -640 0 0 {name=p_sump lab=sump}
C {devices/iopin.sym} -300 -610 0 0 {name=p_sumn lab=sumn}
C {devices/opin.sym} -300 -580 0 0 {name=p_gtune lab=gtune}
C {devices/iopin.sym} -300 -550 0 0 {name=p_ivc lab=ivc}
C {devices/opin.sym} -300 -520 0 0 {name=p_gfbuf lab=gfbuf}
C {devices/ipin.sym} -300 -490 0 0 {name=p_gf lab=gf}
C {devices/ipin.sym} -300 -475 0 0 {name=p_well lab=well}
C {devices/iopin.sym} -300 -460 0 0 {name=p_ib lab=ib}
C {devices/iopin.sym} -300 -430 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 -400 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -250 0 0 {name=CG3
model=cap_cmim
w=81.6e-6
l=81.6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l_CG3_p1 lab=setpoint}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l_CG3_m2 lab=gfbuf}
C {sg13g2_pr/cap_cpara.sym} 2500 -250 0 0 {name=W7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2500 -280 0 0 {name=l_W7_p3 lab=setpoint}
C {devices/lab_pin.sym} 2500 -220 0 0 {name=l_W7_m4 lab=vss}
T {gtune driver: two stages, class A, sinks and sources the charge of the tuned gates} 1050 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1100 0 0 {name=MD1
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"
}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l_MD1_d5 lab=drivertail}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l_MD1_g6 lab=pb}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l_MD1_s7 lab=vdd}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l_MD1_b8 lab=vdd}
T {tail 1.25 uA} 1060 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 1220 0 0 {name=MD2
l=5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"
}
C {devices/lab_pin.sym} 1270 1250 0 1 {name=l_MD2_d9 lab=driverfirst}
C {devices/lab_pin.sym} 1230 1220 0 0 {name=l_MD2_g10 lab=setpoint}
C {devices/lab_pin.sym} 1270 1190 0 1 {name=l_MD2_s11 lab=drivertail}
C {devices/lab_pin.sym} 1270 1220 0 1 {name=l_MD2_b12 lab=drivertail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1220 0 0 {name=MD3
l=5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"
}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l_MD3_d13 lab=drivermirror}
C {devices/lab_pin.sym} 1380 1220 0 0 {name=l_MD3_g14 lab=gtune}
C {devices/lab_pin.sym} 1420 1190 0 1 {name=l_MD3_s15 lab=drivertail}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l_MD3_b16 lab=drivertail}
T {pair W/L 3/5: gm near 4 uS for a 5 pF Miller cap} 1210 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1360 0 0 {name=MD4
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l_MD4_d17 lab=drivermirror}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l_MD4_g18 lab=drivermirror}
C {devices/lab_pin.sym} 1420 1390 0 1 {name=l_MD4_s19 lab=vss}
C {devices/lab_pin.sym} 1420 1360 0 1 {name=l_MD4_b20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1360 0 0 {name=MD5
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1270 1330 0 1 {name=l_MD5_d21 lab=driverfirst}
C {devices/lab_pin.sym} 1230 1360 0 0 {name=l_MD5_g22 lab=drivermirror}
C {devices/lab_pin.sym} 1270 1390 0 1 {name=l_MD5_s23 lab=vss}
C {devices/lab_pin.sym} 1270 1360 0 1 {name=l_MD5_b24 lab=vss}
T {mirror W/L 2/20: low gm, little offset} 1210 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1360 0 0 {name=MD6
l=2u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=13.6p ad=13.6p ps=80.68u pd=80.68u"
}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l_MD6_d25 lab=gtune}
C {devices/lab_pin.sym} 1580 1360 0 0 {name=l_MD6_g26 lab=driverfirst}
C {devices/lab_pin.sym} 1620 1390 0 1 {name=l_MD6_s27 lab=vss}
C {devices/lab_pin.sym} 1620 1360 0 1 {name=l_MD6_b28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1220 0 0 {name=MD7
l=4u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l_MD7_d29 lab=gtune}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=l_MD7_g30 lab=pb}
C {devices/lab_pin.sym} 1620 1190 0 1 {name=l_MD7_s31 lab=vdd}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l_MD7_b32 lab=vdd}
T {output 20 uA, W/L 40/2: its gm keeps the pole of 100 pF of MRC gates above the crossover} 1560 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 1290 0 0 {name=CD
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1750 1260 0 0 {name=l_CD_p33 lab=gtune}
C {devices/lab_pin.sym} 1750 1320 0 0 {name=l_CD_m34 lab=driverfirst}
T {5 pF Miller: 0.12 to 0.29 kOhm at 6 kHz, 4.3 to 5.6 kOhm at the peak (vcshift bench)} 1720 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -250 0 0 {name=W8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -280 0 0 {name=l_W8_p35 lab=drivertail}
C {devices/lab_pin.sym} 2600 -220 0 0 {name=l_W8_m36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -250 0 0 {name=W9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -280 0 0 {name=l_W9_p37 lab=driverfirst}
C {devices/lab_pin.sym} 2700 -220 0 0 {name=l_W9_m38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -250 0 0 {name=W10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -280 0 0 {name=l_W10_p39 lab=drivermirror}
C {devices/lab_pin.sym} 2800 -220 0 0 {name=l_W10_m40 lab=vss}
