TIMBEL supply tone: 10 mV at 1 kHz on vdd while the IP locks and filters a 5 kHz tone
.include spice/bpf.spice
.include spice/allpass.spice
.include spice/pd.spice
.include spice/timbel.spice

.param fref=5000 ftone=1000 tone=10m tstop=12m ampl=0.15
.csparam fref={fref}
.csparam ftone={ftone}
.csparam tone={tone}
.csparam tstop={tstop}

* supply from a ramp, with the tone on top
vdd vdd vddtone pwl(0 0 20u {vdd})
vtone vddtone 0 sin(0 {tone} {ftone})
ibias vdd ibias 5u
rbias vdd ibias 20meg
cbias ibias 0 2p
ecm cm 0 vcm 0 1
vrefp rp cm sin(0 {ampl} {fref})
vrefn rn cm sin(0 {-ampl} {fref})
rrefp rp refp 10k
rrefn rn refn 10k
vsigp sp cm sin(0 {ampl} {fref} 0 0 30)
vsign sn cm sin(0 {-ampl} {fref} 0 0 30)
rsigp sp inp 10k
rsign sn inn 10k
xip inp inn outp outn refp refn vcm ibias vdd 0 timbel
cloadp outp 0 5p
cloadn outn 0 5p

.control
set num_threads=1
* The run starts from power-up with no operating point of the IP, as the
* start-up bench does, since a pseudo-transient operating point of the whole
* IP came up with its bias off in design runs of the lock bench.
save v(outp) v(outn) v(xip.gf) v(xip.gtune)
let tmax = 1/(100*fref)
tran $&tmax $&tstop 0 $&tmax uic

* output spectrum over the last tone period, on a grid of ftone
set nfreqs=8
fourier $&ftone v(outp,outn)
let magnitude = fourier11[1]
let harmonic = fref/ftone
let direct_db = 20*log10(magnitude[1]/tone)
let low_db = 20*log10(magnitude[harmonic-1]/tone)
let high_db = 20*log10(magnitude[harmonic+1]/tone)
let signal_db = 20*log10(magnitude[harmonic]/0.3)
echo "tone_direct_db = $&direct_db"
echo "sideband_low_db = $&low_db"
echo "sideband_high_db = $&high_db"
echo "signal_db = $&signal_db"

* the same tone seen on vc
fourier $&ftone v(xip.gf,xip.gtune)
let vcmag = fourier21[1]
let vc_ripple_mv = 1e3*vcmag[1]
echo "vc_tone_mv = $&vc_ripple_mv"
.endc
.end
