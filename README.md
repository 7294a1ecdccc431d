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
| `vcm` | output | common-mode level for the driving stages, 13/18 of vdd |

## Results

The tables below come from one run of `.ci/run` on a clean clone of commit 832d8dd (8 cores), on schematic netlists. The first is signoff's spec/table.md of signoff/timbel.toml. A row with a run that gave no value reads "not measured", and signoff/pending gives each open row's reason and best figure. The drawn slave is signed off in signoff/bpf.toml, which ended in SIGNOFF PASS in the same run, with q_drawn 4.80 to 5.12 on the extracted biquad. Only SIGNOFF PASS is signed off, and signoff/timbel.toml ends in SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slave f0 error after lock, 5 kHz reference, typical corner (transistors) | at most 2 | 0.7167 | % | tt fref=5000 | 0.7167 | 0.7167 | met on the schematic |
| Slave f0 error after lock, 5 kHz reference, every corner (transistors) | at most 2 | 0.8652 | % | ss_hot fref=5000 | 0.5759 | 0.8652 | met on the schematic |
| Locked slave f0 error at 3, 5 and 10 kHz, extracted slave (transistors) | at most 2 |  | % |  |  |  | not measured |
| Locked slave f0 error across the fixed-seed mismatch run, extracted slave (transistors) | at most 3 |  | % |  |  |  | not measured |
| Locked slave Q, lower bound (5 less 15%) (transistors) | at least 4.25 | 4.7257 |  | ff_cold fref=3000 | 4.7257 | 5.1206 | met on the schematic |
| Locked slave Q, upper bound (5 plus 15%) (transistors) | at most 5.75 | 5.1206 |  | ss_hot fref=10000 | 4.7257 | 5.1206 | met on the schematic |
| Time after which the control voltage, averaged over each reference period, stays within 1% of its final value, from either integrator rail, 8 kHz (transistors) | at most 20 |  | ms |  |  |  | not measured |
| Peak-to-peak of the period-averaged control voltage over the last 5 ms after a pull-in, in % of its final value (no sustained oscillation) (transistors) | at most 1 | 55.047 | % | ff_cold fref=8000 rail=0 | 0.00196 | 55.047 | missed on the schematic |
| Peak-to-peak of the period-averaged control voltage over the last 5 ms of the lock run, in % of its final value (tuning loop stability) (transistors) | at most 1 | 1.757 | % | ss_cold fref=10000 | 0.009169 | 1.757 | missed on the schematic |
| Supply to differential output rejection, -20 log10 of differential output over supply ripple, worst over 100 Hz to 100 kHz (transistors) | at least 40 | 194.66 | dB | ff_cold fref=3000 | 194.66 | 230.8 | met on the schematic |
| Supply rejection across the fixed-seed mismatch run, worst over 100 Hz to 100 kHz (transistors) | at least 40 |  | dB |  |  |  | not measured |
| Supply rejection at 10 kHz (stretch) | at least 55 | 195.94 | dB | ss_cold fref=10000 | 195.94 | 240.85 | met on the schematic (stretch) |
| THD of the locked slave at 300 mV peak differential at the centre frequency (transistors) | at most -46 | -52.67 | dBc | ss_cold fref=3000 | -56.952 | -52.67 | met on the schematic |
| Signal (300 mV peak, taken as 212 mV rms) over differential output noise from f0/2 to 2 f0, an estimate from .noise with the control voltage held at lock, extracted slave | at least 54 |  | dB |  |  |  | not measured |
| Supply power of the locked IP at typical, 3.3 V, 27 C, from a transient (transistors) | at most 2.4 | 2.1089 | mW | tt fref=5000 | 2.1089 | 2.1089 | met on the schematic |
| Op-amp differential loop phase margin in its heaviest load (transistors) | at least 55 | 66.348 | deg | ff_cold | 66.348 | 73.273 | met on the schematic |
| Op-amp common-mode feedback loop phase margin in its heaviest load (transistors) | at least 45 | 65.252 | deg | ff_cold | 65.252 | 72.123 | met on the schematic |
| Time from the supply ramp until vcm and every op-amp output common mode are within 50 mV of final (transistors) | at most 1000 | 46.761 | us | ss_hot | 39.253 | 46.761 | met on the schematic |
| Verilog-A model's slave f0 against the transistors', worst over the control voltage window | at most 3 |  | % |  |  |  | not measured |

