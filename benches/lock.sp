TIMBEL lock: the whole IP locks to the reference, then a held slave copy gives AC, PSRR and noise
.include spice/bpf.spice
.include spice/allpass.spice
.include spice/pd.spice
.include spice/timbel.spice

.param fref=5000
.param period={1/fref}
.param tsettle=2m
* power-up with the control voltage preset, then its release
.param tpreset=0.3m trelease=50u
.param tstop={tpreset + trelease + tsettle + 5m}
.param ampl=0.15
* held 1 powers the held copy alone, held 0 runs the IP with the copy off
.param held=1
* integrator differential outputs of the running IP at the start and of the held copy
.param vcstart=0.3 vheld=0
* tones of the running IP
.param drive={held > 0.5 ? 0 : ampl}
* small-signal drive of the held copy, at its input or on its supply
.param signal=1 ripple=0
* The rows of supply rejection and noise are set at 3 and 10 kHz only.
.param extras={abs(fref - 5000) > 1 ? 1 : 0}
.csparam extras={extras}
.csparam fref={fref}
.csparam period={period}
.csparam tstop={tstop}
.csparam tfree={tpreset + trelease}
.csparam vddval={vdd}
* The held copy's operating point misses Newton iteration and comes from
* ngspice's pseudo-transient, run for 5 ms with the supplies ramped over 1 ms
* so that the bias replicas settle. Each analysis of the held copy follows a
* reset, because a second operating point from an old state did not converge,
* and the pseudo-transient is set again after each reset, which clears it.

* supplies, each circuit is dead while the other runs
vdd vdd 0 dc 0 pwl(0 0 20u {held > 0.5 ? 0 : vdd})
vhdd hvdd 0 dc {held > 0.5 ? vdd : 0} ac {ripple}
ibias vdd ibias {held > 0.5 ? 0 : 5u}
rbias vdd ibias 20meg
cbias ibias 0 2p
ihbias hvdd hibias {held > 0.5 ? 5u : 0}
rhbias hvdd hibias 20meg
chbias hibias 0 2p

* reference and signal, 300 mV peak differential through 10 kOhm, common mode at vcm
ecm cm 0 vcm 0 1
vrefp rp cm sin(0 {drive} {fref})
vrefn rn cm sin(0 {-drive} {fref})
rrefp rp refp 10k
rrefn rn refn 10k
vsigp sp cm sin(0 {drive} {fref} 0 0 30)
vsign sn cm sin(0 {-drive} {fref} 0 0 30)
rsigp sp inp 10k
rsign sn inn 10k

xip inp inn outp outn refp refn vcm ibias vdd 0 timbel
cloadp outp 0 5p
cloadn outn 0 5p

* Integrator preset. From the supply's ramp until tpreset a bench current into
* the summing nodes closes a loop on the IP's own control voltage and holds it
* at vcstart, then it fades out over trelease. The lock transient so starts
* from power-up with no operating point of the IP, which failed on most
* mismatch samples, and from a consistent state of its integrator.
vpreset preset 0 dc 0 pwl(0 1 {tpreset} 1 {tpreset + trelease} 0)
bpresetn 0 xip.xpd.sumn i = 5u*v(preset)*(v(xip.gf) - v(xip.gtune) - {vcstart})
bpresetp 0 xip.xpd.sump i = -5u*v(preset)*(v(xip.gf) - v(xip.gtune) - {vcstart})

* held slave copy with its own bias, vcm, gf replica and control-voltage shifter
xhbias hibias hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hvcm hgf hwell hvdd 0 bias
xhslave hinp hinn houtp houtn hgtune hgf hvcm hwell hib1 hib2 hvdd 0 bpf
xhshift hintp hintn hvcm hvcm hgtune hivc hgfbuf hgf hwell hib3 hvdd 0 vcshift
* the limiter's load on ivc, its two 104 kOhm at balance
rhivc hgfbuf hivc 52k
ehcm hcm 0 hvcm 0 1
vhold hintp hintn {vheld}
ehintn hintn hcm hintp hcm -1
vhinp hsp hcm dc 0 ac {signal/2}
vhinn hsn hcm dc 0 ac {-signal/2}
rhinp hsp hinp 10k
rhinn hsn hinn 10k
chloadp houtp 0 5p
chloadn houtn 0 5p

* The product of the held copy's vc and an AC carrier of zero DC value
* carries the operating point's vc into the AC data.
vcarrier carrier 0 dc 0 ac 1
bprobe hvcprobe 0 v = (v(hgf) - v(hgtune))*v(carrier)

