TIMBEL pull-in: the integrator starts at one of its rails and the loop pulls in to fref
.include spice/bpf.spice
.include spice/allpass.spice
.include spice/pd.spice
.include spice/timbel.spice

* rail 0 starts the integrator at the low end of the vc window, rail 1 at the top
.param fref=8000 rail=0
* 1.5 V of integrator differential output is the rail, beyond the window's
* ends at about 1 V and past the clamps' knee.
.param vrail=1.5
.param vstart={(2*rail - 1)*vrail}
* power-up with the integrator preset at the rail, then its release
.param tpreset=0.3m trelease=50u
* A lock at up to 20 ms after the release needs 5 ms more to show it settled.
* The slowest, from the low rail at ss_hot, took about 17.5 ms in a design run.
.param tstop={tpreset + trelease + 23m}
.param ampl=0.15
.csparam fref={fref}
.csparam tstop={tstop}
.csparam tfree={tpreset + trelease}

vdd vdd 0 pwl(0 0 20u {vdd})
ibias vdd ibias 5u
rbias vdd ibias 20meg
cbias ibias 0 2p

* reference, 300 mV peak differential through 10 kOhm
ecm cm 0 vcm 0 1
vrefp rp cm sin(0 {ampl} {fref})
vrefn rn cm sin(0 {-ampl} {fref})
rrefp rp refp 10k
rrefn rn refn 10k

* slave input at its common mode through the source resistance
rsigp cm inp 10k
rsign cm inn 10k

xip inp inn outp outn refp refn vcm ibias vdd 0 timbel
cloadp outp 0 5p
cloadn outn 0 5p

* Integrator preset. Once the supply and the bias are up, from 60 us until
* tpreset, a bench current into the summing nodes holds the integrator's
* differential output at the rail, then it fades out over trelease. The run so
* starts from power-up with no operating point of the IP, which at ss_cold
* came from a pseudo-transient that left the integrator near the middle of the
* window. Held at the rail from the start of the ramp, the cold runs stopped
* within 25 us.
vpreset preset 0 pwl(0 0 60u 0 80u 1 {tpreset} 1 {tpreset + trelease} 0)
bpresetn 0 xip.xpd.sumn i = 5u*v(preset)*(v(xip.xpd.intp) - v(xip.xpd.intn) - {vstart})
bpresetp 0 xip.xpd.sump i = -5u*v(preset)*(v(xip.xpd.intp) - v(xip.xpd.intn) - {vstart})

.control
set num_threads=1
save v(xip.gf) v(xip.gtune)
let period = 1/fref
let tmax = period/100
* A transient that fails leaves no time vector, so the end time stays zero.
let tend = 0
tran $&tmax $&tstop 0 $&tmax uic
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "transient ended at $&tend s before its stop time"
  quit 1
end

* control voltage averaged over each reference period
let vcnode = v(xip.gf) - v(xip.gtune)
let nper = floor((tstop - tfree)/period)
let vcavg = vector(nper)
let k = 0
while k < nper
  let t1 = tfree + k*period
  let t2 = t1 + period
  meas tran vcp avg vcnode from=$&t1 to=$&t2
  let vcavg[k] = vcp
  let k = k + 1
end
let vcfinal = vcavg[nper-1]
let vcfirst = vcavg[0]
echo "vc_first_v = $&vcfirst"
echo "vc_final_v = $&vcfinal"

* lock time, the end of the last period outside 1 %
let last = 0
let k = 0
while k < nper
  let deviation = abs(vcavg[k] - vcfinal)
  if deviation > 0.01*vcfinal
    let last = k + 1
  end
  let k = k + 1
end
let first = nper - floor(5m/period)
let vcwindow = vcavg[first,nper-1]
let vc_pp_pct = 100*(vecmax(vcwindow) - vecmin(vcwindow))/vcfinal
echo "vc_pp_pct = $&vc_pp_pct"

* period averages for the datasheet's pull-in curve
let average_ms = 1e3*(vector(nper) + 0.5)*period
set tranplot = $curplot
setplot new
let time_ms = {$tranplot}.average_ms
let vc_v = {$tranplot}.vcavg
setscale time_ms
wrdata pullin_vc.txt vc_v
setplot $tranplot

* A lock inside the last 5 ms has no settled window behind it to show that
* the final value is final, so no lock time is printed and the row fails.
if last < first
  let lock_ms = 1e3*last*period
  echo "lock_ms = $&lock_ms"
else
  echo "no settled window after the last period outside 1 %"
end
.endc
.end
