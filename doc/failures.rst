Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix now in the design, or the reason it is still open. A figure that names a bench comes from that bench. Figures called design runs come from scratch ngspice decks run while designing, which are not kept in the project.

Node name ``gt`` breaks ngspice expressions
-------------------------------------------

The tuned gate was first called ``gt``, as in the plan. In a ``.control`` block ``v(gf)-v(gt)`` failed to parse, because ngspice reads ``gt`` as the operator "greater than". The node is now ``gtune`` in every cell, subcircuit and bench.

All-pass with a gain of one
---------------------------

The first all-pass netlist placed the input MRC units and the input capacitors on the same summing node, so the transfer was ``(G + sC)/(G + sC)`` and its phase stayed near zero. The capacitors now cross to the other summing node, which gives ``(G - sC)/(G + sC)`` and -90 degrees at the biquad's f0.

Limiter never toggled
---------------------

The first limiter drove a CMOS inverter straight from the comparator's first stage. That stage swings between 1.3 V and 3.3 V, while the inverter switched near 1 V, so its output never moved. A pMOS common-source stage of twice the mirror's width was added to trip at balance. That comparator was later replaced (see the next entries).

Comparator limiter slow and fragile in the loop
-----------------------------------------------

With a comparator, inverters and nMOS switches between ``gfbuf`` and ``gtcopy``, every edge of the limiter cost ngspice about 100 time points, so a 1 ms stretch of the whole loop at 5 kHz took 2000 points against 550 without the limiter (design runs). Runs also stopped with "timestep too small" at a limiter edge, at 1 to 2 ms, with the limiter fed from an ideal bias current too. The limiter is now analog. A first pair with 200 kOhm loads feeds an output pair whose tail is ``ivc``, a copy of the current that sets ``vc`` in ``vcshift``, and the steered currents pull the outputs down from ``gfbuf`` through resistors matched to R1. The outputs still swing between ``gfbuf`` and ``gfbuf - vc``, so the loop constant keeps its independence of the filter's beta. A 4 ms stretch of the loop then took about 2100 time points with no failure (design run), and the limiter bench at tt gives 94 ns of delay on both edges (0.34 degrees at 10 kHz), 97.5% of the full swing at 300 mV and 31% of it at 4.5 mV.

Timestep failures in long runs
------------------------------

