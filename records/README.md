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

The `mrc` bench, with `gf` and the wells from `bias`, gives the unit's beta as 0.626, 0.504, 0.773 and 0.797 uA/V2 at tt, ss_hot, ss_cold and ff_cold. With C of 20 pF (22 pF and 18 pF at the wcs and bcs capacitor corners), f0 per volt of `vc` is 24.9, 18.2, 28.0 and 35.2 kHz/V. The table below is an estimate of the window in frequency from the unit's beta, f0 per volt times `vc`, and not a run of the biquad. It reads the bottom end low.

| Corner | f0 per volt (kHz/V) | Window (kHz) | vc for 2.7 and 11 kHz (V) |
|---|---|---|---|
| tt | 24.9 | 1.82 to 18.0 | 0.108, 0.442 |
| ss_hot | 18.2 | 1.44 to 14.1 | 0.148, 0.604 |
| ss_cold | 28.0 | 2.41 to 21.1 | 0.097, 0.393 |
| ff_cold | 35.2 | 2.51 to 23.5 | 0.077, 0.312 |

The window covers 3 to 10 kHz at every corner, with the least room below 3 kHz at ff_cold. The binding ends are the low clamp at ff_cold and the top at ss_hot, where `vc` reaches 0.604 V with `gtune` at 0.41 V, well above the driver's floor. The lock points need the most integrator swing at 3 kHz at ss_cold, where `vc` of 0.107 V lies beyond the 0.141 V that -1 V of differential output gives, so one integrator output stands more than 0.5 V above `vcm` at 3.0 V. At 10 kHz at ss_hot, 0.549 V lies between the 0.438 V at 0 V and the 0.673 V at +1 V.

With the integrator clamps lengthened from L 10 um to 100 um (design review case E1), `make window` gave the same window ends within 1 mV at every corner, and a clamp leak at -1 V of integrator output of 0.034, 2.87, 0.026 and 0.031 nA at tt, ss_hot, ss_cold and ff_cold. At 85 C the leak flows through the drain junction of the clamp that is off, so the longer channel hardly lowered it there.

### With the steeper `vcshift`

The tables above come from the `vcshift` with a 400 um degeneration resistor. With 267 um (design review case E1) the same bench at the four corners (`signoff sim signoff/timbel.toml vcshift`, the command that `make window` runs, on commit 1cd856a) gives the window below. Its ends are unchanged within 10 mV, the slope is a third steeper, and `vc` at -1 V of integrator output is within 15 mV of the low end, so the lock points all lie within 1 V of integrator output.

| Corner | vc low (V) | vc high (V) | vc at -1 V and +1 V (V) | Slope (V/V) | Clamp current at -1 V (nA) |
|---|---|---|---|---|---|
| tt | 0.073 | 0.725 | 0.074, 0.719 | 0.396 | 0.43 |
| ss_hot | 0.079 | 0.785 | 0.094, 0.725 | 0.382 | 0.78 |
| ss_cold | 0.086 | 0.757 | 0.088, 0.745 | 0.401 | 0.024 |
| ff_cold | 0.071 | 0.668 | 0.071, 0.666 | 0.408 | 0.16 |

The clamp current at -1 V is now mostly the clamps' own subthreshold current, since their wells sit on the MRC well level. The 3 kHz lock points lie near -0.7 V, where it is much smaller.

## Supply ripple on the levels (`make levels`)

The levels bench holds the integrator's differential output about `vcm`, loads `gf` and `gtune` with 100 pF of MRC gates and the wells with 20 pF, and sweeps a supply ripple from 100 Hz to 100 kHz. It reports the largest ripple over that band, per volt of supply, on `vcm`, on `vcm - gf`, on `well - vcm` and on `vc`, first with the bias pin's 5 uA source of 20 MOhm to vdd and then with that resistance taken away, which leaves the IP's own share. The figures below come from `make levels` on the working tree of commit b9a21cc, whose `bias` is the one of the corners' design, at the integrator outputs of the 3 kHz lock point (-0.7 V) and of about 10 kHz (+0.3 V).

| Corner | vc at -0.7 V and +0.3 V (V) | vcm (mV/V) | vcm - gf (mV/V) | well - vcm (mV/V) | vc (mV/V) | vc (% of vc per volt) |
|---|---|---|---|---|---|---|
| tt | 0.143, 0.529 | 722 | 536 | 909 | 77, 75 | 54, 14 |
| ss_hot | 0.184, 0.559 | 722 | 550 | 951 | 92, 89 | 50, 16 |
| ss_cold | 0.167, 0.560 | 722 | 537 | 922 | 65, 61 | 39, 11 |
| ff_cold | 0.110, 0.501 | 722 | 519 | 832 | 55, 52 | 50, 10 |

The figures with and without the pin's source differ by less than 7%, so today nearly all of the ripple is the divider's: `vcm` follows vdd at 13/18, and the other levels follow it partly and late. The plan's budgets are 10, 5, 10 and 2.5 mV/V and 0.5% of `vc` per volt, and none is met. A bias whose levels were built up from vss met them in the IP's own share but not with the pin's source, and did not reach the product (design failures, section Levels built up from vss).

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