* Starting guesses for the held copy's bias levels, whose operating point
* otherwise fell now and then to ngspice's pseudo-transient fallback and
* stopped short of settling.
.param hlevel={held > 0.5 ? vdd : 0}
.nodeset v(hvcm)={13/18*hlevel} v(hwell)={14/18*hlevel} v(houtp)={13/18*hlevel} v(houtn)={13/18*hlevel}

.control
set num_threads=1
set freference = $&fref
optran 1 0 0 10u 5m 1m

* Start search on the held copy. Its phase at fref in the middle of the
* window gives f0/fref for a bandpass of Q near 5, and f0 is close to
* proportional to vc. A second phase reading at that guess corrects it by
* the secant, so the transient starts near lock and needs only a few loop
* time constants to settle.
ac lin 1 $freference $freference
let h = v(houtp) - v(houtn)
let detune = (imag(h)/real(h))/5
let ratio = (detune + sqrt(detune*detune + 4))/2
set ratio0 = $&ratio
reset
optran 1 0 0 10u 5m 1m
dc vhold -1.5 1.5 0.02
set curveplot = $curplot
let hvc = v(hgf) - v(hgtune)
let vc_bottom = vecmin(hvc)
let vc_top = vecmax(hvc)
set vcbottom = $&vc_bottom
set vctop = $&vc_top
let vc_middle = hvc[75]
set vc0 = $&vc_middle
let vc_guess = vc_middle/$ratio0
if vc_guess < 1.001*vc_bottom
  let vc_guess = 1.001*vc_bottom
end
if vc_guess > 0.999*vc_top
  let vc_guess = 0.999*vc_top
end
set vc1 = $&vc_guess
meas dc vd_guess when hvc=$vc1
alterparam vheld = $&vd_guess
reset
optran 1 0 0 10u 5m 1m
ac lin 1 $freference $freference
let h = v(houtp) - v(houtn)
let detune = (imag(h)/real(h))/5
let ratio = (detune + sqrt(detune*detune + 4))/2
let vc_guess = $vc1
if abs(ratio - $ratio0) > 1e-3
  let vc_guess = $vc1 + (1 - ratio)*($vc1 - $vc0)/(ratio - $ratio0)
end
if vc_guess < 1.001*$vcbottom
  let vc_guess = 1.001*$vcbottom
end
if vc_guess > 0.999*$vctop
  let vc_guess = 0.999*$vctop
end
set vcstart = $&vc_guess
echo "vc_start_v = $vcstart"
setplot $curveplot
alterparam vcstart = $vcstart
alterparam vheld = 0
alterparam held = 0
reset

* lock transient
save v(xip.gf) v(xip.gtune) v(outp) v(outn) v(sp) v(sn) i(vdd)
* A transient that fails leaves no time vector, so the end time stays zero.
setplot const
let tend = 0
let tmax = period/100
tran $&tmax $&tstop 0 $&tmax uic
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "transient ended at $&tend s before its stop time"
  quit 1
end

* control voltage averaged over each reference period
let vcnode = v(xip.gf) - v(xip.gtune)
let nper = floor((tstop - tfree)/period)
let k = nper - 1
let vcavg = vector(nper)
while k >= 0
  let t1 = tfree + k*period
  let t2 = t1 + period
  meas tran vcp avg vcnode from=$&t1 to=$&t2
  let vcavg[k] = vcp
  let k = k - 1
end
let vclock = vcavg[nper-1]
let first = nper - floor(5m/period)
let vcwindow = vcavg[first,nper-1]
let vc_pp_pct = 100*(vecmax(vcwindow) - vecmin(vcwindow))/vclock
let vc_start_err_pct = 100*(vcavg[0] - vclock)/vclock
echo "vc_lock_v = $&vclock"
echo "vc_start_err_pct = $&vc_start_err_pct"
echo "vc_pp_pct = $&vc_pp_pct"

* Loop time constant from the settling of the period averages, where the
* start error is large enough to read above the last wiggle
let settle_error = abs(vcavg - vclock)
let e1 = settle_error[1]
if e1 > 1e-3*vclock
  let k = 2
  let k2 = 0
  while k < first
    if k2 = 0
      if settle_error[k] < e1/4
        let k2 = k
      end
    end
    let k = k + 1
  end
  if k2 > 0
    let loop_tau_ms = 1e3*(k2 - 1)*period/ln(e1/settle_error[k2])
    echo "loop_tau_ms = $&loop_tau_ms"
  end
end

