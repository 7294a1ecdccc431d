TIMBEL model fit: limiter output against its input at the multiplier's load
.include header.spice
.include cells.spice

.param vc=0.3
.csparam vc={vc}

vdd vdd 0 {vdd}
ibias vdd ibias 5u
cbias ibias 0 2p
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd 0 bias
vl2 ib2 0 1
vl3 ib3 0 1
vl4 ib4 0 1
vl5 ib5 0 1
vl6 ib6 0 1
vl7 ib7 0 1
vl8 ib8 0 1

* high level and tail current as vcshift gives them, gfbuf and vc / 104 kOhm
ecm cm 0 vcm 0 1
vin inp cm 0
einn inn cm inp cm -1
ehigh high 0 gf 0 1
iivc ivc 0 {vc/104k}
x1 inp inn gatep gaten high ivc ib1 vdd 0 limiter
xm cm cm cm cm gatep gaten well multiplier

.control
dc vin -0.03 0.03 0.0005
let vind = v(inp) - v(inn)
let steer = (v(gaten) - v(gatep))/vc
wrdata limiter_dc.txt vind steer
.endc
.end
