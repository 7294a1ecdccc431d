TIMBEL model spectrum: the locked model slave passes a 300 mV tone at the reference, output over many periods
.include parameters.spice
.include model/timbel.spice

.param fref=5000 ampl=0.15
* settling from the middle of the window, then the periods of the spectrum
.param tsettle=15m periods=256
.csparam fref={fref}
.csparam tsettle={tsettle}
.csparam periods={periods}

vcm vcm 0 {vcm_v}
vgf gf 0 {gf_v}

* reference and signal, 300 mV peak differential through 10 kOhm
vrefp rp vcm sin(0 {ampl} {fref})
vrefn rn vcm sin(0 {-ampl} {fref})
rrefp rp refp 10k
rrefn rn refn 10k
vsigp sp vcm sin(0 {ampl} {fref})
vsign sn vcm sin(0 {-ampl} {fref})
rsigp sp inp 10k
rsign sn inn 10k

xip inp inn outp outn refp refn vcm gf timbel_model
cloadp outp 0 5p
cloadn outn 0 5p

.ic v(xip.intp)={vcm_v} v(xip.intn)={vcm_v} v(xip.sump)={vcm_v} v(xip.sumn)={vcm_v}

.control
pre_osdi ./timbel.osdi
* 256 points a period over a whole number of periods, so that every
* harmonic falls on a bin of the rectangular window
let period = 1/fref
let step = period/256
let tstop = tsettle + periods*period
let tstart = tsettle + step
save v(outp) v(outn) v(gf) v(xip.gtune)
let tend = 0
tran $&step $&tstop $&tstart $&step
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "transient ended at $&tend s before its stop time"
  quit 1
end
let vcnode = v(gf) - v(xip.gtune)
meas tran vc_mean_v avg vcnode
meas tran vc_pp pp vcnode
let vc_ripple_pct = 100*vc_pp/vc_mean_v
echo "vc_ripple_pct = $&vc_ripple_pct"
let out = v(outp) - v(outn)
linearize out
set specwindow = rectangular
fft out
let magnitude = mag(out)
wrdata spectrum.txt magnitude
.endc
.end
