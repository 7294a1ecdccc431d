# TIMBEL

TIMBEL is a self-tuning bandpass filter, hard IP for the analog front end of a mixed-signal microcontroller on IHP SG13G2. Its centre frequency locks to a reference tone anywhere from 3 kHz to 10 kHz, with Q held at 5. It runs from 3.0 to 3.6 V over -40 to 85 C, on sg13_hv MOS, cap_cmim and rppd.

The filter is a fully balanced TQE bandpass biquad whose resistors are MRC cells, each four sg13_hv_pmos in triode. Q is set by the ratio of unit counts (R1 and R3 five units, R2 nine units, RIN one unit), and C2 is 0.9% larger than C1 and C3 to take back what the op-amps' finite gain costs Q. The centre frequency is tuned master-slave: a replica biquad (the master) sees the reference, a first-order MRC-C all-pass shifts its output by 90 degrees, a limiter squares it, and an MRC multiplier compares it with the reference. The integrator behind the multiplier sets, through `vcshift`, the tuned gate `gtune` of every MRC unit in both biquads, below the fixed gate `gf` that a replica holds at the top of the triode window. The MRC wells sit on their own buffered level one divider unit above `vcm`, which lifts `gf` and widens the tuning window, and two-stage buffers drive `gf` and `gtune` against the charge that the tuned gates inject.

```
 refp/refn --+---------------------------------------------+ (multiplier sources)
   (10k)     |                                             v
             +--> master bpf --> allpass --> limiter --> multiplier --> integrator --> vcshift --> gtune
                     ^              ^                                                             |
                     +--------------+-------------------------------------------------------------+
 inp/inn --> slave bpf --> outp/outn                                     gtune also drives the slave
 ibias (5 uA) --> bias --> every op-amp, limiter, vcshift; vcm; gf (triode replica); well
```

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 3.0 to 3.6 V, 0 V |
| `ibias` | input | 5 uA into the pin |
| `refp`, `refn` | input | reference tone, 300 mV peak differential, common mode at `vcm` |
| `inp`, `inn` | input | signal, common mode at `vcm` |
| `outp`, `outn` | output | filtered signal, 5 pF per side |
| `vcm` | output | common-mode level for the driving stages, 13/18 of vdd, from the bias divider's tap of about 166 kOhm with 34 pF on chip. It takes gate loads only, with no DC current and no added capacitor, and every figure is for an unloaded `vcm`. |

## Results

