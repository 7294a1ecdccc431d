TIMBEL limiter: phase delay and swing at full input, and at a small input beside a 3-sigma input offset
* The offset source is 3 sigma of the input offset. The deck's DC sweep alone, over seeds 1 to 30 at tt, gives a sigma of 3.2 mV.
.param fin=10000 ampl=0.15 vc=0.3 offset=9.5m small=2m
.csparam fin={fin}
.csparam vc={vc}
.csparam offset={offset}
.csparam small={small}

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

ecm cm 0 vcm 0 1
vinp ip cm dc 0 sin({offset/2} {ampl} {fin})
vinn in cm dc 0 sin({-offset/2} {-ampl} {fin})
rinp ip inp 1k
rinn in inn 1k

* high level and tail current as vcshift gives them, gfbuf and vc / 104 kOhm
ehigh high 0 gf 0 1
iivc ivc 0 {vc/104k}
x1 inp inn gatep gaten high ivc ib1 vdd 0 limiter

* load, the multiplier
xm cm cm cm cm gatep gaten well multiplier

.control
set num_threads=1
let tstop = 5/fin
let tmax = 1/(fin*500)
tran $&tmax $&tstop
let vin = v(inp) - v(inn)
let vout = v(gaten) - v(gatep)
let t3 = 2.99/fin
let t4 = 4/fin
meas tran tin_rise when vin=0 rise=1 from=$&t3
meas tran tin_fall when vin=0 fall=1 from=$&t3
meas tran tout_rise when vout=0 rise=1 from=$&t3
meas tran tout_fall when vout=0 fall=1 from=$&t3
let delay_rise_ns = 1e9*(tout_rise - tin_rise)
let delay_fall_ns = 1e9*(tout_fall - tin_fall)
let phase_10k_deg = 360*fin*(tout_rise - tin_rise + tout_fall - tin_fall)/2
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "phase_10k_deg = $&phase_10k_deg"
meas tran vpp pp vout from=$&t3 to=$&t4
let swing_ratio = vpp/(2*vc)
echo "swing_ratio = $&swing_ratio"
meas tran top max v(gatep) from=$&t3 to=$&t4
let top_mv = 1e3*(top - v(high)[0])
echo "top_mv = $&top_mv"

* small input far from lock, peak differential, with the offset
let halfoffset = offset/2
let minushalfoffset = -offset/2
let halfsmall = small/2
let minushalfsmall = -small/2
alter @vinp[sin] = [ $&halfoffset $&halfsmall $&fin ]
alter @vinn[sin] = [ $&minushalfoffset $&minushalfsmall $&fin ]
tran $&tmax $&tstop
let vout = v(gaten) - v(gatep)
let t3 = 2.99/fin
let t4 = 4/fin
meas tran vsmall pp vout from=$&t3 to=$&t4
let small_ratio = vsmall/(2*vc)
echo "small_ratio = $&small_ratio"
let high_part = vout gt 0
meas tran duty avg high_part from=$&t3 to=$&t4
let small_duty_pct = 100*duty
echo "small_duty_pct = $&small_duty_pct"

* input-referred offset from a DC sweep, which sees the sources at their dc value of zero
dc vinp -20m 20m 0.05m
let vout = v(gaten) - v(gatep)
let vind = v(inp) - v(inn)
meas dc vzero find vind when vout=0
let input_offset_mv = 1e3*vzero
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
