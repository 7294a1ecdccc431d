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