The tables below come from one run of `.ci/run` on a clean clone of commit 156a62c (8 cores, otherwise idle). Every `bpf` of the benches, the slave, the master and the held copy, is the cell extracted from the drawing, and the other blocks are simulated from their schematics, which signoff's table calls "on the schematic". The first table is signoff's spec/table.md of signoff/timbel.toml, and signoff/pending gives each open row's reason and best figure. signoff/bpf.toml, which signs off the drawn slave on its own, ended in SIGNOFF PASS in the same run, and signoff/timbel.toml ended in SIGNOFF OPEN, with supply rejection across the mismatch run the one row missed. The stretch row psrr_10k, which gates nothing, missed its 55 dB at 50.5 dB. Only SIGNOFF PASS is signed off. The op-amp rows after the model's come from signoff/timbel.toml itself and hold each of the op-amp's other places to the limits of the two locked op-amp rows, which read its heaviest place. The commits after 156a62c change documents only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slave f0 error after lock, 5 kHz reference, typical corner (transistors) | at most 2 | 0.7095 | % | tt fref=5000 | 0.7095 | 0.7095 | met on the schematic |
| Slave f0 error after lock, 5 kHz reference, every corner (transistors) | at most 2 | 0.8607 | % | ss_hot fref=5000 | 0.5331 | 0.8607 | met on the schematic |
| Locked slave f0 error at 3, 5 and 10 kHz, extracted slave (transistors) | at most 2 | 1.0145 | % | ss_hot fref=3000 | 0.4782 | 1.0145 | met on the schematic |
| Locked slave f0 error across the fixed-seed mismatch run, extracted slave (transistors) | at most 3 | 1.6258 | % | tt fref=3000 sample 3 | 0.0182 | 1.6258 | met on the schematic |
| Locked slave Q, lower bound (5 less 15%) (transistors) | at least 4.25 | 4.7488 |  | ff_cold fref=3000 | 4.7488 | 5.1508 | met on the schematic |
| Locked slave Q, upper bound (5 plus 15%) (transistors) | at most 5.75 | 5.1508 |  | ss_hot fref=10000 | 4.7488 | 5.1508 | met on the schematic |
| Time after which the control voltage, averaged over each reference period, stays within 1% of its final value, from either integrator rail, 8 kHz (transistors) | at most 20 | 17.5 | ms | ss_hot fref=8000 rail=0 | 7 | 17.5 | met on the schematic |
| Peak-to-peak of the period-averaged control voltage over the last 5 ms after a pull-in, in % of its final value (no sustained oscillation) (transistors) | at most 1 | 0.10666 | % | ss_hot fref=8000 rail=0 | 3.5948e-05 | 0.10666 | met on the schematic |
| Peak-to-peak of the period-averaged control voltage over the last 5 ms of the lock run, in % of its final value (tuning loop stability) (transistors) | at most 1 | 0.4217 | % | ss_cold fref=3000 | 0.00057394 | 0.4217 | met on the schematic |
| Supply to differential output rejection, -20 log10 of differential output over supply ripple, worst over 100 Hz to 100 kHz (transistors) | at least 40 | 50.454 | dB | ff_cold fref=10000 | 50.454 | 52.71 | met on the schematic |
| Supply rejection across the fixed-seed mismatch run, worst over 100 Hz to 100 kHz (transistors) | at least 40 | 12.839 | dB | tt fref=3000 sample 2 | 12.839 | 52.376 | missed on the schematic |
| Supply rejection at 10 kHz (stretch) | at least 55 | 50.528 | dB | ff_cold fref=10000 | 50.528 | 65.959 | missed on the schematic (stretch) |
| THD of the locked slave at 300 mV peak differential at the centre frequency (transistors) | at most -46 | -53.606 | dBc | ss_hot fref=10000 | -65.356 | -53.606 | met on the schematic |
| Signal (300 mV peak, taken as 212 mV rms) over differential output noise from f0/2 to 2 f0, an estimate from .noise with the control voltage held at lock, extracted slave | at least 54 | 54.871 | dB | ff_cold fref=3000 | 54.871 | 62.022 | met on the schematic |
| Supply power of the locked IP at typical, 3.3 V, 27 C, from a transient (transistors) | at most 2.4 | 2.1158 | mW | tt fref=5000 | 2.1158 | 2.1158 | met on the schematic |
| Op-amp differential loop phase margin in its heaviest load (transistors) | at least 55 | 60.375 | deg | ff_cold | 60.375 | 67.391 | met on the schematic |
| Op-amp common-mode feedback loop phase margin in its heaviest load (transistors) | at least 45 | 57.509 | deg | ff_cold | 57.509 | 64.745 | met on the schematic |
| Time from the supply ramp until vcm and every op-amp output common mode are within 50 mV of final (transistors) | at most 1000 | 46.887 | us | ss_hot | 39.425 | 46.887 | met on the schematic |
| Verilog-A model's slave f0 against the transistors', worst over the control voltage window | at most 3 | 0.8321 | % | ss_hot | 0.1932 | 0.8321 | met on the schematic |
| Tuning-loop integrator op-amp differential loop phase margin in its own feedback and loads (transistors) | at least 55 | 70.252 | deg | ff_cold | 70.252 | 76.781 | met on the schematic |
| Tuning-loop integrator op-amp common-mode feedback loop phase margin in its own feedback and loads (transistors) | at least 45 | 82.868 | deg | ff_cold | 82.868 | 89.264 | met on the schematic |
| Slave's second op-amp differential loop phase margin in its own feedback and loads (transistors) | at least 55 | 72.131 | deg | ff_cold | 72.131 | 81.076 | met on the schematic |
| Slave's second op-amp common-mode feedback loop phase margin in its own feedback and loads (transistors) | at least 45 | 65.917 | deg | ff_cold | 65.917 | 73.844 | met on the schematic |
| First op-amp of either biquad, differential loop phase margin in its own feedback and loads (transistors) | at least 55 | 67.037 | deg | ff_cold | 67.037 | 73.696 | met on the schematic |
| First op-amp of either biquad, common-mode feedback loop phase margin in its own feedback and loads (transistors) | at least 45 | 64.568 | deg | ff_cold | 64.568 | 71.421 | met on the schematic |
| All-pass op-amp differential loop phase margin in its own feedback and loads (transistors) | at least 55 | 86.942 | deg | ff_cold | 86.942 | 94.503 | met on the schematic |
| All-pass op-amp common-mode feedback loop phase margin in its own feedback and loads (transistors) | at least 45 | 73.258 | deg | ff_cold | 73.258 | 80.139 | met on the schematic |