Long runs of the whole loop stopped with "timestep too small", always reported at ``ibias``, between 1 and 11 ms into the transient and at any corner. For a given netlist the failure came at the same instant every time, and it went away with small changes to the netlist. It stayed with ideal resistors in place of rppd and with the limiter fed from an ideal current, and it went away when the bias block's ``gf`` output or its eight current outputs were replaced by ideal sources. The bias block's ``gf`` follower now runs at 10 uA instead of 2.5 uA (its feed M14 and sink M3 four times wider), so ``gf`` holds better against the MRC gates. The benches give the ``ibias`` pin 2 pF, as a pad and its wiring would, and every simulation runs with ``rshunt=1e12``, ``gmin=1e-11``, ``itl4=100`` and ``trtol=10``. With Gear integration and these options an 8 ms stretch of the lock bench at tt that had failed at 6.4 ms ran to its end, but the lock runs at ss_cold and ff_cold still stopped at 4.8 and 5.2 ms. With trapezoidal integration a 6 ms stretch of the ss_cold run passed (design runs on copies of the lock bench's deck), so the benches now use it. In the first cut's CI run the lock and pull-in runs at ss_cold and ff_cold still stopped, between 1.7 and 24 ms. The low-impedance gate drivers and the leaks in the limiter's mirrors (see below) let the lock runs at every corner run to their ends.

Third harmonic of the biquad
----------------------------

With ``gf`` 0.31 V of overdrive above the MRC threshold, the locked IP gave THD of -45.3 dBc against the specification's -46 dBc (lock bench at tt, 5 kHz). The first op-amp's outputs swing 0.21 V on each side, two thirds of that overdrive. Runs of the slave alone with an ideal ``gtune`` at the locked ``vc``, made while designing and not kept as benches, gave HD3 of -48 dBc with that overdrive, -56 dBc with 0.43 V and -63 dBc with 0.56 V, while Q fell from 4.9 to 4.75 and 4.6. The ``gf`` replica's source now sits 1.5 divider units below ``vcm`` instead of one, which gives 0.41 V of overdrive at tt (bias bench), and the 0.56 V of a two-unit tap was not taken because it also narrows the ``vc`` window at 3.0 V.

Ripple on ``gtune``
-------------------

The multiplier's output has a large component at twice the reference, which the integrator passes to ``gtune`` and which modulates both biquads. The first answer was a higher resistance from ``gfbuf`` to ``gtune``, so that the 100 pF of MRC gates on ``gtune`` would filter the ripple. With 1.04 MOhm THD got worse, -38.7 dBc at 3 kHz and -44.1 dBc at 5 kHz (lock bench at tt), with ``gtune`` ripple of 8% and 4.2% of ``vc``.

The reason is that the biquads themselves inject charge into ``gtune`` at twice the signal frequency, through the gate-to-channel capacitance of the tuned MRC devices, whose channels carry the signal. The even-order part of that charge does not cancel between the two halves of an MRC unit. The injection bench (``make injection``, tt, 5 kHz, loop open) puts 8.5 mV peak-to-peak on ``gtune`` through 104 kOhm and 10.2 mV through 520 kOhm, and the slave's THD is then -47.5 dBc and -44.4 dBc, against about -56 dBc with an ideal ``gtune``. The same bench with 200 pF more on ``gtune`` and 104 kOhm gives 4.1 mV and -51.3 dBc, and with 400 pF 2.6 mV and -53.3 dBc.

``vcshift`` then fed ``gtune`` through 104 kOhm and held it with 200 pF of cmim, which also filtered the loop's ripple above 5 kHz, and the integrator capacitors became 40 pF instead of 20 pF, which halved the loop constant. That passive hold has since given way to low-impedance drivers behind a filter for the loop's ripple (see Passive hold on ``gtune``).

The ``vc`` window at the corners
--------------------------------

With MRC units of W/L 2/150 the top of the window held 10 kHz at tt only at its edge, and not at ss_hot. The units are now W/L 2/120. The window still spans only a ratio of 4 to 5 in ``vc`` (Recorded runs, section Control-voltage window), while 3 to 10 kHz over the corners' spread of beta over C needs about 6.3. In the CI run the loop rests on its low clamp at 3 kHz at tt (f0 5.3% high) and on its clamps at 3 and 10 kHz at ss_hot. The wells on their own level and the resized ``vcshift`` fixed this (see Wells at vdd capped the window).

Pull-in park that misses the low clamp
--------------------------------------

The pull-in bench parks the loop with a 1.2 kHz reference before it steps to 8 kHz. That far below the master's f0 the detector's output is weak, and after 8 ms ``vc`` sits at 0.32 V at tt and 0.35 V at ss_hot instead of at the low clamp (pull-in bench in the CI run). The lock from the low rail was therefore not shown. The pull-in bench now starts the integrator at a rail with ``.ic`` instead of parking it.

Q below 5 on the schematic
--------------------------

The held slave read Q of 4.61 to 4.78 on the schematic while the unit counts give 5. Runs of the slave alone at tt, held at ``vc`` of 0.15, 0.3 and 0.5 V (design runs on copies of the ``bpf`` bench's deck), gave 4.62, 4.67 and 4.71 with the real op-amps. With both op-amps replaced by controlled sources of gain 5e4 the same runs gave 5.06, 5.10 and 5.10, and MRC units of W/L 0.5/30 gave 5.00 at every ``vc``. So the shortfall of about 0.44 comes from the op-amps and is nearly the same at every f0. Each MRC presents its summing node with the sum of its devices' conductances, several times its signal conductance, so the op-amp's finite gain at the signal frequency leaves an error there. The long units of L 120 um add a little Q back through their distributed channel capacitance. The trim is C2, which leaves w0 alone. With C2 at 116.0 um instead of 115.5 um the same runs gave 4.99 at 0.2 V and 5.08 at 0.5 V, and the drawn slave gives 4.80 to 5.12 over the four corners (row q_drawn, bpf configuration).

Capacitor plates over the area limit
------------------------------------

A single cap_cmim of 115.5 um breaks the kit's limit of 5625 um2 a device. The drawn slave uses four plates of 57.75 um for each capacitor, and the schematics of the biquad and the all-pass now do the same, which adds about 0.4% through the plates' perimeter. The integrator's capacitors in ``pd`` and the ``gtune`` capacitors in ``vcshift`` are still single plates over the limit and are to be split the same way when those blocks are drawn.

Lock runs that started far from lock
------------------------------------

The first cut started every lock run from the middle of the window and ran 12 to 20 ms, and the held copy took a 301-point DC sweep at the end. The lock bench now first reads the held copy's phase at fref in the middle of the window, estimates f0 from it for a bandpass of Q near 5, reads the phase once more at that estimate and corrects it by the secant, and starts the transient there. The transient runs 3 ms plus the 5 ms window of loop_settled. At tt the start came within 0.4% of lock at 10 kHz and 6.3% at 5 kHz with one reading, and a run at 5 kHz took 2 min 39 s against 3 min 37 s before, with the same f0 error, THD and power (lock bench at tt). A larger step, 50 points a period instead of 100, stopped with "timestep too small" at ``ibias`` at 10 kHz and in the pull-in bench at tt.

Operating points of the held copy
---------------------------------

The held copy's second and later operating points in a run often failed source stepping, and ngspice then fell back to a pseudo-transient that stopped at another state, with ``vcm`` at 2.02 V instead of 2.38 V and ``gf - gtune`` near 0.02 V (design runs at tt on the first cut's netlists). Seeded at that state, the solver converged to the normal point, so it is not a second solution of the circuit. The lock bench now skips gmin stepping, which failed every time on the switched-off IP and cost about ten seconds an operating point, resets the circuit before each analysis of the held copy, and gives the held copy's bias levels starting guesses. It writes the held copy's AC data only when its ``gf - gtune`` agrees with the running IP's locked value within 1 mV, so a copy at another state fails the run instead of giving a figure.

Noise total that reads NaN
--------------------------

ngspice's ``onoise_total`` for the held copy read NaN while every point of its output noise spectrum was finite (design run at tt, 5 kHz). The lock bench now sums the spectrum's square by the trapezoid rule on its linear grid of 400 points from f0/2 to 2 f0, and the dynamic range at tt and 5 kHz then reads 59.2 dB on the schematic.

Wells at vdd capped the window
------------------------------

With the MRC wells at vdd the units' threshold carried about 0.28 V of body effect, so ``gf`` stood at 0.75 V at ss_hot. At the top of the window ``gtune`` fell to about 0.2 V, the 2/4 sink in ``vcshift`` left saturation, and ``vc`` stopped at 0.51 V. The wells now sit on a buffered level one divider unit above ``vcm``, and ``vcshift``'s sinks are 16/4. ``gf`` is 1.015 V at ss_hot, and the window covers 3 to 10 kHz at every corner (``make window``).

Passive hold on ``gtune``
-------------------------

104 kOhm with 200 pF left 8.5 mV of injected ripple on ``gtune`` at tt and 5 kHz. Two-stage class-A drivers now hold ``gf`` and ``gtune``, behind a 104 kOhm and 30 pF filter to ``gfbuf``, whose corner is near 50 kHz. The injection bench gives 0.075 mV and -52.3 dBc, the same THD as an ideal ``gtune`` gives in a design run on a copy of that bench's deck.

Limiter mirrors cut off at cold
-------------------------------

A fully steered output pair left one of the limiter's mirror chains at zero current, and the ff_cold lock stopped at 5.34 ms at ``ibias``. Leak devices of 0.3/12, about 0.2 uA each, now keep both chains on, and the same design deck ran to its end.

A second limiter stage that broke the cold transients
-----------------------------------------------------

A limiter with a 600/10 first pair into 150 kOhm loads 1 um wide and a second 80/4 pair into 200 kOhm reached 87 to 105% of its full swing at 2 mV with a 0.55 mV offset source, and its offset sigma was 0.18 mV over 30 seeds (limiter bench), with 270 to 310 ns of delay. Start-up at ss_cold then stopped at ``ibias`` at 0.38 ms, as did three variants, and a lock at tt stopped at 1.79 ms in one of three step settings. The first cut's limiter, and a one-stage version with the 600/10 pair, ran to their ends, so the design went back to the first cut's stages. The 0.5 um rppd loads set more than half of the offset (sigma 0.28 mV against 0.18 mV with 1 um loads). The drive far from lock stays open.

Operating point of bias, biquad and ``vcshift`` together
--------------------------------------------------------

With the new drivers, the held copy (``bias``, ``bpf`` and ``vcshift``) no longer converged by Newton iteration, gmin stepping or source stepping, although each pair of those blocks did (design runs at tt). ngspice then fell back to its default pseudo-transient of 10 us, which stopped before the ``gf`` replica's 17 pF had charged from its 20 nA, and left ``vcm`` at 1.97 V and ``gf`` at 0.42 V. A pseudo-transient of 5 ms reaches ``vcm`` of 2.380 V and ``gf`` of 1.183 V at tt. Without a ramp of the supplies it took from 13 s to over 150 s for one operating point, and with the supplies ramped over 1 ms about 17 s (design runs). The lock bench sets that pseudo-transient for the held copy only, because with it the transient's own operating point did not keep the integrator at its ``.ic`` values, and the runs at the four corners began 60% to 180% away from the locked ``vc``.

The drawn slave in the lock runs
--------------------------------

A 1 ms stretch of the lock bench with the three ``bpf`` instances extracted took 86 s against 12 s on schematic netlists (design runs). The first drawing of the op-amp extracted to 74 MOS fingers and 102 rppd segments, against 15 and 4 in its schematic, and about 2700 wire capacitances came with each ``bpf``. The op-amp was redrawn with fewer, wider fingers and 12 longer segments for each sense resistor, and the same stretch then took 43 to 47 s. A whole lock run on the drawn slave then cost about four times the schematic's CPU, and the CI configuration simulated the schematic ``bpf`` for a while. Once the lock transient started from power-up and the held copy's analyses were made cheaper, the lock bench at tt at 3, 5 and 10 kHz took 458 CPU-seconds on the drawn slave against 332 on the schematic (design runs, three runs in parallel each), and the CI configuration now simulates the drawn slave.

Running slave held at its integrator
------------------------------------

To measure the running slave itself rather than a held copy, the lock bench was rewritten to hold the running IP's integrator outputs through 1 Ohm from a bench source after the transient. The first operating point of that circuit, at one end of the DC sweep that maps ``vc``, failed in ngspice's pseudo-transient with "timestep too small" at ``ibias`` or ``cm`` at every corner (lock bench at the four corners). The bench went back to the held copy.

Static lock error at 3 kHz and 85 C
-----------------------------------

At ss_hot and 3 kHz the loop settled at ``vc`` of 0.173 V, where the held slave's f0 was 7.1% above the reference, while the phase search on the held copy put f0 on the reference at 0.161 V (lock bench at ss_hot, after the longer clamps of case E1, which took the error from 8.1%). Two currents shunted the detector's output at that lock point, about 1 nA at full scale. One was the clamps' leak at 85 C through the drain junction of the clamp device that is off, whose well sat on its source (case E1 of the design review). The other was the clamps' own subthreshold current, 0.43 nA even at tt at -1 V of integrator output (``vcshift`` bench), because the 3 kHz lock point sat near -1 V, where the clamps begin. The clamps' wells now sit on the MRC well level, which cuts the clamp current at -1 V at ss_hot from 2.87 to 0.78 nA, and ``vcshift``'s degeneration resistor is 267 um long instead of 400 um, which raises its slope from 0.30 to 0.40 V/V, so that the window's ends lie within 1 V of integrator output and 3 kHz locks near -0.7 V. The lock at ss_hot and 3 kHz then reads 1.05%, and every corner and frequency reads 0.50% to 1.05% (lock bench at the four corners at 3, 5 and 10 kHz, a design run of this change).

A limiter with two resistor-loaded stages
-----------------------------------------

A second attempt at the drive far from lock put two resistor-loaded gain stages ahead of the output pair: a 400/20 pair in ten fingers with a 10 uA tail into 100 kOhm loads 2 um wide, then an 80/4 pair with a 5 uA tail into 100 kOhm, with level-shift resistors of 30 and 60 kOhm so that each next pair stays in saturation, and 6/4 fold mirrors because the 2/4 ones left the output pair in triode at -40 C. Its offset sigma was 0.208 mV over seeds 1 to 30 at tt, so the 3-sigma offset of 0.62 mV met a third of 2 mV, but with that offset at its input it reached only 58% (ss_hot) to 89% (ss_cold) of full swing at 2 mV, with 245 to 276 ns of delay (limiter bench at the four corners). In the pull-in bench six of the eight runs at 8 kHz then stopped with "timestep too small" at ``ibias``, at tt during a switch of the limiter's stages, while the first cut's limiter ran the same deck at tt to its end. Variants with more gain met the drive target and stopped the cold start-up (a 10/1 output pair at 88 us at ss_cold, a third stage at 1.78 ms). The design keeps the first cut's limiter with its leaks, and the drive far from lock stays open.

Model equations that OpenVAF compiled wrongly
---------------------------------------------

The first Verilog-A biquad wrote each summing node's current as one sum, with terms such as ``c2*ddt(V(s2) - V(o1))``. OpenVAF compiled it without a warning, but the model's output at tt, ``vc`` 0.3 V and 7.6 kHz came out 58 dB below the 0.93 that a direct solution of the same equations gives (design runs). With the capacitor written as a branch of its own, ``I(s2, o1) <+ c2*ddt(V(s2, o1))``, the model gave the direct solution exactly. Every ``ddt()`` in the model now takes one branch's voltage.

Unsettled operating points in the model bench
---------------------------------------------

The model bench's AC sweeps of the transistor biquad first took their operating points from Newton iteration with ngspice's own fallbacks. At ff_cold three of the seven points failed gmin and source stepping and fell to the short default pseudo-transient, which stopped before the bias replicas had settled, and their f0 read up to 17% low, so ``f0_err_pct`` read 19.9% (model bench at ff_cold). Where gmin stepping fails, the deck now takes the 5 ms pseudo-transient with the supplies ramped over 1 ms that the bpf configuration uses, and it skips source stepping, which failed at every such point and cost seconds each. The same corner then read 0.77%.

Lock runs from an operating point of the whole IP
-------------------------------------------------

The lock bench started its transient from ngspice's operating point of the IP, with ``.ic`` on the integrator's outputs and summing nodes. On mismatch samples that operating point failed with "timestep too small" at ``ibias`` in nine runs of fifteen (CI run), and in a design run at ss_cold and 5 kHz the short pseudo-transient let the integrator go from its ``.ic`` values, so the run started 141% from lock. A bench current into the summing nodes that holds the IP's own ``vc`` in a loop did not cure the operating point. At ss_cold ngspice's Newton iteration and gmin stepping failed on it, and where source stepping failed as well, the pseudo-transient after it came up with the IP's bias off, 19 uA of supply current where the IP draws 630 uA (design runs on copies of the lock bench's deck). The lock transient now starts from a supply ramp with no operating point, as the start-up bench does, and the same bench current holds ``vc`` at the start value found by the phase search until 0.3 ms, then fades out over 50 us. At the four corners the runs then start 0.5% to 2.6% below the locked ``vc`` (lock bench, design run).

