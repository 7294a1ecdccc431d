TIMBEL vcshift: control voltage against the integrator output, window and clamps, gf from the replica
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
igtprobe 0 gtune dc 0 ac 0
vivc ivc ivcx 0
xl cm cm gatep gaten gfbuf ivcx ib1 vdd 0 limiter

.control
set num_threads=1
op
let offset_mv = 1e3*(v(gfbuf) - v(gf))
echo "gfbuf_offset_mv = $&offset_mv"
let driver_offset_mv = 1e3*(v(gtune) - v(x1.setpoint))
echo "driver_offset_mv = $&driver_offset_mv"
let supply_ua = -1e6*i(vdd)
echo "supply_ua = $&supply_ua"

* gtune driver's output impedance at twice 3 and 10 kHz, its peak shows the phase margin
alter igtprobe ac = 1
ac dec 20 100 10meg
let zgt = mag(v(gtune))
meas ac gtune_zout_6k_ohm find zgt at=6k
meas ac gtune_zout_20k_ohm find zgt at=20k
let gtune_zout_peak_ohm = vecmax(zgt)
echo "gtune_zout_peak_ohm = $&gtune_zout_peak_ohm"

dc vdiff -2 2 0.01
let vc = v(gf) - v(gtune)
* the window curve for the datasheet
wrdata window.txt vc
meas dc vc_low_v find vc at=-2
meas dc vc_high_v find vc at=2
meas dc vc_mid_v find vc at=0
* integrator outputs 0.5 V either side of vcm
meas dc vc_minus1_v find vc at=-1
meas dc vc_plus1_v find vc at=1
meas dc gtune_high_v find v(gtune) at=2
* the driver's tracking error shows where its output leaves saturation
let driver_error = 1e3*(v(gtune) - v(x1.setpoint))
meas dc driver_error_660mv_mv find driver_error when vc=0.66
meas dc driver_error_top_mv find driver_error at=2
let ivcr = abs(i(vivc))*104k/vc
meas dc ivc_ratio_mid find ivcr at=0
let slope = deriv(vc)
meas dc slope_mid find slope at=0
let clamp = 1e9*(abs(v(sump) - v(cm)) + abs(v(sumn) - v(cm)))/10meg
meas dc clamp_leak_na find clamp at=-1
meas dc clamp_end_na find clamp at=-2
.endc
.end