The lock bench's figures from that run follow, per corner, reference frequency and mismatch sample. f0 error, Q, supply rejection and noise come from the held slave copy, and THD, settling and power from the running IP. The centre for the tone is the running slave's centre for its 300 mV tone, from its phase at fref against the held copy's, as a signed difference from fref. The bench measures supply rejection and noise at 3 and 10 kHz only. The integrator's two load capacitors of commit 156a62c shift the mismatch draw of every device instantiated after them, so the mismatch samples below are other parts than those of earlier runs. Without mismatch the f0 errors moved by at most 0.01%, supply rejection and THD by at most 0.3 dB, and Q, DR, power and the pull-in times not at all in the digits shown.

| Corner | fref (kHz) | Sample | f0 error (%) | Centre for the tone (%) | Q | THD (dBc) | vc settled (%) | PSRR (dB) | DR (dB) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 |  | 0.78 | -0.07 | 4.90 | -61.3 | 0.248 | 51.7 | 56.1 | 2.11 |
| tt | 3 | 1 | 0.51 | -0.31 | 5.09 | -59.2 | 0.195 | 27.4 | 56.0 | 2.13 |
| tt | 3 | 2 | 0.52 | -0.39 | 5.50 | -53.7 | 0.171 | 12.8 | 55.1 | 2.11 |
| tt | 3 | 3 | 1.63 | 0.75 | 4.85 | -57.0 | 0.161 | 50.6 | 56.2 | 2.11 |
| tt | 3 | 4 | 0.78 | 0.18 | 5.03 | -58.4 | 0.224 | 31.1 | 55.9 | 2.11 |
| tt | 3 | 5 | 0.02 | -0.24 | 4.85 | -53.4 | 0.249 | 36.3 | 56.0 | 2.08 |
| tt | 5 |  | 0.71 | -0.04 | 4.94 | -57.3 | 0.026 |  |  | 2.12 |
| tt | 5 | 1 | 0.53 | -0.19 | 5.07 | -56.6 | 0.027 |  |  | 2.14 |
| tt | 5 | 2 | 0.37 | -0.24 | 5.21 | -55.0 | 0.054 |  |  | 2.12 |
| tt | 5 | 3 | 1.29 | 0.50 | 4.93 | -57.0 | 0.041 |  |  | 2.11 |
| tt | 5 | 4 | 0.72 | 0.09 | 5.01 | -56.6 | 0.028 |  |  | 2.11 |
| tt | 5 | 5 | 0.07 | -0.14 | 4.89 | -55.9 | 0.031 |  |  | 2.09 |
| tt | 10 |  | 0.63 | 0.04 | 5.01 | -55.0 | 0.001 | 51.0 | 60.7 | 2.14 |
| tt | 10 | 1 | 0.54 | -0.03 | 5.10 | -54.7 | 0.005 | 35.6 | 60.7 | 2.16 |
| tt | 10 | 2 | 0.36 | -0.08 | 5.09 | -54.5 | 0.003 | 21.7 | 60.6 | 2.14 |
| tt | 10 | 3 | 1.01 | 0.36 | 5.02 | -55.2 | 0.004 | 52.4 | 60.7 | 2.13 |
| tt | 10 | 4 | 0.59 | 0.03 | 5.05 | -54.9 | 0.003 | 38.0 | 60.7 | 2.13 |
| tt | 10 | 5 | 0.09 | 0.01 | 4.95 | -54.8 | 0.001 | 45.3 | 60.6 | 2.11 |
| ss_hot | 3 |  | 1.01 | -0.02 | 5.01 | -54.6 | 0.198 | 52.3 | 57.2 | 1.90 |
| ss_hot | 5 |  | 0.86 | -0.03 | 5.06 | -53.4 | 0.066 |  |  | 1.91 |
| ss_hot | 10 |  | 0.74 | 0.07 | 5.15 | -53.6 | 0.003 | 51.6 | 61.3 | 1.93 |
| ss_cold | 3 |  | 0.86 | -0.10 | 4.84 | -58.5 | 0.422 | 52.7 | 57.2 | 1.90 |
| ss_cold | 5 |  | 0.79 | -0.05 | 4.87 | -56.4 | 0.066 |  |  | 1.90 |
| ss_cold | 10 |  | 0.70 | 0.03 | 4.93 | -54.1 | 0.002 | 52.2 | 62.0 | 1.92 |
| ff_cold | 3 |  | 0.48 | -0.11 | 4.75 | -65.4 | 0.345 | 51.2 | 54.9 | 2.33 |
| ff_cold | 5 |  | 0.53 | -0.07 | 4.78 | -60.1 | 0.048 |  |  | 2.33 |
| ff_cold | 10 |  | 0.53 | 0.00 | 4.84 | -57.4 | 0.006 | 50.5 | 60.0 | 2.35 |