Running IP held for its small-signal analyses
---------------------------------------------

A second attempt to measure the running slave itself held the running IP's ``vc`` at the locked value with that bench current, through a filter of 10^6 s so that the hold was open at every AC frequency. At tt it gave the held copy's f0, Q, THD and noise to three figures (lock bench at tt and 5 kHz). At ss_cold its operating points failed: Newton iteration and gmin stepping did not converge, the pseudo-transient stopped with "timestep too small", since the filter held the loop open through it, and a pseudo-transient after failed source stepping left the IP with its bias off (design runs). The bench keeps the held copy, whose own mismatch remains an open item.

Cost of the held copy's analyses
--------------------------------

In the CI run each analysis of the held copy after the first spent about ten seconds failing gmin stepping before source stepping found its operating point, because a reset clears ngspice's pseudo-transient setting. The bench now sets the 5 ms pseudo-transient again after each reset, reads the held copy's ``vc`` from the AC analysis through a bench product with an AC carrier instead of a separate operating point, and takes supply rejection and noise from one noise analysis whose input is the copy's supply. At 5 kHz, where no row reads supply rejection or noise, it stops after the AC response. A lock run at tt and 5 kHz took 213 s against 303 s in the CI run, with the same THD and power, Q of 4.918 against 4.914 and an f0 error of 0.74% against 0.72% (design run with six runs in parallel, against the CI run).