The lock bench's figures from that run follow, per corner, reference frequency and mismatch sample. f0 error, Q, supply rejection and noise come from the held slave copy, THD, settling and power from the running IP. A sample with no figures stopped at its transient's initial operating point.

| Corner | fref (kHz) | Sample | f0 error (%) | Q | THD (dBc) | vc settled (%) | DR (dB) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 |  | 0.90 | 4.87 | -55.0 | 0.754 | 56.1 | 2.10 |
| tt | 3 | 1 |  |  |  |  |  |  |
| tt | 3 | 2 |  |  |  |  |  |  |
| tt | 3 | 3 |  |  |  |  |  |  |
| tt | 3 | 4 |  |  |  |  |  |  |
| tt | 3 | 5 |  |  |  |  |  |  |
| tt | 5 |  | 0.72 | 4.91 | -54.8 | 0.290 | 58.3 | 2.11 |
| tt | 5 | 1 | 1.19 | 4.89 | -54.2 | 0.303 | 58.2 | 2.12 |
| tt | 5 | 2 |  |  |  |  |  |  |
| tt | 5 | 3 |  |  |  |  |  |  |
| tt | 5 | 4 |  |  |  |  |  |  |
| tt | 5 | 5 |  |  |  |  |  |  |
| tt | 10 |  | 0.60 | 4.99 | -54.7 | 0.042 | 60.7 | 2.13 |
| tt | 10 | 1 | 0.72 | 4.97 | -54.5 | 0.037 | 60.6 | 2.14 |
| tt | 10 | 2 | 0.79 | 4.99 | -54.4 | 0.133 | 60.7 | 2.13 |
| tt | 10 | 3 | 0.69 | 5.04 | -54.4 | 0.004 | 60.7 | 2.13 |
| tt | 10 | 4 | 0.36 | 5.01 | -54.2 | 0.211 | 60.7 | 2.13 |
| tt | 10 | 5 | 0.47 | 4.99 | -54.5 | 0.094 | 60.7 | 2.11 |
| ss_hot | 3 |  | 7.11 | 4.99 | -54.8 | 0.355 | 57.5 | 1.89 |
| ss_hot | 5 |  | 0.87 | 5.04 | -52.1 | 0.406 | 59.2 | 1.90 |
| ss_hot | 10 |  | 0.67 | 5.12 | -53.5 | 0.145 | 61.3 | 1.92 |
| ss_cold | 3 |  | 0.88 | 4.82 | -52.7 | 1.189 | 57.3 | 1.89 |
| ss_cold | 5 |  | 0.79 | 4.85 | -53.8 | 0.279 | 59.5 | 1.90 |
| ss_cold | 10 |  | 0.71 | 4.91 | -53.8 | 1.757 | 62.0 | 1.91 |
| ff_cold | 3 |  | 0.53 | 4.73 | -57.0 | 1.092 | 54.9 | 2.32 |
| ff_cold | 5 |  | 0.58 | 4.76 | -59.2 | 0.130 | 57.3 | 2.33 |
| ff_cold | 10 |  | 0.54 | 4.82 | -56.9 | 0.009 | 60.0 | 2.34 |

The pull-in bench starts the integrator at either rail with an 8 kHz reference and runs 15 ms. From the high rail the loop locks at every corner. From the low rail it is still pulling in at the end, because the limiter's drive collapses far from lock.

| Corner | Rail | vc at start (V) | vc final (V) | Lock (ms) | Settled (%) |
|---|---|---|---|---|---|
| ff_cold | low | 0.073 | 0.216 |  | 55.047 |
| ff_cold | high | 0.682 | 0.216 | 7.88 | 0.009 |
| ss_cold | low | 0.088 | 0.278 |  | 48.945 |
| ss_cold | high | 0.758 | 0.278 | 8.50 | 0.029 |
| ss_hot | low | 0.093 | 0.444 |  | 4.627 |
| ss_hot | high | 0.722 | 0.444 | 6.50 | 0.002 |
| tt | low | 0.075 | 0.314 |  | 47.964 |
| tt | high | 0.734 | 0.317 | 7.88 | 0.006 |