The pull-in bench starts the integrator at either rail with an 8 kHz reference and runs 23 ms after its release.

| Corner | Rail | vc at start (V) | vc final (V) | Lock (ms) | Settled (%) |
|---|---|---|---|---|---|
| tt | low | 0.075 | 0.317 | 13.00 | 0.006 |
| tt | high | 0.739 | 0.317 | 7.38 | 0.004 |
| ss_hot | low | 0.080 | 0.444 | 17.50 | 0.107 |
| ss_hot | high | 0.794 | 0.444 | 8.00 | 0.002 |
| ss_cold | low | 0.088 | 0.278 | 9.25 | <0.001 |
| ss_cold | high | 0.771 | 0.278 | 7.50 | 0.001 |
| ff_cold | low | 0.073 | 0.216 | 8.12 | 0.011 |
| ff_cold | high | 0.683 | 0.216 | 7.00 | 0.009 |

The whole of CI (`.ci/run` on that clean clone, 8 cores, with no other load on the machine) took 16 min 50 s of wall time and 120.0 minutes of CPU (user time 7200 s), against the budget of 150 CPU-minutes. A CI run on a clean clone of commit f159b8d, which changes only documents and the pending list's reasons after 156a62c, gave the same figures in every row and took 16 min 3 s of wall time and 114.6 minutes of CPU (user time 6877 s) on the same idle machine. The last CI run, on a clean clone of commit 100bc7e, which changes only documents and the pending list's reasons after f159b8d, ran in a later session on a machine that was idle when it started. It gave the same figures in every row and took 43 min 1 s of wall time and 288.9 minutes of CPU (user time 17331 s), which is over the budget. An earlier run in the same session, on commit 39cebf2, took 271.0 CPU-minutes. With the same netlists and benches these runs needed 2.4 to 2.5 times the CPU of the run on f159b8d, so the budget is now open (signoff/pending). In the run on 100bc7e the 27 lock runs took about 214 minutes and the 8 pull-in runs about 75, by the times of their run folders' files.

## Blocks

| Block | Kind | Contents |
|---|---|---|
| `mrc` | xschem leaf, drawn | one MRC unit, four sg13_hv_pmos W/L 2/120, body on `well` |
| `multiplier` | xschem leaf | the phase detector's MRC cell, W/L 0.5/140 |
| `ota` | xschem leaf, drawn | two-stage Miller fully differential op-amp, rppd common-mode sense |
| `limiter` | xschem leaf | soft limiter whose outputs swing from `gfbuf` down by `vc` |
| `vcshift` | xschem leaf | integrator output to `gtune` through a buffer, clamps, `gfbuf`, and `ivc` for the limiter |
| `bias` | xschem leaf | 5 uA mirror tree, `vcm` divider, `gf` replica and buffer, `well` buffer |
| `bpf` | SPICE, drawn | the biquad, master and slave |
| `allpass` | SPICE | the 90 degree shifter |
| `pd` | SPICE | limiter, multiplier, integrator and `vcshift` |
| `timbel` | SPICE | the top level |

## Layout