The supply-tone bench puts 10 mV at 1 kHz on the supply of the running IP, locked at 5 kHz with a 300 mV tone on the slave, and reports the output at the tone and at the two sidebands relative to the 10 mV, and the tone seen on `vc`. It starts from a supply ramp, as the lock bench does. The figures below come from one run of `make supplytone` at tt with the netlists of commit 528f233, which the later commits leave unchanged. The output spectrum is taken over the last millisecond of the 12 ms run.

| Figure | Value |
|---|---|
| Output at 1 kHz, over the supply tone | -75.1 dB |
| Lower sideband at 4 kHz, over the supply tone | -31.5 dB |
| Upper sideband at 6 kHz, over the supply tone | -39.8 dB |
| Output at 5 kHz, over 300 mV | -0.06 dB |
| Tone on `vc` at 1 kHz (peak) | 0.122 mV |

The supply reaches the output mostly as sidebands of the signal, at -61.0 and -69.3 dBc for 10 mV of supply tone, and the tone on `vc` is 0.063% of its locked value of 0.195 V. The output at the tone itself lies 75 dB below it, since the schematic's two halves are exact mirrors.

## Lock on the drawn slave

The CI configuration simulates every `bpf` of its benches (the slave, the master and the held copy) as the cell extracted from the drawing, so the README's results table holds the drawn slave at every corner. Before that change, the lock bench ran at tt with the schematic and with the extracted `bpf`, three runs in parallel each (`signoff sim` at tt, 3, 5 and 10 kHz, on the working tree of commit 528f233).

| fref (kHz) | f0 error (%), schematic and drawn | Q, schematic and drawn | THD (dBc), schematic and drawn | PSRR (dB), schematic and drawn | DR (dB), schematic and drawn |
|---|---|---|---|---|---|
| 3 | 0.79, 0.77 | 4.877, 4.883 | -61.3, -61.1 | 192, 49.4 | 56.10, 56.10 |
| 5 | 0.73, 0.70 | 4.918, 4.924 | -57.4, -57.3 | not run, not run | not run, not run |
| 10 | 0.65, 0.62 | 4.991, 4.999 | -55.1, -55.1 | 196, 50.8 | 60.71, 60.71 |

The drawing moves f0 and Q by less than 0.03% and 0.2%. The schematic's supply rejection is set by numerical noise, as its halves are exact mirrors, while the drawing's small asymmetries give about 50 dB. The three runs took 332 CPU-seconds on the schematic and 458 on the drawn slave.

## Pull-in across the window (`make pullin-ends`)

`make pullin-ends` now runs 3 and 10 kHz from both rails at every corner, sixteen runs, and fails on any run that wrote no curve. It has not been run in that form on the committed blocks. The two runs below come from its earlier form.

The pull-in bench runs from the rail farthest from the lock point at the corner where that rail lies farthest in frequency: 3 kHz from the high rail at ff_cold, where the top of the window is near 21 kHz, and 10 kHz from the low rail at ss_hot, where its bottom is near 1.3 kHz. Each run starts the integrator at the rail and lasts 23 ms after its release. The figures come from one run of `make pullin-ends` on the schematic netlists of commit 528f233.

| Corner | fref (kHz) | Rail | vc at start (V) | vc at 6 ms (V) | vc at 22.8 ms (V) | Lock within the run |
|---|---|---|---|---|---|---|
| ff_cold | 3 | high | 0.683 | 0.681 | 0.237 | no |
| ss_hot | 10 | low | 0.080 | 0.091 | 0.555 | no |

Both loops leave their rail and pull in, but neither has locked by the end of the run. The 3 kHz loop stays near the top of the window for 6 to 8 ms, and the 10 kHz loop creeps near the bottom for about 10 ms, because far from lock the master's output is small against the limiter's gain and offset (design review case C2). The specification asks for the lock time at 8 kHz only, where the loop locks within 17.5 ms from either rail at every corner.

## Running slave against the held copy

The lock bench measures f0, Q, supply rejection and noise on a held copy of the slave, and it also compares the running slave's phase at fref, from the Fourier transform of its output and its source over the last period, with the held copy's. The post script turns that phase difference into `running_f0_hz`, the centre of a biquad of the held copy's Q with that phase at fref. The runs below are design runs of `signoff sim signoff/timbel.toml lock` at tt on the drawn slave, on the working tree after commit a3f6506, with the signal's amplitude and phase changed in a copy of the deck where the table says so.

| fref (kHz) | Signal | Held copy's f0 (Hz) | Phase difference (deg) | Running slave's centre (Hz) |
|---|---|---|---|---|
| 3 | 300 mV, 30 degrees after the reference | 3023.05 | -4.686 | 2997.80 |
| 3 | 300 mV, 120 degrees after the reference | 3023.05 | -4.689 | 2997.78 |
| 3 | 30 mV, 30 degrees after the reference | 3023.05 | -0.089 | 3022.57 |
| 10 | 300 mV, 120 degrees after the reference | 10062.24 | -3.360 | 10003.31 |
| 10 | 30 mV, 30 degrees after the reference | 10062.22 | -0.451 | 10054.27 |

