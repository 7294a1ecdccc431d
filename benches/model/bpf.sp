TIMBEL model check: transistor biquad held at points across the vc window, AC response at each
.include header.spice
.include cells.spice
.include spice/bpf.spice
.include parameters.spice

.csparam window_low={window_low}
.csparam window_high={window_high}
.csparam points={points}

vdd vdd 0 {vdd}
ibias vdd ibias 5u
rbias vdd ibias 20meg
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd 0 bias

* gtune sits vc below the replica's gf
vgtune gtune gf dc {-window_low}

* differential input through the 10 kOhm source, common mode at vcm
ecm cm 0 vcm 0 1
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5
rinp sp inp 10k
rinn sn inn 10k

xdut inp inn outp outn gtune gf vcm well ib1 ib2 vdd 0 bpf
cloadp outp 0 5p
cloadn outn 0 5p

.nodeset v(vcm)={13/18*vdd} v(well)={14/18*vdd} v(outp)={13/18*vdd} v(outn)={13/18*vdd}

.control
* Where Newton and gmin stepping miss the operating point, a 5 ms
* pseudo-transient with the supplies ramped over 1 ms lets the bias replicas
* settle. ngspice's own short fallback left some points of an ff_cold run
* unsettled, with f0 up to 17% low. Source stepping is skipped, because it
* failed there every time and cost seconds a point.
optran 0 1 0 10u 5m 1m

* points spaced evenly in log vc from one end of the window to the other
let k = 0
while k < points
  let vc = window_low*(window_high/window_low)^(k/(points - 1))
  let minus_vc = -vc
  alter vgtune dc = $&minus_vc
  echo "vc_$&k = $&vc"
  ac dec 200 500 100k
  let h = v(outp) - v(outn)
  set file = bpf_{$&k}.txt
  wrdata $file h
  let k = k + 1
end
.endc
.end
