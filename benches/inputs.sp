TIMBEL inputs: differential impedance of inp/inn and refp/refn, and output noise, with vc held where the slave's f0 is the centre
.include spice/bpf.spice
.include spice/allpass.spice
.include spice/pd.spice
.include spice/timbel.spice

.param centre=5000
* integrator differential output, which the hold below sets
.param vdhold=0
* AC drive of one input pair at a time
.param signal=1 reference=0
.csparam centre={centre}

vdd vdd 0 {vdd}
ibias vdd ibias 5u
rbias vdd ibias 20meg
cbias ibias 0 2p

* both inputs through 10 kOhm on each side, common mode at vcm
ecm cm 0 vcm 0 1
vrefp rp cm dc 0 ac {reference/2}
vrefn rn cm dc 0 ac {-reference/2}
rrefp rp refp 10k
rrefn rn refn 10k
vsigp sp cm dc 0 ac {signal/2}
vsign sn cm dc 0 ac {-signal/2}
rsigp sp inp 10k
rsign sn inn 10k

xip inp inn outp outn refp refn vcm ibias vdd 0 timbel
cloadp outp 0 5p
cloadn outn 0 5p

* Control voltage hold. A bench drive into the summing nodes closes a loop on
* the integrator's differential output, as the pull-in bench's preset does.
* The control voltage follows through vcshift as in the running IP, and the
* integrator keeps its capacitors' feedback, so its inputs stay a virtual
* ground for the multiplier. A loop on vc itself, through vcshift, left the
* pseudo-transient with no solution. The drive comes through 10 MOhm from a
* level bounded about vcm, so that it stays small while the IP powers up.
bholdn holdn 0 v = v(vcm) + 0.5*tanh(10*(v(xip.xpd.intp) - v(xip.xpd.intn) - {vdhold}))
bholdp holdp 0 v = v(vcm) - 0.5*tanh(10*(v(xip.xpd.intp) - v(xip.xpd.intn) - {vdhold}))
rholdn holdn xip.xpd.sumn 10meg
rholdp holdp xip.xpd.sump 10meg

* The products of vc and of the integrator's output with an AC carrier of zero
* DC value carry the operating point's values into the AC data.
vcarrier carrier 0 dc 0 ac 1
bvc vcprobe 0 v = (v(xip.gf) - v(xip.gtune))*v(carrier)
bvd vdprobe 0 v = (v(xip.xpd.intp) - v(xip.xpd.intn))*v(carrier)

.control
set num_threads=1
set centre = $&centre

* Secant search on the integrator's output for the slave's phase at the
* centre. For a bandpass of Q near 5 the phase gives f0/centre, and f0 is
* close to proportional to vc, which the first step scales by that ratio at
* about 0.3 V of vc per volt of integrator output. Every operating point comes
* from ngspice's pseudo-transient after a reset, as the lock bench's do, and
* the hold's own reading shows that it did.
set vda = 0
alterparam vdhold = $vda
reset
optran 1 0 0 10u 5m 1m
setplot const
let vdnow = 1e3
ac lin 1 $centre $centre
let vdnow = real(v(vdprobe))
if abs(vdnow - $vda) > 1m
  echo "the hold missed $vda V of integrator output"
  quit 1
end
let h = v(outp) - v(outn)
let detune = (imag(h)/real(h))/5
let ratio = (detune + sqrt(detune*detune + 4))/2
set ratioa = $&ratio
let vc_now = real(v(vcprobe))
let vd_next = $vda + (vc_now/ratio - vc_now)/0.3
set vdb = $&vd_next
set found = 0
repeat 8
  if $vdb < -1
    set vdb = -1
  end
  if $vdb > 1
    set vdb = 1
  end
  echo "search step at $vdb V of integrator output"
  alterparam vdhold = $vdb
  reset
  optran 1 0 0 10u 5m 1m
  setplot const
  let vdnow = 1e3
  ac lin 1 $centre $centre
  let vdnow = real(v(vdprobe))
  if abs(vdnow - $vdb) > 1m
    echo "the hold missed $vdb V of integrator output"
    quit 1
  end
  let h = v(outp) - v(outn)
  let detune = (imag(h)/real(h))/5
  let ratio = (detune + sqrt(detune*detune + 4))/2
  if abs(ratio - 1) < 1e-4
    set found = 1
    break
  end
  let vc_now = real(v(vcprobe))
  let vd_next = $vdb + (vc_now/ratio - vc_now)/0.3
  if abs(ratio - $ratioa) > 1e-6
    let vd_next = $vdb + (1 - ratio)*($vdb - $vda)/(ratio - $ratioa)
  end
  set vda = $vdb
  set ratioa = $&ratio
  set vdb = $&vd_next
