TIMBEL slave biquad alone, held at a control voltage, AC response for f0 and Q
.include build/xschem/bias.spice

.param vc=0.3
.csparam vc={vc}

vdd vdd 0 {vdd}
ibias vdd ibias 5u
rbias vdd ibias 20meg

xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd 0 bias

* gtune sits vc below the replica's gf
vgtune gtune gf dc {-vc}

* differential input through the 10 kOhm source, common mode at vcm
ecm cm 0 vcm 0 1
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5
rinp sp inp 10k
rinn sn inn 10k

xdut inp inn outp outn gtune gf vcm well ib1 ib2 vdd 0 bpf
cloadp outp 0 5p
cloadn outn 0 5p

* Starting guesses for the bias levels. At ff_cold the operating point
* otherwise failed now and then on the extracted netlist and fell back to a
* pseudo-transient that stopped short of settling.
.nodeset v(vcm)={13/18*vdd} v(well)={14/18*vdd} v(outp)={13/18*vdd} v(outn)={13/18*vdd}

.control
set num_threads=1
op
let vc_v = v(gf) - v(gtune)
echo "vc_v = $&vc_v"
ac dec 200 500 100k
let h = v(outp) - v(outn)
wrdata bpf_ac.txt h
.endc
.end