At 300 mV the running slave's centre lies 0.6% to 0.8% below its small-signal f0, and the shift does not depend on the signal's phase against the reference, so it comes from the signal's amplitude rather than from the control voltage's ripple. With a 30 mV signal the two measurements agree within 0.08%.

In the five mismatch samples at 3 kHz (300 mV, 30 degrees), the running slave's centre against the held copy's f0 read -0.66%, +0.19%, -1.38%, -0.57% and -0.65%, against -0.84% without mismatch. Beyond the amplitude's shift, the running slave so lies 0.55% below to 1.03% above the held copy, which carries its own mismatch (design review case E3).

## Crossings (`make crossings`)

The block benches at the crossings of the specification's ranges (ss_cold_high, ss at -40 C and 3.6 V; ff_hot_low, ff at 85 C and 3.0 V; ff_wcs, ff with wcs passives at -40 C and 3.6 V; ss_bcs, ss with bcs passives at 85 C and 3.0 V), the lock bench at 3 and 10 kHz there, and the start-up bench with a 1 ms supply ramp at the four corners. The figures below come from the commands of `make crossings` on commit 528f233 with the netlists of that commit. The `bias` bench first failed at every crossing with "argument out of range for divide", because the records configuration then set a 5 ms pseudo-transient for every operating point, under which its 3-point DC sweep gave one point. The configuration now leaves that setting to the benches that need it, and the `bias` rows come from its rerun. The `stability` rows come from the same command on commit 156a62c, whose bench places the op-amp in each of its five places.

Every block works at every crossing, and no row is missed. The master's second op-amp, which drives the all-pass, keeps about 0.5 deg above the 55 deg of differential margin at ff_hot_low and ss_bcs. Its bench loads return to ground where in place they return to other op-amps' nodes, which loads it more than in place, and the slave's second op-amp, with less load, reads 66.6 deg or more there.

| Bench | Figure | ss_cold_high | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| bias | vcm (V), gf (V) | 2.597, 1.241 | 2.164, 1.128 | 2.597, 1.358 | 2.164, 1.016 |
| bias | bias currents (uA) | 5.05 | 5.03 to 5.04 | 5.06 | 5.02 |
| vcshift | window vc (V) | 0.088 to 0.799 | 0.064 to 0.657 | 0.087 to 0.810 | 0.065 to 0.647 |
| vcshift | clamp current at -1 V (nA) | 0.013 | 1.82 | 0.16 | 0.78 |
| limiter | swing over vc, delay (ns) | 1.06, 96 | 0.89, 87 | 1.07, 102 | 0.88, 83 |
| mrc | beta (uA/V2) | 0.752 | 0.538 | 0.797 | 0.504 |
| multiplier | gain (nA/V2) | 193 | 128 | 206 | 121 |
| stability | master's second op-amp, differential and common-mode phase margin (deg) | 67.4, 64.9 | 55.6, 53.4 | 67.7, 64.3 | 55.5, 54.2 |
| stability | slave's second op-amp (deg) | 81.1, 73.9 | 66.7, 61.8 | 81.4, 73.5 | 66.6, 62.6 |
| stability | first op-amp of either biquad (deg) | 73.7, 71.5 | 61.7, 60.4 | 73.7, 71.0 | 61.5, 61.3 |
| stability | all-pass op-amp (deg) | 94.6, 80.2 | 81.1, 69.4 | 95.2, 79.9 | 80.8, 70.1 |
| stability | integrator op-amp (deg) | 72.4, 89.3 | 70.5, 79.6 | 68.8, 89.2 | 70.9, 80.0 |
| startup | settling after a 20 us ramp (us) | 50.7 | 36.6 | 52.1 | 35.3 |

The lock bench at the crossings, schematic:

| Crossing | fref (kHz) | f0 error (%) | Q | THD (dBc) | vc settled (%) | DR (dB) |
|---|---|---|---|---|---|---|
| ss_cold_high | 3 | 0.50 | 4.73 | -62.8 | 0.41 | 56.6 |
| ss_cold_high | 10 | 0.53 | 4.81 | -57.8 | 0.001 | 61.6 |
| ff_hot_low | 3 | 1.19 | 4.99 | -54.8 | 0.19 | 55.6 |
| ff_hot_low | 10 | 0.83 | 5.15 | -52.1 | 0.003 | 59.9 |
| ff_wcs | 3 | 0.57 | 4.73 | -64.0 | 0.52 | 56.5 |
| ff_wcs | 10 | 0.54 | 4.81 | -57.5 | 0.005 | 61.5 |
| ss_bcs | 3 | 1.05 | 4.99 | -54.6 | 0.19 | 55.7 |
| ss_bcs | 10 | 0.80 | 5.15 | -52.5 | 0.002 | 60.0 |

With a 1 ms supply ramp the start-up bench reads 986.0 to 986.8 us at the four corners, counted from the start of the ramp. Since `vcm` follows the supply, every level comes within 50 mV of its final value as the ramp ends, and none stays in another state.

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
