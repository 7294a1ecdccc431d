TIMBEL multiplier: output current against reference voltage and gate drive
.param vc=0.3
.csparam vc={vc}

* wells, vcm and the high gate level from the bias block, as in the IP
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias i1 i2 i3 i4 i5 i6 i7 i8 vcm ghigh nw vdd 0 bias
vap ap 0 {0.7212*vdd}
van an 0 {0.7212*vdd}
vcmref cmref 0 {0.7212*vdd}
vdiff dp 0 0
exp xp cmref dp 0 0.5
exn xn cmref dp 0 -0.5
vgp gp ghigh {-vc}
vgn gn ghigh 0
x1 ap an xp xn gp gn nw multiplier

.control
set num_threads=1
dc vdiff -0.3 0.3 0.01
let iout = i(vap) - i(van)
meas dc i_pos find iout at=0.3
meas dc i_neg find iout at=-0.3
meas dc i_zero find iout at=0
let gain_na_per_v2 = 1e9*(i_pos - i_neg)/(0.6*vc)
let offset_pa = 1e12*i_zero
echo "gain_na_per_v2 = $&gain_na_per_v2"
echo "offset_pa = $&offset_pa"
.endc
.end
