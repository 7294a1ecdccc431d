v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Soft limiter. The output pair steers ivc, which vcshift makes equal to vc / R1, through resistors matched to R1,} -300 -900 0 0 0.3 0.3 {}
T {so the outputs swing between high (gfbuf) and gfbuf - vc, with no logic edges.} -300 -870 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MT_d lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MT_g lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MT_s lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MT_b lab=vss}
T {tail 5 uA} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=M1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=20.68u pd=20.68u"
}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l_M1_d lab=a1n}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l_M1_g lab=inp}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l_M1_s lab=tail}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l_M1_b lab=vss}
T {wide pair, gain 14 into 200k} 140 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=M2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=20.68u pd=20.68u"
}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l_M2_d lab=a1p}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l_M2_g lab=inn}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l_M2_s lab=tail}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l_M2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -250 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l_M3_d lab=d3}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l_M3_g lab=a1p}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l_M3_s lab=ivc}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l_M3_b lab=vss}
T {output pair, steers ivc} 640 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -250 0 0 {name=M4
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l_M4_d lab=d4}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l_M4_g lab=a1n}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l_M4_s lab=ivc}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l_M4_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=MP3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l_MP3_d lab=d3}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l_MP3_g lab=d3}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l_MP3_s lab=vdd}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l_MP3_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MP3O
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l_MP3O_d lab=e3}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l_MP3O_g lab=d3}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l_MP3O_s lab=vdd}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l_MP3O_b lab=vdd}
T {folds up} 840 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=MP4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l_MP4_d lab=d4}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l_MP4_g lab=d4}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l_MP4_s lab=vdd}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l_MP4_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=MP4O
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l_MP4O_d lab=e4}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l_MP4O_g lab=d4}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l_MP4O_s lab=vdd}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l_MP4O_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MN3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l_MN3_d lab=e3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l_MN3_g lab=e3}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l_MN3_s lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l_MN3_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN3O
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l_MN3O_d lab=outp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_MN3O_g lab=e3}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l_MN3O_s lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_MN3O_b lab=vss}
T {sinks from outp} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l_MN4_d lab=e4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MN4_g lab=e4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_MN4_s lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l_MN4_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MN4O
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l_MN4O_d lab=outn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l_MN4O_g lab=e4}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l_MN4O_s lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l_MN4O_b lab=vss}
T {sinks from outn} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -650 0 0 {name=RL1
w=0.5e-6
l=385e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -680 0 0 {name=l_RL1_p lab=vdd}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l_RL1_m lab=a1n}
T {200k loads, 1 V at full steering} 220 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -650 0 0 {name=RL2
w=0.5e-6
l=385e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l_RL2_p lab=vdd}
C {devices/lab_pin.sym} 400 -620 0 0 {name=l_RL2_m lab=a1p}
C {sg13g2_pr/rppd.sym} 1900 -300 0 0 {name=RO1
w=0.5e-6
l=200e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l_RO1_p lab=high}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l_RO1_m lab=outp}
T {104k, the same strip as R1 in vcshift} 1920 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=RO2
w=0.5e-6
l=200e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l_RO2_p lab=high}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l_RO2_m lab=outn}
C {sg13g2_pr/cap_cpara.sym} 2300 -300 0 0 {name=W1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=l_W1_p lab=a1p}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=l_W1_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -300 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l_W2_p lab=a1n}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l_W2_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -300 0 0 {name=W3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2500 -330 0 0 {name=l_W3_p lab=outp}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l_W3_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -300 0 0 {name=W4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l_W4_p lab=outn}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l_W4_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -300 0 0 {name=W5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -330 0 0 {name=l_W5_p lab=d3}
C {devices/lab_pin.sym} 2700 -270 0 0 {name=l_W5_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -300 0 0 {name=W6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -330 0 0 {name=l_W6_p lab=d4}
C {devices/lab_pin.sym} 2800 -270 0 0 {name=l_W6_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -300 0 0 {name=W7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l_W7_p lab=e3}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l_W7_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=W8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l_W8_p lab=e4}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l_W8_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 -300 0 0 {name=W9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3100 -330 0 0 {name=l_W9_p lab=tail}
C {devices/lab_pin.sym} 3100 -270 0 0 {name=l_W9_m lab=vss}
C {devices/ipin.sym} -300 -700 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 -670 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -300 -640 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -300 -610 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -300 -580 0 0 {name=p_high lab=high}
C {devices/iopin.sym} -300 -550 0 0 {name=p_ivc lab=ivc}
C {devices/iopin.sym} -300 -520 0 0 {name=p_ib lab=ib}
C {devices/iopin.sym} -300 -490 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 -460 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -750 0 0 {name=MK3
l=12u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"
}
C {devices/lab_pin.sym} 1520 -780 0 1 {name=l_MK3_d1 lab=d3}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=l_MK3_g2 lab=ib}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l_MK3_s3 lab=vss}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l_MK3_b4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -750 0 0 {name=MK4
l=12u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"
}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l_MK4_d5 lab=d4}
C {devices/lab_pin.sym} 1680 -750 0 0 {name=l_MK4_g6 lab=ib}
C {devices/lab_pin.sym} 1720 -720 0 1 {name=l_MK4_s7 lab=vss}
C {devices/lab_pin.sym} 1720 -750 0 1 {name=l_MK4_b8 lab=vss}
T {bleeds of about 0.2 uA keep each mirror chain on when the output pair steers fully, so none cuts off at -40 C} 1440 -700 0 0 0.2 0.2 {}