The whole of CI (`.ci/run` on that clean clone, 8 cores) took 19 min 44 s of wall time and 144.4 minutes of CPU (user time 8667 s). The last run, on a clean clone of commit 6fbe6a1, whose rows read the same, took 23 min 54 s of wall time and 175.1 minutes of CPU (user time 10505 s), over the budget of 150 CPU-minutes, so the budget is not yet held from run to run (listed in signoff/pending).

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

The slave biquad `bpf` is drawn by Magic Tcl scripts from the kit's device generators: layout/mrc.tcl draws the MRC unit, layout/ota.tcl the op-amp and layout/bpf.tcl the biquad. The twenty MRC units lie in one common-centroid column of 23 rows with a dummy at each end and one in the middle, so that R1, R2 and R3 share their centroid. The six capacitors lie in one mirror-symmetric row, each as four plates, and the two op-amps are mirrored about the centre line. Unit W and L, unit counts and capacitor sizes are parameters, and the capacitor sizes are read from spice/bpf.spice. The cell is 989 by 354 um. `make` builds build/gds/{mrc,ota,bpf}.gds, and `make layout-png` draws doc/bpf_layout.png from the GDS with KLayout.

![bpf layout](doc/bpf_layout.png)

signoff/bpf.toml signs the drawn cells off: the kit's DRC, netgen LVS against the schematics, extraction, and row q_drawn on the extracted biquad alone. A planted layout fault swaps the R3 units' summing-node terminals in the script, and LVS catches it.

## Verification

Every row of the specification has a plain ngspice deck in benches/, run by `signoff` at the four corners of the locked limits (tt, ss_hot, ss_cold, ff_cold) and over five fixed mismatch seeds where a row asks for them. Leaf cells are simulated from their xschem schematics with junction areas. signoff/timbel.toml simulates the schematic `bpf`, because a lock run on the extracted biquad costs about four times the CPU and CI would pass its budget (see the design failures). The rows that want the drawn slave stay in signoff/pending, and `make extracted` records the lock bench on it.

| Bench | What it runs | Figures |
|---|---|---|
| `lock` | a phase search on a held copy of the slave finds the integrator's start near lock, the whole IP then locks for 1.5 ms plus a 5 ms window while a 300 mV tone at fref passes the slave, and the held copy is set to the locked `gf - gtune` | f0 error, Q, THD, `vc` settling, loop time constant, power, PSRR, noise (DR) |
| `pullin` | the integrator starts at either rail and the loop pulls in to 8 kHz over 15 ms | lock time, settled `vc` |
| `startup` | a 20 us supply ramp from zero | settling of `vcm` and every op-amp output common mode |
| `stability` | one op-amp in the biquad's heaviest load | differential and common-mode phase margin, GBW, DC gain, noise |
| `bpf` | the biquad alone with `gtune` set `vc` below the replica's `gf` | f0, Q |
| `bias`, `vcshift`, `limiter`, `mrc`, `multiplier` | the leaf blocks alone | levels, window, driver impedance, delay, conductance, detector gain |

The f0 and Q come from the project's Tcl measurement (scripts/bandpass.tcl), which the lock and bpf benches run as their post scripts. Its tests are in tests/ and run with `tclsh tests/run.tcl`. The broken inputs that the tests feed it are files in tests/cases, written by their generator there.

Recorded runs that are too long for CI are make targets whose results stand in records/README.md: `make window` sweeps the `vc` window at every corner, `make injection` measures the ripple that the biquads inject into the gate drivers, `make supplytone` puts a 10 mV, 1 kHz tone on the supply of the running IP, and `make extracted` runs the lock bench on the drawn slave.

## Using the repository

The project needs the machine's EDA image: ngspice 45, xschem, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh with tcllib, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves into build/xschem and draws the layouts into build/gds |
| `make sim` | runs the lock bench at typical and prints f0, Q and THD |
| `make test` | runs the Tcl tests and `signoff run` on each configuration |

CI runs `.ci/run`, which installs the Debian packages it needs, builds from source, runs `make test` and prints signoff/pending.
