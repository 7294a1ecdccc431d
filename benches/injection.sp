TIMBEL gtune injection: master, all-pass and slave on the gate drivers of bias and vcshift, loop open
.include spice/bpf.spice
.include spice/allpass.spice

* f0 per volt of vc at tt from the mrc bench; other corners pass their own or vc itself
.param fin=5000 fpervolt=24.9k vc={fin/fpervolt} ampl=0.15
.csparam vc={vc}
.csparam fin={fin}

vdd vdd 0 {vdd}
ibias vdd ibias 5u
cbias ibias 0 2p
xbias ibias i1 i2 i3 i4 i5 i6 i7 i8 vcm gf well vdd 0 bias

* integrator outputs about vcm, set below for the wanted vc
ecm cm 0 vcm 0 1
vhold intp intn 0
eintn intn cm intp cm -1
rsump sump cm 10meg
rsumn sumn cm 10meg
xshift intp intn sump sumn gtune ivc gfbuf gf well i6 vdd 0 vcshift
* the limiter's load on ivc, its two 104 kOhm at balance
rivc gfbuf ivc 52k

vrefp rp cm sin(0 {ampl} {fin})
vrefn rn cm sin(0 {-ampl} {fin})
rrefp rp refp 10k
rrefn rn refn 10k
vsigp sp0 cm sin(0 {ampl} {fin} 0 0 30)
vsign sn0 cm sin(0 {-ampl} {fin} 0 0 30)
rsigp sp0 inp 10k
rsign sn0 inn 10k
xmaster refp refn mp mn gtune gf vcm well i3 i4 vdd 0 bpf
xallpass mp mn ap an gtune gf vcm well i5 vdd 0 allpass
xslave inp inn outp outn gtune gf vcm well i1 i2 vdd 0 bpf
cloadp outp 0 5p
cloadn outn 0 5p

.control
set num_threads=1
* An operating point that Newton iteration misses comes from a 5 ms
* pseudo-transient with the supplies ramped over 1 ms, long enough for the
* bias replicas to settle.
optran 1 0 0 10u 5m 1m
set target = $&vc
dc vhold -1.5 1.5 0.05
let vcnode = v(gf) - v(gtune)
let vdnode = v(intp) - v(intn)
meas dc vdset find vdnode when vcnode=$target
alter vhold dc = $&vdset
op
let vc_set_v = v(gf) - v(gtune)
echo "vc_set_v = $&vc_set_v"

save v(gtune) v(gf) v(well) v(outp) v(outn) v(xslave.o1p) v(xslave.o1n)
let tmax = 1/(100*fin)
tran $&tmax 5m 0 $&tmax
meas tran ripple pp v(gtune) from=4m to=5m
let ripple_mv = 1e3*ripple
echo "gtune_ripple_mv = $&ripple_mv"
let vcnode = v(gf) - v(gtune)
meas tran vcripple pp vcnode from=4m to=5m
meas tran vcmean avg vcnode from=4m to=5m
let vc_ripple_pct = 100*vcripple/vcmean
echo "vc_ripple_pct = $&vc_ripple_pct"
meas tran gfripple pp v(gf) from=4m to=5m
let gf_ripple_mv = 1e3*gfripple
echo "gf_ripple_mv = $&gf_ripple_mv"

* p+ sources of the R1 units against their well at the first op-amp's peaks
let forward = vecmax(v(xslave.o1p)) - vecmin(v(well))
let forward2 = vecmax(v(xslave.o1n)) - vecmin(v(well))
if forward2 > forward
  let forward = forward2
end
let junction_forward_mv = 1e3*forward
echo "junction_forward_mv = $&junction_forward_mv"
fourier $&fin v(outp,outn)
let thd_db = 20*log10(thd11/100)
echo "slave_thd_db = $&thd_db"
.endc
.end