Pull-in stalled near the low rail
---------------------------------

The limiter's outputs swing from ``gfbuf`` down by ``vc``, so near the low end of the window, at ``vc`` of about 0.075 V, the multiplier's drive fell with the master's output and the loop crept. From the low rail at 8 kHz none of the four corners had locked at the end of a 15 ms pull-in run (CI run). ``vcshift``'s MN7 now puts three times the window's floor current into ``ivc`` (W 0.9 um instead of 0.3 um), so the limiter swings ``vc`` plus about 0.14 V. With the pull-in run lengthened to 23 ms, the loop then locked from the low rail in 8.1 ms (ff_cold) to 17.3 ms (ss_hot) and from the high rail in 7.0 to 8.0 ms, settled to within 0.01% (pull-in bench at the four corners, design runs). The limiter's own gain and offset still miss the review's target (design review case C2), as the two limiter redesigns above did not survive the cold transients.

Looser time steps for the CI budget
-----------------------------------

Two cuts of the simulation effort were tried to bring CI under its budget, and both were dropped. A relative tolerance of 1e-3 instead of 1e-4 let cold pull-in runs stop with "timestep too small", and a largest step of a fiftieth of the reference period instead of a hundredth did the same to a cold 10 kHz lock run (design runs). The benches keep the finer settings.

