TIMBEL model lock: master, all-pass and loop lock to the reference, then a held model slave gives f0 at the locked vc
.include parameters.spice
.include model/timbel.spice

.param fref=5000 ampl=0.15
* integrator differential output at the start, and the run's length
.param vstart=0 tstop=15m
.csparam fref={fref}
.csparam tstop={tstop}

vcm vcm 0 {vcm_v}
vgf gf 0 {gf_v}

* reference, 300 mV peak differential through 10 kOhm
vrefp rp vcm sin(0 {ampl} {fref})
vrefn rn vcm sin(0 {-ampl} {fref})
rrefp rp refp 10k
rrefn rn refn 10k

* slave input at its common mode through the source resistance
rsigp vcm inp 10k
rsign vcm inn 10k

xip inp inn outp outn refp refn vcm gf timbel_model
cloadp outp 0 5p
cloadn outn 0 5p

.ic v(xip.intp)={vcm_v + vstart/2} v(xip.intn)={vcm_v - vstart/2}
+ v(xip.sump)={vcm_v} v(xip.sumn)={vcm_v}

* held slave, set to the locked vc after the transient
vheld gf hgtune dc 0.3
vhinp hsp vcm dc 0 ac 0.5
vhinn hsn vcm dc 0 ac -0.5
rhinp hsp hinp 10k
rhinn hsn hinn 10k
nheld hinp hinn houtp houtn hgtune gf vcm model_bpf
chloadp houtp 0 5p
chloadn houtn 0 5p

.control
pre_osdi ./timbel.osdi
let period = 1/fref
let tmax = period/100
save v(xip.gtune) v(gf) v(houtp) v(houtn)
* A transient that fails leaves no time vector, so the end time stays zero.
let tend = 0
tran $&tmax $&tstop 0 $&tmax
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "transient ended at $&tend s before its stop time"
  quit 1
end

* control voltage averaged over each reference period
let vcnode = v(gf) - v(xip.gtune)
let nper = floor(tstop/period)
let vcavg = vector(nper)
let k = 0
while k < nper
  let t1 = k*period
  let t2 = t1 + period
  meas tran vcp avg vcnode from=$&t1 to=$&t2
  let vcavg[k] = vcp
  let k = k + 1
end
let vc_lock_v = vcavg[nper-1]
let vc_first_v = vcavg[0]
echo "vc_first_v = $&vc_first_v"
echo "vc_lock_v = $&vc_lock_v"

* lock time, the end of the last period outside 1 % of the final vc
let last = 0
let k = 0
while k < nper
  if abs(vcavg[k] - vc_lock_v) > 0.01*vc_lock_v
    let last = k + 1
  end
  let k = k + 1
end
let lock_ms = 1e3*last*period
echo "lock_ms = $&lock_ms"
* settled over the last 5 ms
let tail = floor(5m/period)
let vcwindow = vcavg[nper-tail,nper-1]
let vc_pp_pct = 100*(vecmax(vcwindow) - vecmin(vcwindow))/vc_lock_v
echo "vc_pp_pct = $&vc_pp_pct"

alter vheld dc = $&vc_lock_v
let fstart = fref/10
let fstop = fref*10
ac dec 200 $&fstart $&fstop
let h = v(houtp) - v(houtn)
wrdata held.txt h
.endc
.end
