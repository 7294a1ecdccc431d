TIMBEL model fit: multiplier output current against the reference at full gate drive
.include header.spice
.include cells.spice

.param vc=0.3
.csparam vc={vc}

vdd vdd 0 {vdd}
ibias vdd ibias 5u
cbias ibias 0 2p
xbias ibias i1 i2 i3 i4 i5 i6 i7 i8 vcm ghigh nw vdd 0 bias
vl1 i1 0 1
vl2 i2 0 1
vl3 i3 0 1
vl4 i4 0 1
vl5 i5 0 1
vl6 i6 0 1
vl7 i7 0 1
vl8 i8 0 1

* summing nodes and reference about vcm, gates as the limiter drives them
ecm cm 0 vcm 0 1
vap ap cm 0
van an cm 0
vdiff dp 0 0
exp xp cm dp 0 0.5
exn xn cm dp 0 -0.5
vgp gp ghigh {-vc}
vgn gn ghigh 0
x1 ap an xp xn gp gn nw multiplier

.control
dc vdiff -0.3 0.3 0.01
let iout = i(vap) - i(van)
meas dc i_pos find iout at=0.3
meas dc i_neg find iout at=-0.3
meas dc i_zero find iout at=0
let multiplier_gain = (i_pos - i_neg)/(0.6*vc)
let multiplier_offset = i_zero
echo "multiplier_gain = $&multiplier_gain"
echo "multiplier_offset = $&multiplier_offset"
.endc
.end