Supply rejection with mismatch
------------------------------

Across the five mismatch samples supply rejection read 24.1 to 41.7 dB against 40 dB (design run of the CI configuration). On the worst schematic sample, 25.5 dB at tt and 3 kHz, the held copy's supply analysis was cut down to an 8 s deck, and groups of devices were set back to their nominal models one at a time. The first op-amp's input pair removed 71% of the output at f0, its common-mode feedback pair 30%, and each MRC cell at most 4%. The pair's offset appears as 90 mV of DC on the first op-amp's outputs, because each MRC unit loads its summing node with the sum of its devices' conductances but feeds back only their difference, which is small at the low ``vc`` of 3 kHz. Supply ripple then moves the channels' common mode by 0.71 V per volt, while ``gf`` and ``gtune`` move by 0.35 V per volt about 40 degrees behind, since the ``gf`` replica's 17 pF on its 20 nA diode puts a pole near f0. The MRC units' conductance so follows the supply and modulates the DC into a signal at f0. Three block changes were tried on that deck. With the replica's capacitors on ``vcm`` instead of vss the sample read 24.5 dB, with ``vcshift``'s bias current also held quiet 27.3 dB, and with a cascode on the first op-amp's pair, which cut the pair's drain ripple from 0.41 to 0.02 V per volt, 25.3 dB. Ideal gate levels that follow ``vcm`` gave 48 to 64 dB on the five failing cases of the schematic run, and with the wells on ``vcm`` as well 58 to 64 dB. The fix is gate and well levels made from ``vcm`` rather than from the divider and the replica, with a ``gtune`` whose distance from ``gf`` holds against the supply, which changes the plan and is not built.

