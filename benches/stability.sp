Op-amp loop gains in each place of the IP, open-loop gain and noise in the heaviest load

* supply, reference and bias, one 5 uA source for each op-amp
vsupply vdd 0 {vdd}
vref vcm 0 {0.72*vdd} ac 0
iibmaster vdd ibmaster 5u
iibslave vdd ibslave 5u
iibfirst vdd ibfirst 5u
iiballpass vdd iballpass 5u
iibintegrator vdd ibintegrator 5u

* Each op-amp's feedback and loads stand in for its neighbours. An MRC unit puts
* 0.94 pF on each of its terminals (tt, 1 MHz). A capacitor into another
* op-amp's summing node or output returns to ground here, which loads the
* op-amp a little more than in place. Resistors stand in for the MRC feedback
* at DC only; they are noiseless, so the noise is the op-amp's own.

* master's second op-amp, the heaviest load: C3; C2 and R3 at the summing
* nodes; R2, R3 and the all-pass's Cin and Ri at the outputs
xmaster masterinp masterinn masteroutp masteroutn vcm ibmaster vdd 0 ota
xmasterc3p masteroutp mastersumn cap_cmim w=115.5u l=115.5u m=1
xmasterc3n masteroutn mastersump cap_cmim w=115.5u l=115.5u m=1
xmasterc2p mastersump 0 cap_cmim w=116u l=116u m=1
xmasterc2n mastersumn 0 cap_cmim w=116u l=116u m=1
xmastercip masteroutp 0 cap_cmim w=115.5u l=115.5u m=1
xmastercin masteroutn 0 cap_cmim w=115.5u l=115.5u m=1
cmasteroutp masteroutp 0 17.9p
cmasteroutn masteroutn 0 17.9p
cmastersump mastersump 0 4.7p
cmastersumn mastersumn 0 4.7p
rmasterp masteroutp mastersumn 100meg noisy=0
rmastern masteroutn mastersump 100meg noisy=0

* slave's second op-amp: the same with R2, R3 and the 5 pF pin load at the outputs
xslave slaveinp slaveinn slaveoutp slaveoutn vcm ibslave vdd 0 ota
xslavec3p slaveoutp slavesumn cap_cmim w=115.5u l=115.5u m=1
xslavec3n slaveoutn slavesump cap_cmim w=115.5u l=115.5u m=1
xslavec2p slavesump 0 cap_cmim w=116u l=116u m=1
xslavec2n slavesumn 0 cap_cmim w=116u l=116u m=1
cslaveoutp slaveoutp 0 18.2p
cslaveoutn slaveoutn 0 18.2p
cslavesump slavesump 0 4.7p
cslavesumn slavesumn 0 4.7p
rslavep slaveoutp slavesumn 100meg noisy=0
rslaven slaveoutn slavesump 100meg noisy=0

* first op-amp of either biquad: C1; RIN, R1 and R2 (15 units) at the summing
* nodes; C2 and R1 at the outputs
xfirst firstinp firstinn firstoutp firstoutn vcm ibfirst vdd 0 ota
xfirstc1p firstoutp firstsumn cap_cmim w=115.5u l=115.5u m=1
xfirstc1n firstoutn firstsump cap_cmim w=115.5u l=115.5u m=1
xfirstc2p firstoutp 0 cap_cmim w=116u l=116u m=1
xfirstc2n firstoutn 0 cap_cmim w=116u l=116u m=1
cfirstoutp firstoutp 0 4.7p
cfirstoutn firstoutn 0 4.7p
cfirstsump firstsump 0 14.1p
cfirstsumn firstsumn 0 14.1p
rfirstp firstoutp firstsumn 100meg noisy=0
rfirstn firstoutn firstsump 100meg noisy=0

* all-pass op-amp: Cf; Cin from the master's outputs, Rf and Ri (10 units) at
* the summing nodes; Rf and the limiter's pair at the outputs
xallpass allpassinp allpassinn allpassoutp allpassoutn vcm iballpass vdd 0 ota
xallpasscfp allpassoutp allpasssumn cap_cmim w=115.5u l=115.5u m=1
xallpasscfn allpassoutn allpasssump cap_cmim w=115.5u l=115.5u m=1
xallpasscip allpasssump 0 cap_cmim w=115.5u l=115.5u m=1
xallpasscin allpasssumn 0 cap_cmim w=115.5u l=115.5u m=1
callpassoutp allpassoutp 0 4.8p
callpassoutn allpassoutn 0 4.8p
callpasssump allpasssump 0 9.4p
callpasssumn allpasssumn 0 9.4p
rallpassp allpassoutp allpasssumn 100meg noisy=0
rallpassn allpassoutn allpasssump 100meg noisy=0

* integrator of the tuning loop: its 53 pF and 7.5 pF load; the multiplier and
* the clamps at the summing nodes; vcshift's pair and clamps at the outputs
xintegrator integratorinp integratorinn integratoroutp integratoroutn vcm ibintegrator vdd 0 ota
xintegratorcp integratoroutp integratorsumn cap_cmim w=187.6u l=187.6u m=1
xintegratorcn integratoroutn integratorsump cap_cmim w=187.6u l=187.6u m=1
xintegratorloadp integratoroutp integratoroutn cap_cmim w=50u l=50u m=1
xintegratorloadn integratoroutn integratoroutp cap_cmim w=50u l=50u m=1
cintegratorsump integratorsump 0 0.5p
cintegratorsumn integratorsumn 0 0.5p
cintegratoroutp integratoroutp 0 0.1p
cintegratoroutn integratoroutn 0 0.1p
rintegratorp integratoroutp integratorsumn 100meg noisy=0
rintegratorn integratoroutn integratorsump 100meg noisy=0

