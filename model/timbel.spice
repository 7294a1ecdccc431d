* TIMBEL model: the blocks of model/timbel.va wired as in the IP, parameters from the fit
.model model_bpf timbel_bpf mrc_g1={mrc_g1} mrc_g2={mrc_g2} mrc_g3={mrc_g3} mrc_sum0={mrc_sum0} mrc_sum1={mrc_sum1}
+ mrc_c={mrc_c} opamp_gain={opamp_gain} opamp_gbw={opamp_gbw} c1={c1} c2={c2} c3={c1}
.model model_allpass timbel_allpass mrc_g1={mrc_g1} mrc_g2={mrc_g2} mrc_g3={mrc_g3} mrc_sum0={mrc_sum0}
+ mrc_sum1={mrc_sum1} mrc_c={mrc_c} opamp_gain={opamp_gain} opamp_gbw={opamp_gbw} c={c1}
.model model_limiter timbel_limiter limiter_scale={limiter_scale}
.model model_multiplier timbel_multiplier multiplier_gain={multiplier_gain} multiplier_offset={multiplier_offset}
.model model_integrator timbel_integrator opamp_gain={opamp_gain} opamp_gbw={opamp_gbw} cint={cint}
+ clamp_conductance={clamp_conductance} clamp_knee={clamp_knee} clamp_width={clamp_width}
.model model_vcshift timbel_vcshift vc_middle={vc_middle} vc_slope={vc_slope} vc_low={vc_low} vc_high={vc_high}
+ round_low={round_low} round_high={round_high}

.subckt timbel_model inp inn outp outn refp refn vcm gf
nslave inp inn outp outn gtune gf vcm model_bpf

* master, all-pass and phase detector
nmaster refp refn masterp mastern gtune gf vcm model_bpf
nallpass masterp mastern shiftp shiftn gtune gf vcm model_allpass
nlimiter shiftp shiftn gatep gaten gtune gf model_limiter
nmultiplier sumn sump refp refn gatep gaten model_multiplier
nintegrator sump sumn intp intn vcm model_integrator
nvcshift intp intn gtune gf model_vcshift
.ends timbel_model