Levels built up from vss
------------------------

The fourth attempt at supply rejection with mismatch changed how ``bias`` makes its levels, so that none of them follows vdd. ``gfref`` was 5 uA from a cascoded pMOS through 330 um of rppd to vss, and the existing two-stage buffer made ``gf`` from it. The MRC replica (20/120, body on ``well``) stood on ``gf`` and was fed 16 nA from a pMOS of L 230 um. A one-stage amplifier (10 uA tail, 4/8 pair, 12/10 and 16/10 mirror) drove ``well``, which fed a chain of 200 um and 360 um of rppd to a 1.67 uA sink, and held the chain's lower end on the replica, so that ``vcm`` stood 0.33 V and ``well`` 0.5 V above the replica. The nMOS mirror from the pin was cascoded, and the eight 5 uA outputs had pMOS cascodes. ``vcm`` came out at 1.93 to 2.30 V over the corners instead of 13/18 of vdd, ``gf`` at 0.75 to 0.93 V, and the overdrive at ``gf`` at 0.42 to 0.52 V (``bias`` bench at the four corners).

The levels bench gave the IP's own ripple (the pin's source resistance taken away) as 3.3 to 7.4 mV/V on ``vcm``, 2.7 to 7.0 mV/V on ``vcm - gf``, 0.08 to 0.14 mV/V on ``well - vcm`` and 0.37 to 0.62 mV/V on ``vc``, against 722, 520 to 550, 832 to 953 and 52 to 94 mV/V with today's bias. With the pin's 5 uA source of 20 MOhm, which puts 1% per volt on every current, they read 14.5 to 22.9, 7.0 to 13.4, 1.5 to 1.9 and 3.4 to 5.9 mV/V, the last 3.0% to 3.5% of ``vc`` per volt, because ``vcshift``'s steered current near the bottom of the window is the difference of a tail current and a resistor current. In the lock bench at tt and 3 kHz the nominal part read 65.2 dB of supply rejection against 49.4 dB, and the mismatch samples 38.1 to 52.1 dB. A copy of the held copy's supply analysis at the 3 kHz lock point gave 54.7 to 69.1 dB over the five samples without the pin's 20 MOhm, and 53.0 to 73.8 dB with ``vcshift`` alone fed from a quiet bias current, so the remaining loss is the pin's current ripple through ``vcshift`` (design runs).