* Tian probes between the summing nodes and the op-amp inputs
vmasterprobep mastersump masterinp dc 0 ac 0
vmasterproben mastersumn masterinn dc 0 ac 0
imasterprobep 0 mastersump dc 0 ac 0
imasterproben 0 mastersumn dc 0 ac 0
vslaveprobep slavesump slaveinp dc 0 ac 0
vslaveproben slavesumn slaveinn dc 0 ac 0
islaveprobep 0 slavesump dc 0 ac 0
islaveproben 0 slavesumn dc 0 ac 0
vfirstprobep firstsump firstinp dc 0 ac 0
vfirstproben firstsumn firstinn dc 0 ac 0
ifirstprobep 0 firstsump dc 0 ac 0
ifirstproben 0 firstsumn dc 0 ac 0
vallpassprobep allpasssump allpassinp dc 0 ac 0
vallpassproben allpasssumn allpassinn dc 0 ac 0
iallpassprobep 0 allpasssump dc 0 ac 0
iallpassproben 0 allpasssumn dc 0 ac 0
vintegratorprobep integratorsump integratorinp dc 0 ac 0
vintegratorproben integratorsumn integratorinn dc 0 ac 0
iintegratorprobep 0 integratorsump dc 0 ac 0
iintegratorproben 0 integratorsumn dc 0 ac 0

.control
op
let cm_error = ((v(masteroutp)+v(masteroutn))/2-v(vcm))*1e3
echo "cm_error_mv = $&cm_error"

* The places are separate circuits, so one analysis injects into all of them.
* Differential loops, voltage injection, opposite on the two sides
foreach probe vmasterprobe vslaveprobe vfirstprobe vallpassprobe vintegratorprobe
  alter {$probe}p acmag=1
  alter {$probe}n acmag=1
  alter {$probe}n acphase=180
end
ac dec 20 0.1 100meg
set injected = $curplot
let gain_db = db((v(masteroutp)-v(masteroutn))/(v(masterinp)-v(masterinn)))
meas ac open_loop_db find gain_db at=1
meas ac unity_hz when gain_db=0 fall=1
let gbw = unity_hz/1e6
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&open_loop_db"

* differential loops, current injection
foreach probe vmasterprobe vslaveprobe vfirstprobe vallpassprobe vintegratorprobe
  alter {$probe}p acmag=0
  alter {$probe}n acmag=0
end
foreach probe imasterprobe islaveprobe ifirstprobe iallpassprobe iintegratorprobe
  alter {$probe}p acmag=1
  alter {$probe}n acmag=1
  alter {$probe}n acphase=180
end
ac dec 20 0.1 100meg
set currents = $curplot

* Common-mode loops. vcm enters the error pair opposite the sense node, so the
* sense node's response h to vcm gives the loop gain h/(1-h). Against a Tian
* probe cut into the gate of M11 this reads 1.3 to 1.6 deg high.
foreach probe imasterprobe islaveprobe ifirstprobe iallpassprobe iintegratorprobe
  alter {$probe}p acmag=0
  alter {$probe}n acmag=0
end
alter vref acmag=1
ac dec 20 0.1 100meg
set common = $curplot

* Margins, one place at a time. A loop that starts near -180 deg is positive
* feedback, and its margin comes out negative.
define tian(vx, ix, vy, iy) -1/(1-1/(2*(ix*vy-vx*iy)+vx+iy))
foreach place master slave first allpass integrator
  setplot $currents
  let loop = tian({$injected}.v({$place}sump), {$injected}.i(v{$place}probep), v({$place}sump), i(v{$place}probep))
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  if loop_deg[0] > 90
    let loop_deg = loop_deg-360
  end
  meas ac dm_cross_hz_{$place} when loop_db=0 fall=1
  meas ac dm_cross_deg_{$place} find loop_deg at=dm_cross_hz_{$place}
  let pm_dm_{$place} = 180+dm_cross_deg_{$place}

  setplot $common
  let sensed = v(x{$place}.sense)/v(vcm)
  let cm_loop = sensed/(1-sensed)
  let cm_loop_db = db(cm_loop)
  let cm_loop_deg = cph(cm_loop)*180/pi
  if cm_loop_deg[0] > 90
    let cm_loop_deg = cm_loop_deg-360
  end
  meas ac cm_cross_hz_{$place} when cm_loop_db=0 fall=1
  meas ac cm_cross_deg_{$place} find cm_loop_deg at=cm_cross_hz_{$place}
  let pm_cm_{$place} = 180+cm_cross_deg_{$place}
end

setplot $currents
echo "pm_dm_deg = $&pm_dm_master"
echo "slave_pm_dm_deg = $&pm_dm_slave"
echo "first_pm_dm_deg = $&pm_dm_first"
echo "allpass_pm_dm_deg = $&pm_dm_allpass"
echo "integrator_pm_dm_deg = $&pm_dm_integrator"
setplot $common
echo "pm_cm_deg = $&pm_cm_master"
echo "slave_pm_cm_deg = $&pm_cm_slave"
echo "first_pm_cm_deg = $&pm_cm_first"
echo "allpass_pm_cm_deg = $&pm_cm_allpass"
echo "integrator_pm_cm_deg = $&pm_cm_integrator"

* input-referred differential noise in the heaviest place
alter vref acmag=0
alter vmasterprobep acmag=1
noise v(masteroutp,masteroutn) vmasterprobep lin 3 2k 4k
setplot previous
let noise_3k = inoise_spectrum[1]*1e9
echo "noise_nv = $&noise_3k"

.endc
.end
