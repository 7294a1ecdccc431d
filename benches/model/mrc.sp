TIMBEL model fit: MRC unit conductances and channel capacitance against vc, gf and the well from the bias block
.include header.spice
.include cells.spice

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
ecm cm 0 vcm 0 1
vvc gf gtune 0.3

* signal conductance, 100 mV across the unit, summing side at vcm
vap ap cm 0
van an cm 0
vxp xp cm 0.05
vxn xn cm -0.05
xsignal ap an xp xn gtune gf well mrc

* sum of the device conductances and the channel capacitance, seen from the summing side
vsp sp cm 0.05 ac 0.5
vsn sn cm -0.05 ac -0.5
vdp dp cm 0
vdn dn cm 0
xsum sp sn dp dn gtune gf well mrc

.control
dc vvc 0.04 0.94 0.01
let vc = v(gf) - v(gtune)
let signal = (i(vap) - i(van))/0.1
let sum = (i(vsn) - i(vsp))/0.1
wrdata mrc_dc.txt vc signal sum

* channel capacitance in the middle of the window, where it varies by about 1%
op
ac lin 1 10k 10k
let mrc_c = imag(i(vsn) - i(vsp))/(2*pi*10k)
echo "mrc_c = $&mrc_c"
.endc
.end