end
* The integrator's output stays within 1 V, where the vc window ends and the
* hold has current to spare. Past the window's ends the phase stops moving, and
* the search ends here with no figure.
if $found = 0
  echo "no control voltage puts the slave's f0 on $centre Hz"
  quit 1
end
let f0_residual_pct = 100*(ratio - 1)
let vc_lock_v = real(v(vcprobe))
echo "vc_lock_v = $&vc_lock_v"
set vclock = $&vc_lock_v
echo "f0_residual_pct = $&f0_residual_pct"

* signal input, from the last step of the search
let vin = v(inp) - v(inn)
let iin = ((v(sp) - v(inp)) - (v(sn) - v(inn)))/20k
let z = vin/iin
let y = 1/z
let signal_z_kohm = abs(z)/1k
let signal_phase_deg = ph(z)*180/pi
let signal_r_kohm = 1/real(y)/1k
let signal_c_pf = 1e12*imag(y)/(2*pi*$centre)
let signal_gain_db = db(h)
echo "signal_z_kohm = $&signal_z_kohm"
echo "signal_phase_deg = $&signal_phase_deg"
echo "signal_r_kohm = $&signal_r_kohm"
echo "signal_c_pf = $&signal_c_pf"
echo "signal_gain_db = $&signal_gain_db"

* reference input at the same control voltage
alterparam signal = 0
alterparam reference = 1
reset
optran 1 0 0 10u 5m 1m
setplot const
let vcnow = 0
ac lin 1 $centre $centre
let vcnow = real(v(vcprobe))
if abs(vcnow - $vclock) > 0.1m
  echo "the reference's run held vc at $&vcnow V, not $vclock V"
  quit 1
end
let vin = v(refp) - v(refn)
let iin = ((v(rp) - v(refp)) - (v(rn) - v(refn)))/20k
let z = vin/iin
let y = 1/z
let reference_z_kohm = abs(z)/1k
let reference_phase_deg = ph(z)*180/pi
let reference_r_kohm = 1/real(y)/1k
let reference_c_pf = 1e12*imag(y)/(2*pi*$centre)
echo "reference_z_kohm = $&reference_z_kohm"
echo "reference_phase_deg = $&reference_phase_deg"
echo "reference_r_kohm = $&reference_r_kohm"
echo "reference_c_pf = $&reference_c_pf"

* Differential output noise from centre/2 to 2 centre. The linear sweep has a
* point on the centre, its 21st.
let flow = $centre/2
let fhigh = 2*$centre
set flow = $&flow
set fhigh = $&fhigh
reset
optran 1 0 0 10u 5m 1m
setplot const
let noise_points = 0
noise v(outp,outn) vsigp lin 61 $flow $fhigh
* The spectrum is the plot before the totals.
setplot previous
let noise_points = length(onoise_spectrum)
if noise_points < 61
  echo "the noise analysis failed"
  quit 1
end
if abs(frequency[20]/$centre - 1) > 1e-6
  echo "the noise sweep has no point at the centre"
  quit 1
end
let noise_density_nv = 1e9*onoise_spectrum[20]
echo "noise_density_nv = $&noise_density_nv"
let density = onoise_spectrum*onoise_spectrum
let noise_power = 0
let k = 0
while k < 60
  let noise_power = noise_power + (density[k] + density[k+1])*(frequency[k+1] - frequency[k])/2
  let k = k + 1
end
let band_noise_uv = 1e6*sqrt(noise_power)
echo "band_noise_uv = $&band_noise_uv"
.endc
.end