The slave biquad `bpf` is drawn by Magic Tcl scripts from the kit's device generators: layout/mrc.tcl draws the MRC unit, layout/ota.tcl the op-amp and layout/bpf.tcl the biquad. The twenty MRC units lie in one common-centroid column of 23 rows with a dummy at each end and one in the middle, so that R1, R2 and R3 share their centroid. The capacitors lie in one common-centroid row of twelve columns of two plates, each column one half of a capacitor. Each half takes two columns mirrored about the centre, so that all six halves share their centroid, and C1, C2 and C3 each pair an outer column with an inner one. The two op-amps are mirrored about the centre line. Unit W and L, unit counts and capacitor sizes are parameters, and the capacitor sizes are read from spice/bpf.spice. The cell is 989 by 354 um. `make` builds build/gds/{mrc,ota,bpf}.gds, and `make layout-png` draws doc/bpf_layout.png from the GDS with KLayout.

![bpf layout](doc/bpf_layout.png)

signoff/bpf.toml signs the drawn cells off: the kit's DRC, netgen LVS against the schematics, extraction, and row q_drawn on the extracted biquad alone. A planted layout fault swaps the R3 units' summing-node terminals in the script, and LVS catches it.

## Verification

Every row of the specification has a plain ngspice deck in benches/, run by `signoff` at the four corners of the locked limits (tt, ss_hot, ss_cold, ff_cold) and over five fixed mismatch seeds where a row asks for them. Leaf cells are simulated from their xschem schematics with junction areas, and every `bpf` of the benches is the cell that signoff extracts from the drawing.

| Bench | What it runs | Figures |
|---|---|---|
| `lock` | a phase search on a held copy of the slave finds the integrator's start near lock, the whole IP starts from a supply ramp with `vc` held there, then locks for 2 ms plus a 5 ms window while a 300 mV tone at fref passes the slave, and the held copy is set to the locked `gf - gtune` | f0 error, Q, THD, `vc` settling, loop time constant, power, PSRR, noise (DR), the running slave's centre for its 300 mV tone |
| `pullin` | the integrator starts at either rail and the loop pulls in to 8 kHz over 23 ms | lock time, settled `vc` |
| `startup` | a 20 us supply ramp from zero | settling of `vcm` and every op-amp output common mode |
| `stability` | the op-amp in each of its five places, with that place's feedback and neighbours: the master's second op-amp (the heaviest load), the slave's second, the first of either biquad, the all-pass and the integrator | differential and common-mode phase margin in each place, GBW, DC gain and noise in the heaviest |
| `bpf` | the biquad alone with `gtune` set `vc` below the replica's `gf` | f0, Q |
| `bias`, `vcshift`, `limiter`, `mrc`, `multiplier` | the leaf blocks alone | levels, window, driver impedance, delay, conductance, detector gain |
| `inputs` | the whole IP with the integrator held where the slave's f0 equals a frequency, for the datasheet | input impedance of `inp`/`inn` and `refp`/`refn`, output noise density at f0 |
| `model` | fits the Verilog-A model (model/timbel.va) to the block benches at the corner, then compares its slave f0 with the transistor biquad's across the `vc` window | `f0_err_pct` and every fitted parameter |

The f0 and Q come from the project's Tcl measurement (scripts/bandpass.tcl), which the lock and bpf benches run as their post scripts. Its tests are in tests/ and run with `tclsh tests/run.tcl`. The broken inputs that the tests feed it are files in tests/cases, written by their generator there.

Recorded runs that are too long for CI, or that look at one effect alone, are make targets whose results stand in records/README.md: `make window` sweeps the `vc` window at every corner, `make levels` measures the supply ripple on `vcm`, `gf`, the wells and `vc` at every corner, `make injection` measures the ripple that the biquads inject into the gate drivers, `make supplytone` puts a 10 mV, 1 kHz tone on the supply of the running IP, `make pullin-ends` pulls in across the whole window, `make crossings` runs the blocks and the lock at the crossings of the specification's ranges, and `make model-sweep`, `make model-spectrum` and `make model-pullin` run the Verilog-A model. `make datasheet` runs the benches behind the datasheet's curves and draws them with gnuplot (doc/datasheet.rst).

## Using the repository

The project needs the machine's EDA image: ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh with tcllib, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves into build/xschem, draws the layouts into build/gds and compiles the Verilog-A model into build/model |
| `make sim` | runs the lock bench at typical and prints f0, Q and THD |
| `make test` | runs the Tcl tests and `signoff run` on each configuration |

CI runs `.ci/run`, which installs the Debian packages it needs, builds from source, runs `make test` and prints signoff/pending.
