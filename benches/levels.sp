TIMBEL levels: supply ripple on vcm, gf, the wells and vc, with the integrator held
.param vdiff=-0.7
.csparam vddval={vdd}

vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 5u
rbias vdd ibias 20meg
cbias ibias 0 2p
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd 0 bias
vl2 ib2 0 1
vl4 ib4 0 1
vl5 ib5 0 1
vl6 ib6 0 1
vl7 ib7 0 1
vl8 ib8 0 1

* integrator outputs held about vcm, summing nodes through the multiplier's resistance
ecm cm 0 vcm 0 1
vhold intp intn {vdiff}
eintn intn cm intp cm -1
rsump sump cm 10meg
rsumn sumn cm 10meg
x1 intp intn sump sumn gtune ivc gfbuf gf well ib3 vdd 0 vcshift

* gates of the filters, their wells, and the limiter at balance
cgtune gtune 0 100p
cgf gf 0 100p
cwell well 0 20p
xl cm cm gatep gaten gfbuf ivc ib1 vdd 0 limiter

.control
set num_threads=1
op
let vc_v = v(gf) - v(gtune)
let vcm_v = v(vcm)
let gf_v = v(gf)
let well_v = v(well)
echo "vc_v = $&vc_v"
echo "vcm_v = $&vcm_v"
echo "gf_v = $&gf_v"
echo "well_v = $&well_v"
set vcop = $&vc_v

* ripple per volt of supply, 100 Hz to 100 kHz, with the bias pin's source
* and then with that source's 20 MOhm taken away, which leaves the IP's share
foreach rsource 20e6 1e15
  alter rbias = $rsource
  set source = pin
  if $rsource > 1e9
    set source = ip
  end
  ac dec 20 100 100k
  let rvcm = 1e3*mag(v(vcm))
  let rgf = 1e3*mag(v(vcm) - v(gf))
  let rwell = 1e3*mag(v(well) - v(vcm))
  let rvc = 1e3*mag(v(gf) - v(gtune))
  let rvcpct = 0.1*rvc/$vcop
  let vcm_mv = vecmax(rvcm)
  let gf_mv = vecmax(rgf)
  let well_mv = vecmax(rwell)
  let vc_mv = vecmax(rvc)
  let vc_pct = vecmax(rvcpct)
  echo "vcm_mv_per_v_$source = $&vcm_mv"
  echo "vcm_gf_mv_per_v_$source = $&gf_mv"
  echo "well_vcm_mv_per_v_$source = $&well_mv"
  echo "vc_mv_per_v_$source = $&vc_mv"
  echo "vc_pct_per_v_$source = $&vc_pct"
  meas ac vcm3k find rvcm at=3k
  meas ac gf3k find rgf at=3k
  meas ac vc3k find rvc at=3k
  meas ac vcm10k find rvcm at=10k
  meas ac gf10k find rgf at=10k
  meas ac vc10k find rvc at=10k
  echo "vcm_3k_$source = $&vcm3k"
  echo "vcm_gf_3k_$source = $&gf3k"
  echo "vc_3k_$source = $&vc3k"
  echo "vcm_10k_$source = $&vcm10k"
  echo "vcm_gf_10k_$source = $&gf10k"
  echo "vc_10k_$source = $&vc10k"
end
.endc
.end
