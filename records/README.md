# Recorded runs

These runs take too long for CI, or look at one effect in isolation. Each runs `signoff sim` on records/recorded.toml, and its figures below were copied from that run on schematic netlists.

## Control-voltage window (`make window`)

The `vcshift` bench sweeps the integrator's differential output from -2 V to 2 V. `gf` and the MRC well level come from the `bias` block's replica and well buffer, `gtune` is loaded with 100 pF of MRC gates and `ivc` with the limiter at balance. The bench reports `vc = gf - gtune` at both clamps and with the integrator's outputs 0.5 V either side of `vcm`, and the `gtune` driver's tracking error where `vc` crosses 0.66 V. The figures below are from `make window` on the schematic netlists, each row from the run at its corner.

| Corner | gf (V) | vc low (V) | vc high (V) | vc at -1 V and +1 V (V) | Slope (V/V) | gtune at the top (V) | Driver error at vc 0.66 V (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.184 | 0.073 | 0.724 | 0.115, 0.674 | 0.300 | 0.461 | -0.48 |
| ss_hot | 1.015 | 0.079 | 0.776 | 0.155, 0.673 | 0.290 | 0.240 | -1.24 |
| ss_cold | 0.891 | 0.086 | 0.755 | 0.141, 0.690 | 0.300 | 0.137 | -1.75 |
| ff_cold | 1.358 | 0.071 | 0.667 | 0.085, 0.651 | 0.308 | 0.692 | -0.35 |

The `gf` column is the `bias` bench at each corner. The MRC wells sit one divider unit above `vcm` (0.17 V at 3.0 V, 0.20 V at 3.6 V), which lowers the MRC threshold and lifts `gf` by 0.27 V against wells at `vdd`, with the overdrive at `gf` unchanged (0.40 to 0.46 V, `bias` bench).

At the clamps themselves the driver's output stage leaves saturation at the two 3.0 V corners, with errors of 15 mV (ss_hot, `gtune` at 0.24 V) and 23 mV (ss_cold, 0.14 V), which only rounds the top of the window beyond the lock points.

The `mrc` bench, with `gf` and the wells from `bias`, gives the unit's beta as 0.626, 0.504, 0.773 and 0.797 uA/V2 at tt, ss_hot, ss_cold and ff_cold. With C of 20 pF (22 pF and 18 pF at the wcs and bcs capacitor corners), f0 per volt of `vc` is 24.9, 18.2, 28.0 and 35.2 kHz/V, and the window in frequency is as follows.

| Corner | f0 per volt (kHz/V) | Window (kHz) | vc for 2.7 and 11 kHz (V) |
|---|---|---|---|
| tt | 24.9 | 1.82 to 18.0 | 0.108, 0.442 |
| ss_hot | 18.2 | 1.44 to 14.1 | 0.148, 0.604 |
| ss_cold | 28.0 | 2.41 to 21.1 | 0.097, 0.393 |
| ff_cold | 35.2 | 2.51 to 23.5 | 0.077, 0.312 |

The window covers 3 to 10 kHz with 10% to spare at every corner. The binding ends are the low clamp at ff_cold (2.51 kHz) and the top at ss_hot, where `vc` reaches 0.604 V with `gtune` at 0.41 V, well above the driver's floor. The lock points need the most integrator swing at 3 kHz at ss_cold, where `vc` of 0.107 V lies beyond the 0.141 V that -1 V of differential output gives, so one integrator output stands more than 0.5 V above `vcm` at 3.0 V. At 10 kHz at ss_hot, 0.549 V lies between the 0.438 V at 0 V and the 0.673 V at +1 V.

With the integrator clamps lengthened from L 10 um to 100 um (design review case E1), `make window` gave the same window ends within 1 mV at every corner, and a clamp leak at -1 V of integrator output of 0.034, 2.87, 0.026 and 0.031 nA at tt, ss_hot, ss_cold and ff_cold. At 85 C the leak flows through the drain junction of the clamp that is off, so the longer channel hardly lowered it there.

## Charge injected into gtune (injection bench)

The injection bench runs the master, the all-pass and the slave on the gate drivers of `bias` and `vcshift`, with the loop open. The integrator's outputs are held where `vc` sets the slave's f0 to the tone, from the `mrc` bench's f0 per volt at that corner, and a 300 mV tone passes the reference input and the slave. The bench reports the peak-to-peak ripple on `gtune`, on `gf` and on `vc` over the fifth millisecond, the slave's THD, and how far the first op-amp's outputs rise above the well at their peaks. Each row is one run of `signoff sim records/recorded.toml injection` at the corner and tone shown.

| Corner | Tone (kHz) | vc (V) | gtune ripple (mV pp) | gf ripple (mV pp) | vc ripple (% of vc) | Slave THD (dBc) | p+ junction forward (mV) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 0.120 | 0.027 | 0.019 | 0.008 | -51.5 | 18 |
| tt | 5 | 0.201 | 0.075 | 0.052 | 0.012 | -52.3 | 23 |
| tt | 10 | 0.402 | 0.263 | 0.187 | 0.020 | -53.7 | 30 |
| ss_hot | 5 | 0.275 | 0.117 | 0.082 | 0.014 | -50.5 | 52 |
| ss_cold | 5 | 0.179 | 0.061 | 0.043 | 0.011 | -52.2 | 28 |
| ff_cold | 5 | 0.142 | 0.037 | 0.026 | 0.009 | -56.3 | -21 |

In the first cut, `gtune` was fed through 104 kOhm and held by 200 pF, and the same bench at tt and 5 kHz gave 8.5 mV of ripple on `gtune` and -47.5 dBc. The drivers now hold both gates within a fraction of a millivolt. With an ideal `gtune` at the same `vc` the slave gives -52.3 dBc at tt and 5 kHz as well (a design run on a copy of this bench's deck), so the remaining THD is the biquad's own. The p+ sources of the MRC units rise at most 52 mV above their well at 85 C, where the junctions carry no significant current.

## Supply tone (`make supplytone`)

The supply-tone bench puts 10 mV at 1 kHz on the supply of the running IP, locked at 5 kHz with a 300 mV tone on the slave, and reports the output at the tone and at the two sidebands relative to the 10 mV, and the tone seen on `vc`. This run has not been made on the present netlist.

## Lock on the drawn slave (`make extracted`)

The lock bench with every `bpf` of the bench extracted from the drawn slave, at 3, 5 and 10 kHz at every corner. This run has not been made yet.

## Crossings (`make crossings`)

The block benches at the crossings of the specification's ranges (ss at -40 C and 3.6 V, ff at 85 C and 3.0 V, ff with wcs passives at -40 C and 3.6 V, ss with bcs passives at 85 C and 3.0 V), the lock bench at 3 and 10 kHz there, and the start-up bench with a 1 ms supply ramp at the four corners. These runs have not been made yet.

## Verilog-A model (`make model-sweep`, `make model-spectrum`, `make model-pullin`)

These runs use the Verilog-A model of filter and loop (model/timbel.va), not transistors. Each target first runs the model bench at the four corners (`make model-fits`), which fits the model's parameters to the block simulations at that corner and leaves them in build/records/model-CORNER. The model's loop then runs alone in ngspice, and its slave is held at the locked `vc` for the AC sweep that gives f0. The figures below are from one run of the three targets, and the text files that they wrote are records/model_sweep.txt, records/model_spectrum.txt and records/model_pullin.txt.

The fits of that run gave the following agreement of the model's slave f0 with the transistor biquad's over the `vc` window (row model_f0, at most 3%).

| Corner | vc window (V) | Worst f0 difference (%) | At vc (V) |
|---|---|---|---|
| tt | 0.073 to 0.724 | 0.82 | 0.724 |
| ss_hot | 0.079 to 0.776 | 0.83 | 0.776 |
| ss_cold | 0.086 to 0.755 | 0.23 | 0.255 |
| ff_cold | 0.071 to 0.667 | 0.77 | 0.667 |

### Tuning range (`make model-sweep`)

The model locks from the middle of the window (integrator output at zero) to a 300 mV reference at 3 to 10 kHz in 1 kHz steps, each run 20 ms long. The f0 error is that of the held model slave at the locked `vc`, the settling is the peak-to-peak of the period-averaged `vc` over the last 5 ms, and the lock time is the end of the last period outside 1% of the final `vc`. A lock time of zero means that the start was already within 1%.

| Corner | 3 kHz | 4 kHz | 5 kHz | 6 kHz | 7 kHz | 8 kHz | 9 kHz | 10 kHz |
|---|---|---|---|---|---|---|---|---|
| tt, f0 error (%) | 0.036 | -0.008 | -0.003 | 0.011 | 0.019 | 0.024 | 0.032 | 0.039 |
| tt, lock (ms) | 10.7 | 7.3 | 5.2 | 4.0 | 3.0 | 2.3 | 1.6 | 0 |
| ss_hot, f0 error (%) | 4.085 | 0.199 | 0.029 | 0.032 | 0.039 | 0.048 | 0.056 | 0.065 |
| ss_hot, lock (ms) | 10.7 | 7.3 | 5.2 | 3.7 | 2.4 | 0 | 2.6 | 3.8 |
| ss_cold, f0 error (%) | -0.008 | -0.013 | -0.017 | -0.007 | 0.022 | 0.036 | 0.043 | 0.038 |
| ss_cold, lock (ms) | 11.7 | 7.8 | 5.8 | 4.7 | 3.7 | 3.0 | 2.3 | 1.8 |
| ff_cold, f0 error (%) | -0.018 | -0.027 | -0.031 | -0.024 | -0.008 | -0.007 | 0.005 | 0.009 |
| ff_cold, lock (ms) | 11.7 | 7.0 | 5.2 | 4.2 | 3.3 | 2.6 | 2.2 | 1.8 |

Every run settled to within 0.036% over its last 5 ms. The model misses 2% at one point, 3 kHz at ss_hot, where it locks 4.1% high at `vc` of 0.169 V. There the integrator's output stands about 1 V below its middle, and the clamps' fitted leak at 85 C takes a share of the detector's few nanoamps, so the loop rests with a standing phase error. With the clamps' conductance set to nothing on the same fit, the model locks there within 0.01% (a design run), so in the model the leak accounts for the whole error. The transistor lock bench shows the same failure at the same point (7.1%, see Static lock error at 3 kHz and 85 C in the design failures).

### Spectrum of the locked slave (`make model-spectrum`)

The model locks from the middle of the window for 40 ms while a 300 mV tone at the reference passes the slave, and the slave's differential output is then taken over 256 periods at 256 points a period, so that every harmonic falls on one bin of a rectangular window. The model's slave is linear, so its harmonics come only from the `vc` ripple at twice the reference, which modulates the MRC conductances. The transistors' own distortion is not in these figures (the lock bench gives -52.7 to -57.0 dBc of THD on transistors).

| Corner | fref (kHz) | vc ripple (% pp) | THD (dBc) | HD3 (dBc) | HD5 (dBc) | Largest other line (dBc) |
|---|---|---|---|---|---|---|
| tt | 3 | 1.12 | -59.4 | -59.4 | -81.2 | -63.5 at 3012 Hz |
| tt | 5 | 0.78 | -62.5 | -62.6 | -84.6 | below -150 |
| tt | 10 | 0.40 | -68.8 | -68.8 | -91.1 | below -150 |
| ss_hot | 3 | 0.81 | -61.7 | -61.7 | -83.9 | -63.6 at 3012 Hz |
| ss_hot | 5 | 0.57 | -65.4 | -65.4 | -87.5 | below -150 |
| ss_hot | 10 | 0.23 | -73.6 | -73.6 | -95.9 | below -150 |
| ss_cold | 3 | 0.70 | -63.5 | -63.6 | -85.1 | -63.5 at 3012 Hz |
| ss_cold | 5 | 0.91 | -61.3 | -61.3 | -83.3 | below -150 |
| ss_cold | 10 | 0.47 | -67.4 | -67.4 | -89.6 | below -150 |
| ff_cold | 3 | 0.56 | -65.5 | -65.6 | -87.0 | -64.1 at 3012 Hz |
| ff_cold | 5 | 1.14 | -59.3 | -59.3 | -81.3 | below -150 |
| ff_cold | 10 | 0.60 | -65.2 | -65.2 | -87.4 | below -150 |

The even harmonics lie below -109 dBc. At 3 kHz the largest other line lies one bin (11.7 Hz) above the reference, 63 to 64 dB down at every corner, which a slow movement of the loop during the 85 ms window would give. Its cause is not established. The model's `vcshift` maps the integrator's output to `vc` without the filter that the transistor block has ahead of its `gtune` driver, so its ripple reads somewhat higher than the circuit's would.

### Pull-in from either rail (`make model-pullin`)

The model's integrator starts at 1.5 V of differential output below or above its middle, as in the transistor pull-in bench, and the loop pulls in to 8 kHz over 20 ms.

| Corner | Rail | vc at start (V) | vc final (V) | Lock (ms) | Settled over the last 5 ms (%) | f0 error (%) |
|---|---|---|---|---|---|---|
| tt | low | 0.074 | 0.317 | 18.0 | 29.5 | 0.028 |
| tt | high | 0.718 | 0.317 | 7.1 | 0.001 | 0.022 |
| ss_hot | low | 0.093 | 0.444 | 11.9 | 0.006 | 0.047 |
| ss_hot | high | 0.720 | 0.444 | 6.3 | 0.000 | 0.051 |
| ss_cold | low | 0.087 | 0.277 | 15.8 | 5.85 | 0.026 |
| ss_cold | high | 0.744 | 0.277 | 7.6 | 0.001 | 0.036 |
| ff_cold | low | 0.071 | 0.216 | 17.5 | 37.5 | -0.008 |
| ff_cold | high | 0.666 | 0.216 | 7.5 | 0.001 | -0.003 |

From the high rail the model locks in 6.3 to 7.6 ms at every corner. From the low rail it is still pulling in during the last 5 ms at tt, ss_cold and ff_cold, and locks only at ss_hot. Far below lock the master's output is a few millivolts, a fraction of the limiter's fitted input scale of 8 to 14 mV, so the detector's gain collapses, which is the failure that the transistor pull-in bench shows (design review case C2). The model reproduces it with the limiter as a tanh of the fitted scale.
