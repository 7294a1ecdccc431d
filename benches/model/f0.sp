TIMBEL model check: the model's slave held at the same points across the vc window
.include parameters.spice
.include model/timbel.spice

.csparam window_low={window_low}
.csparam window_high={window_high}
.csparam points={points}

vcm vcm 0 {vcm_v}
vgf gf 0 {gf_v}
vgtune gtune gf dc {-window_low}

vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rinp sp inp 10k
rinn sn inn 10k

nslave inp inn outp outn gtune gf vcm model_bpf
cloadp outp 0 5p
cloadn outn 0 5p

.control
pre_osdi ./timbel.osdi
let k = 0
while k < points
  let vc = window_low*(window_high/window_low)^(k/(points - 1))
  let minus_vc = -vc
  alter vgtune dc = $&minus_vc
  ac dec 200 500 100k
  let h = v(outp) - v(outn)
  set file = model_{$&k}.txt
  wrdata $file h
  let k = k + 1
end
.endc
.end