Three steps on the way failed and were changed. The two-stage buffer first used for ``well`` and ``vcm`` has a pMOS output with Miller compensation, whose gate follows the output above its first pole, so ``vcm`` followed vdd by 77 mV/V at 3 kHz and about 1 V/V at 100 kHz. With a one-stage amplifier it read 8 to 12 mV/V. A 40/8 pair in that amplifier coupled vdd into the 2 MOhm replica node through its gate-drain capacitance and raised ``vcm - gf`` at 100 kHz, so the pair stayed 4/8. Holding the pin a fixed voltage below vdd, so that the pin's 20 MOhm carried no ripple, made the pin's 2 pF carry it instead, 2.5% per volt of bias current at 10 kHz and rising with frequency, and was dropped.

Two things kept the design out of the product. The overdrive chosen to keep THD (0.47 V at tt) raised the DC that the first op-amp's offset leaves on its outputs, and one sample read 38.1 dB, while 0.39 V of overdrive read 44.5 dB at worst but -45.7 dBc of THD on another sample. And the held copy's operating point, which comes from ngspice's pseudo-transient, failed with "timestep too small" at ``ibias`` in three of six lock runs, and in a deck that repeats the held copy's operating point at seven control voltages it failed at some points with every variant tried. A capacitor from ``well`` to ``vcm``, and uncascoded outputs with or without the pin's stack and with a smaller first step of the pseudo-transient, each failed at ff_cold. A replica eight times wider at eight times the current failed at tt, the only corner where it was run. Today's bias passed every point at tt, ss_cold and ff_cold (design runs). The bias stays as it was, and psrr_mismatch stays open.

Integrator op-amp without the load of its compensation
------------------------------------------------------

The op-amp's Miller network, 3 pF with 19 kOhm of rppd, puts its left-half-plane zero near 3 MHz, on the load pole of the 25 to 60 pF that the op-amps of the biquads drive. The tuning loop's integrator drives only ``vcshift``'s gates, and its 53 pF capacitors give it a feedback factor near 1. Above the zero its loop gain levelled off near gm1 (Rz - 1/gm2), about 1.2, and crossed unity at 20 to 28 MHz, where the parasitic poles had taken the phase. Its differential margin read 28.3, 37.9, 9.8 and 16.7 deg at tt, ss_hot, ss_cold and ff_cold, and 5.1 deg at ff_wcs (stability bench with the integrator's place). The stability bench had loaded the op-amp only as a biquad's second op-amp and taken that as the worst case. Held near lock in the whole IP and probed at the integrator's inputs, the integrator read 25.2 to 25.5, 34.4 to 34.9 and 8.0 to 8.2 deg at tt, ss_hot and ss_cold (design runs at two control voltages).

A change of the compensation was tried first. With 5 pF and 10 kOhm the zero lies above the crossover with either load, and the second op-amp in the bench's former load, the first op-amp, the all-pass and the integrator kept at least 62 deg at the four corners and the crossings (design runs). But the slave's Q fell by 5.6% to 7.5% at every control voltage and corner, to 4.38 at ff_cold and 0.085 V, and its f0 by 1.1% to 1.9% (``bpf`` bench on the schematic at 0.085, 0.3 and 0.66 V), because the op-amps' finite gain at f0 sets part of Q (see Q below 5 on the schematic). That change would need a new C2 trim and a redrawn slave, so the compensation stays as it was.

The integrator's outputs now carry 7.5 pF across them, as two plates of 3.75 pF in opposite sense, which gives the op-amp the load that its compensation expects and leaves its common-mode loop as it was. Of 5, 7.5 and 10 pF across the outputs, 7.5 pF gave the best worst case over the four corners and the crossings, 68.0 deg against 61.6 and 63.0 (design runs). The integrator now reads 70.3 to 76.8 deg of differential and 82.9 to 89.3 deg of common-mode margin at the four corners, and 68.8 to 72.4 deg differential at the crossings (stability bench). In the whole IP held near lock it reads 69.0 to 76.4 deg at the four corners (design runs). The stability bench now places the op-amp in each of its five places, and the master's second op-amp, which drives the all-pass, is its heaviest load.

