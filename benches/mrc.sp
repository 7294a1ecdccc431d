MRC unit: differential conductance against the control voltage, gf and the well from the bias block
vdd vdd 0 {vdd}
ibias vdd ibias 5u
cbias ibias 0 2p
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd 0 bias
vl1 ib1 0 1
vl2 ib2 0 1
vl3 ib3 0 1
vl4 ib4 0 1
vl5 ib5 0 1
vl6 ib6 0 1
vl7 ib7 0 1
vl8 ib8 0 1

* the op-amps' summing nodes at vcm, 100 mV across the unit
ecm cm 0 vcm 0 1
vap ap cm 0
van an cm 0
vxp xp cm 0.05
vxn xn cm -0.05
vvc gf gtune 0.3
x1 ap an xp xn gtune gf well mrc

.control
set num_threads=1
dc vvc 0.05 0.9 0.01
let vc = v(gf) - v(gtune)
let g = (i(vap) - i(van))/0.1
let g_ns = abs(g)*1e9
meas dc g_100mv_ns find g_ns when vc=0.1
meas dc g_300mv_ns find g_ns when vc=0.3
meas dc g_600mv_ns find g_ns when vc=0.6
let beta_ua = 1e6*(g_600mv_ns - g_100mv_ns)*1e-9/0.5
echo "beta_ua_per_v2 = $&beta_ua"
.endc
.end
