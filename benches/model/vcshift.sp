TIMBEL model fit: control voltage and clamp current against the integrator output, gf from the replica
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
ibias vdd ibias 5u
cbias ibias 0 2p
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd 0 bias
vl2 ib2 0 1
vl4 ib4 0 1
vl5 ib5 0 1
vl6 ib6 0 1
vl7 ib7 0 1
vl8 ib8 0 1

* integrator outputs about vcm, summing nodes through the multiplier's resistance
ecm cm 0 vcm 0 1
vdiff intp intn 0
eintn intn cm intp cm -1
rsump sump cm 10meg
rsumn sumn cm 10meg
x1 intp intn sump sumn gtune ivc gfbuf gf well ib3 vdd 0 vcshift

* loads, the gates of the filters and the limiter at balance
cgtune gtune 0 100p
cgf gf 0 100p
xl cm cm gatep gaten gfbuf ivc ib1 vdd 0 limiter

.control
op
let gf_v = v(gf)
let vcm_v = v(vcm)
echo "gf_v = $&gf_v"
echo "vcm_v = $&vcm_v"

* The clamp current flows from intp through the clamp into sumn and on to cm.
dc vdiff -2 2 0.02
let vd = v(intp) - v(intn)
let vc = v(gf) - v(gtune)
let clamp_voltage = v(intp) - v(sumn)
let clamp_current = (v(sumn) - v(cm))/10meg
wrdata vcshift_dc.txt vd vc clamp_voltage clamp_current
.endc
.end