* running slave THD, phase and supply power over the last period
fourier $&fref v(outp,outn) v(sp,sn)
let thd_db = 20*log10(thd11/100)
echo "thd_db = $&thd_db"
let harmonics = fourier11[1]
let hd2_db = 20*log10(harmonics[2]/harmonics[1])
let hd3_db = 20*log10(harmonics[3]/harmonics[1])
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
let output_phases = fourier11[2]
let source_phases = fourier12[2]
let running_phase = (output_phases[1] - source_phases[1])*pi/180
set runningphase = $&running_phase
let tp0 = tstop - period
meas tran vcripple pp vcnode from=$&tp0 to=$&tstop
let vc_ripple_pct = 100*vcripple/vclock
echo "vc_ripple_pct = $&vc_ripple_pct"
let tp1 = tstop - 10*period
meas tran isupply avg i(vdd) from=$&tp1 to=$&tstop
let power_mw = -isupply*vddval*1e3
echo "power_mw = $&power_mw"
set vctarget = $&vclock
set tranplot = $curplot

* hold the copy at the locked control voltage, found on the curve of the search
setplot $curveplot
destroy $tranplot
meas dc vdheld when hvc=$vctarget
alterparam vheld = $&vdheld
alterparam held = 1
reset
optran 1 0 0 10u 5m 1m
save all
let fstart = $freference/10
let fstop = $freference*10
ac dec 200 $&fstart $&fstop
let h = v(houtp) - v(houtn)
let vc_held_v = real(v(hvcprobe)[0])
let vc_held_err_mv = 1e3*(vc_held_v - $vctarget)
echo "vc_held_v = $&vc_held_v"
echo "vc_held_err_mv = $&vc_held_err_mv"

* A held copy away from the running IP's control voltage would measure another
* filter, so its AC data, supply rejection and noise follow only when the two
* agree within 1 mV.
if abs(vc_held_err_mv) < 1
  wrdata held_ac.txt h
else
  echo "held copy at another control voltage than the running IP"
  quit 0
end

* The running slave's phase at fref against the held copy's gives the centre
* of the running slave for its 300 mV tone, which the post script works out.
* It moves from the held copy's f0 by the slave's large-signal shift and, with
* mismatch, by the mismatch between the two slaves.
let kref = 200
if abs(real(frequency[kref])/fref - 1) > 1e-6
  echo "the held sweep has no point at fref"
  quit 1
end
let phase_shift = $runningphase - ph(h[kref])
while phase_shift > pi
  let phase_shift = phase_shift - 2*pi
end
while phase_shift < -pi
  let phase_shift = phase_shift + 2*pi
end
let phase_shift_deg = phase_shift*180/pi
echo "running_phase_shift_deg = $&phase_shift_deg"
echo "phase_shift_rad $&phase_shift" > running_phase.txt
if extras < 0.5
  quit 0
end

* Supply rejection and output noise from one noise analysis, whose input is
* the copy's supply. Its gain from that input is the supply's path to the
* differential output, through every supply path of the copy.
reset
optran 1 0 0 10u 5m 1m
noise v(houtp,houtn) vhdd dec 100 100 100k
* The spectrum is the plot before the totals.
setplot previous
let psr = db(onoise_spectrum/inoise_spectrum)
let psrr_db = -vecmax(psr)
echo "psrr_db = $&psrr_db"
let points = length(frequency)
let k = 0
let psrr10k_db = 0
while k < points - 1
  if frequency[k] <= 10k
    if frequency[k+1] > 10k
      let w = (10k - frequency[k])/(frequency[k+1] - frequency[k])
      let psrr10k_db = -(psr[k] + w*(psr[k+1] - psr[k]))
    end
  end
  let k = k + 1
end
echo "psrr10k_db = $&psrr10k_db"

* Output noise from f0/2 to 2 f0, summed from the spectrum by the trapezoid
* rule, with the band's edges interpolated. ngspice's own onoise_total reads
* NaN here while every point of the spectrum is finite.
let flow = $freference/2
let fhigh = $freference*2
let density = onoise_spectrum*onoise_spectrum
let noise_power = 0
let k = 0
while k < points - 1
  let f1 = frequency[k]
  let f2 = frequency[k+1]
  if f2 > flow
    if f1 < fhigh
      let d1 = density[k]
      let d2 = density[k+1]
      let slope = (d2 - d1)/(f2 - f1)
      if f1 < flow
        let d1 = d1 + slope*(flow - f1)
        let f1 = flow
      end
      if f2 > fhigh
        let d2 = d1 + slope*(fhigh - f1)
        let f2 = fhigh
      end
      let noise_power = noise_power + (d1 + d2)*(f2 - f1)/2
    end
  end
  let k = k + 1
end
let noise_uv = 1e6*sqrt(noise_power)
echo "noise_uv = $&noise_uv"
let dr_db = 20*log10(0.212/sqrt(noise_power))
echo "dr_db = $&dr_db"
.endc
.end
