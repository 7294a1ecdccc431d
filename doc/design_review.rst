Design review
=============

The plan was reviewed twice before and during the first cut, by reading it against the specification and working concrete cases by hand. Nothing was simulated in either review. The table keeps each fault that held for the plan, how severe it was, what the design now does about it, and the test or run that shows it. Where a run has not been made or a row is not met yet, the entry says so and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - MRC thermal noise sets the dynamic range. With the fixed gate at vss the noise excess F is 14 at tt and 29 at ff_cold at 3 kHz, which gives about 50 dB against 54 dB.
     - blocks DR
     - The fixed gate ``gf`` sits at the top of the triode window from a replica in ``bias`` (0.41 V of overdrive at tt, chosen for linearity, see the design failures), the tuned gate is ``gtune = gf - vc``, and C is 20 pF.
     - Row dynamic_range from the ``.noise`` of the held slave in ``lock``, at 3 and 10 kHz.
   * - R2
     - The ``vc`` window follows the supply, because the integrator's common mode is 0.72 vdd.
     - blocks lock rows
     - ``vcshift`` takes the integrator's differential output into a degenerated pair and steers a current through rppd below a buffered copy of ``gf``. The pair's two limits are the clamps. The window now covers 3 to 10 kHz at every corner (see C1 below).
     - Bench ``vcshift`` (window and clamps); ``make window`` records the DC sweep at every corner; ``pullin`` at every corner.
   * - R3
     - Supply ripple reaches ``vc`` at 0.6 V/V and moves f0 by 5.8% for 10 mV at ff_cold.
     - blocks operation beside the logic
     - As R2. ``gtune`` and ``gf`` both hang from the same buffered level.
     - Rows psrr and psrr_10k on the held copy with every supply path; ``make supplytone`` records a supply tone with the signal on the running IP.
   * - R4
     - MRC mismatch is multiplied by the overdrive ratio, so f0 master-slave 3 sigma is 2.9% at tt 3 kHz.
     - blocks the mismatch row
     - ``gf`` bias and unit W 2 um.
     - Rows f0_mismatch and psrr_mismatch, five samples. f0_mismatch belongs to the extracted slave and stays pending until the slave is drawn.
   * - R5
     - The loop constant window can't close: slow pull-in from the low rail, low margin at 3 kHz.
     - blocks lock_time
     - The limiter's outputs swing from ``gfbuf`` down by ``vc``, because its output pair steers ``ivc`` (``vc`` over R1, from ``vcshift``) through resistors matched to R1. The loop constant then depends on the multiplier's beta only.
     - ``pullin`` from both clamps at 8 kHz (lock_time, pullin_settled); loop_settled at 3, 5 and 10 kHz.
   * - R6
     - DC errors at the multiplier become f0 error: 1 mV at the integrator input costs 1.4% of f0 at ff_cold 3 kHz.
     - costs f0 margin
     - The op-amp has over 100 dB of gain and a 60/6 input pair. The multiplier's gate levels come from the ``gf`` replica through ``vcshift``. The limiter is DC-coupled (see the design failures), so an offset budget must replace the AC coupling, and none is set yet.
     - f0 rows at every corner and f0_mismatch.
   * - R7
     - Measurements on a held slave hide loop errors such as ``vc`` ripple and the supply path into ``vc``.
     - hides R3 and R5
     - THD is taken on the running IP. The held copy has its own bias, ``vcm``, replica and ``vcshift``.
     - Rows thd, psrr and psrr_mismatch.
   * - R8
     - Op-amp noise uses up the DR budget at 300 nV/rtHz.
     - costs DR margin
     - The op-amp's input pair is 60/6, drawn as two fingers of 30/6 each, 44 nV/rtHz at 3 kHz at tt on the first cut's six-finger schematic.
     - ``stability`` prints the noise; row dynamic_range.
   * - R9
     - CI time was never estimated.
     - costs CI margin
     - Lock runs start mid-window and the run count was fixed after timing.
     - The README records the timed runs and the CI wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 3 kHz reference may not lock from the high clamp. Far above the reference the master's output is a few millivolts, near the limiter's offset, and nothing budgets that offset.
     - blocks lock at low fref
     - Not fixed yet. The high clamp is a fixed current, not a replica, and the limiter's offset has no budget yet.
     - Listed in signoff/pending. The limiter bench gives 31% of the full output swing at 4.5 mV peak on the schematic without mismatch.
   * - 2
     - The op-amp budget ignores that an MRC presents F times its signal conductance to the op-amp, so the loop gain at f0 is lower and Q falls.
     - costs Q
     - The op-amp's GBW is 2.8 MHz at tt and 2.2 MHz at ss_hot in the biquad's heaviest load. The wider overdrive chosen for THD raises F, and the held slave's Q at tt is 4.7 to 4.8 (see the README's results).
     - Rows q_low and q_high at every corner.
   * - 3
     - Nothing stops the integrator at the clamps, so it overruns, and the pull-in bench presets it exactly at the clamp.
     - blocks lock_time
     - Diode-connected pMOS across the integrator capacitors stop it just beyond the pair's range. ``pullin`` drives the loop toward a clamp for 8 ms with a reference far outside the window before it steps to 8 kHz. The 20 kHz park reaches the high clamp, the 1.2 kHz park does not yet reach the low one (see the design failures).
     - ``pullin`` at every corner.
   * - 4
     - The held slave copy adds mismatch that the master and slave share, because it has its own replica and ``vcshift``.
     - costs the f0 mismatch margin
     - ``lock`` sweeps the held integrator voltage and sets it where the copy's ``gf - gtune`` equals the running IP's period-averaged value.
     - Rows f0_mismatch and psrr_mismatch.

Review of the first cut
-----------------------

The first cut was read as a review reads a design, from its netlists, benches, records and pending list and a CI run on a clean clone, and its revision of the plan was then read once more by itself. Cases C1 to C9 come from the first reading and D1 to D5 from the second. Each entry gives what the design now does and the run that shows it. Where that run has not passed yet, the item stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The ``vc`` window spans 0.12 to 0.60 V, a ratio of 4 to 5, against about 7.8 for 3 to 10 kHz with 10% to spare over the corners. The loop rested on a clamp at tt 3 kHz and at ss_hot 3 and 10 kHz.
     - blocks f0 rows
     - The MRC wells sit on a buffered level one divider unit above ``vcm`` (a new output ``well`` of ``bias``), and the ``gf`` replica's body on the same level, which lifts ``gf`` by about 0.27 V. ``vcshift`` has wider sinks, a lower floor current and a slope of 0.30 V/V. The window covers 3 to 10 kHz at every corner.
     - ``make window`` at every corner (Recorded runs, section Control-voltage window); rows f0_locked and function_corners at 3, 5 and 10 kHz.
   * - C2
     - The limiter needs about 7 mV for full swing and has a 3-sigma offset near 9.5 mV, while the master's output far from lock is a few millivolts, so pull-in can stall.
     - blocks lock_time
     - Partly fixed. Two limiter redesigns reached the offset target on their bench, and those of their variants with the gain to meet the drive target stopped the cold transients, so all were taken back (see the design failures). The limiter keeps the first cut's stages with leaks that hold its mirrors on at -40 C, and ``vcshift`` now gives it a drive floor, so that it swings ``vc`` plus about 0.14 V near the low end of the window. At 8 kHz the loop then locks from either rail at every corner, in at most 17.5 ms. Across the whole window it is slower: 3 kHz from the high rail at ff_cold was still pulling in at the end of a 23 ms run.
     - ``pullin`` from both rails at every corner (rows lock_time and pullin_settled); ``make pullin-ends`` (Recorded runs, section Pull-in across the window); the limiter bench.
   * - C3
     - ``gtune`` was held by 200 pF through 104 kOhm against the charge the tuned gates inject at twice the signal frequency (2% ripple on ``vc``, THD -47.0 dBc at tt 3 kHz), ``gf`` hung on a 10 uA follower, and cold runs stopped at ``ibias``.
     - blocks thd and the cold rows
     - Two-stage class-A buffers drive ``gf`` (in ``bias``) and ``gtune`` (in ``vcshift``, behind 104 kOhm and 30 pF to ``gfbuf``), with 0.12 to 0.30 kOhm at 6 kHz. The limiter's mirrors keep a leak current at -40 C.
     - The injection bench at every corner (0.075 mV on ``gtune`` and -52.3 dBc at tt 5 kHz, Recorded runs); row thd at every corner; lock and pull-in runs at ss_cold and ff_cold.
   * - C4
     - The held copy settled at another state than its sweep found at ss_cold, and the lock bench's ``.ic`` kicked the integrator to the rail.
     - blocks cold rows
     - The other state was ngspice's short pseudo-transient fallback stopping before the bias replicas settled, not a second solution: seeded there, Newton iteration returned to the normal point. The held copy's operating point comes from a 5 ms pseudo-transient with the supplies ramped over 1 ms, and the bench refuses a held copy more than 1 mV from the locked ``vc``. The lock transient no longer starts from an operating point of the IP. It starts from a supply ramp, as the start-up bench does, with a bench current that holds the IP's own ``vc`` at the start value until 0.3 ms and then fades out, so the integrator starts in its linear range at a consistent state.
     - ``vc_held_err_mv`` and ``vc_start_err_pct`` in every lock run (starts 0.5% to 2.6% below lock at the four corners, design run); ``startup`` at every corner; ``make crossings`` runs start-up from a 1 ms ramp.
   * - C5
     - Supply rejection with mismatch read 28.9 to 40.3 dB.
     - blocks psrr_mismatch
     - Analysed, not fixed. On the worst sample (tt, 3 kHz, 25.5 dB on the schematic) the held copy's supply analysis was split by setting one group of devices at a time back to its nominal model. The first op-amp's input pair removes 71% of the output at f0 and the MRC units at most 4% each, so an earlier guess that the input MRC units convert the input's common mode was wrong. The pair's threshold mismatch is an offset, which the MRC network raises to 90 mV of DC on the first op-amp's outputs at the low ``vc`` of 3 kHz. Supply ripple then modulates the MRC units' conductance and turns that DC into a signal, because ``gf``, ``gtune`` and the well follow the channels' common mode at only about half its ripple and 40 degrees behind at f0. With ideal gates on ``vcm`` the failing samples read 48 to 64 dB. The fix is a change of how the gate levels are made, and three block changes that stopped short of it missed (see the design failures).
     - Row psrr_mismatch (24.1 to 41.7 dB over five samples at 3 and 10 kHz on the drawn slave, design run of the CI configuration).
   * - C6
     - f0 with mismatch read 0.31% to 5.7%.
     - blocks f0_mismatch
     - The samples that used to stop at their operating point now run from the supply ramp (C4). On the drawn slave the fifteen samples read 0.35% to 1.49% (design run of the CI configuration at 3, 5 and 10 kHz), inside the limit of 3%.
     - Row f0_mismatch on the drawn slave.
   * - C7
     - CI took 127 to 325 CPU-minutes against 150.
     - blocks landing
     - Lock runs start from power-up within about 1% of lock, from a phase search on the held copy, and settle for 2 ms before their 5 ms window. The held copy's analyses reuse one pseudo-transient setting, read ``vc`` from the AC data and take supply rejection and noise from one noise analysis. The drawn op-amp extracts to a third of its first drawing's devices. A lock run on the drawn slave then costs about 1.4 times the schematic's, and the CI configuration simulates the drawn slave. A design run of that configuration took 115 CPU-minutes.
     - The README records the CI run's wall and CPU time.
   * - C8
     - The pull-in bench gave a lock time from a transient that stopped early, the loop constant in ``pd`` was a hand figure, and the measurement's test inputs were written at run time.
     - minor
     - ``pullin`` quits when its transient ends early and prints no lock time without a settled window behind it. The lock bench prints the loop time constant from its settling. The broken inputs are files in tests/cases with their generator. The ``vc`` monitor port is dropped, since probes of the held copy read ``vc`` and a follower on ``gtune`` would add a load there.
     - ``tclsh tests/run.tcl``; ``loop_tau_ms`` in the lock runs.
   * - C9
     - Q read 4.43 to 4.8 on the schematic.
     - costs Q margin
     - The op-amps pull Q about 9% low at every f0 (see the design failures). C2 is 0.9% larger than C1 and C3.
     - Rows q_low and q_high; q_drawn on the drawn slave, 4.80 to 5.12.
   * - D1
     - The window budget used the bench's ideal ``gf``.
     - blocks f0_locked at 10 kHz
     - The ``vcshift`` bench takes ``gf`` and the wells from ``bias``.
     - ``make window``.
   * - D2
     - A higher ``vcm`` would starve the integrator's outputs at 3.0 V.
     - costs margin
     - ``gf`` is lifted by the wells, not by ``vcm``. The integrator still needs more than 1 V of differential output at 3 kHz at ss_cold, one output 0.5 V above ``vcm``.
     - ``make window``; lock at 3 kHz at ss_cold.
   * - D3
     - Q can't be centred by the unit ratio.
     - costs Q margin
     - C2 trim, as C9.
     - q_low, q_high, q_drawn.
   * - D4
     - The CI budget depends on the machine.
     - blocks landing
     - As C7.
     - The README's CI times.
   * - D5
     - The drawing waited on the corner fixes.
     - blocks the drawn rows
     - The slave's interface was frozen first (the ``well`` port, Q by C2), and the bpf configuration with DRC, LVS and q_drawn landed with the drawing.
     - The bpf configuration in CI.

Review of the changes made for the corners
------------------------------------------

The wells on their own level, the gate drivers and the new measurement of the locked slave change the plan, so the changed plan was reviewed once more by a reviewer who had no part in it and read only the specification and that plan. The reviewer worked the cases by hand and with small ngspice checks of single devices on the kit's models. Three faults held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - The diode-connected pMOS clamps (W/L 0.5/10) across the integrator capacitors leak near the low end of the window. At 85 C a clamp carries 0.31 nA at 0.45 V, while the multiplier's full-scale output at the 3 kHz lock point is about 1 nA, so the integrator needs a standing phase error of about 0.5 rad and f0 moves by about 5%.
     - blocks f0 at 3 kHz
     - Fixed. The clamps are W/L 0.5/100, and their wells now sit on the MRC well level, so the drain junction of the device that is off opens by at most about 0.33 V at the clamp instead of 0.5 V. The 3 kHz lock point also sat near -1 V of integrator output, where the clamps begin to conduct, so ``vcshift``'s slope went from 0.30 to 0.40 V/V, which brings the window's ends within 1 V and the 3 kHz lock point to about -0.7 V. The clamp current at -1 V at ss_hot fell from 2.87 to 0.78 nA (``vcshift`` bench), and the lock at 3 kHz at ss_hot went from 7.1% to 1.05% (lock runs at the four corners, design run).
     - Row f0_locked at 3 kHz at ss_hot; ``vcshift`` bench, clamp leakage at -1 V.
   * - E2
     - The clamp's knee moves by about 0.18 V a capacitor between -40 C and 85 C, more than the low end of the window, so a clamp set at one temperature cuts the window at the other.
     - blocks f0 at 3 kHz
     - As E1. The window's low end is set by ``vcshift``'s floor current, 0.7 uA through 104 kOhm, and with the steeper slope ``vc`` at -1 V of integrator output is within 15 mV of that floor at every corner (``vcshift`` bench at the four corners), so the clamps' knee lies beyond the window's low end at both temperatures.
     - ``make window`` at every corner; lock at 3 kHz at ss_hot.
   * - E3
     - The held copy has its own ``gtune`` driver and its own mismatch draws, so in the mismatch run it measures another slave than the running one. The driver's offset alone is about 1.8 mV sigma, about 2% of f0 at 3 kHz.
     - costs f0_mismatch margin
     - Not fixed, and estimated. The bench matches ``gf - gtune`` at the held slave's gate nodes, which removes the driver's offset, but not the held slave's own MRC mismatch. Measuring the running slave with its integrator held was tried and dropped, because its operating point did not converge (see the design failures). The lock bench now also compares the running slave's phase at fref with the held copy's. At tt and 3 kHz without mismatch the running slave's centre for its 300 mV tone lies 0.84% below the held copy's f0, the same for a tone 90 degrees later, and 0.02% below with a 30 mV tone, so the shift comes from the tone's amplitude. Beyond that shift, the running slave lay from 0.55% below to 1.03% above the held copy in the fifteen samples at 3, 5 and 10 kHz, which would put the running slave's own f0 error at 0.52% to 1.42% against the held copies' 0.35% to 1.49% (CI run, ``running_f0_hz`` in the lock runs).
     - Row f0_mismatch on the drawn slave.

Review of the corners, and of the revision for supply rejection and acquisition
-------------------------------------------------------------------------------

The corners' work was read as a review reads a design, and a revision of the plan was written for the two open items, supply rejection with mismatch and acquisition across the window. One reviewer who had no part in that revision read the specification and the revision and reported F1 to F5. G1 to G6 and I1 come from the reading of the design itself. The supply-rejection fix then chosen, levels built up from vss, changes the architecture, so its plan went to one more reviewer who had no part in it and read only the specification and that plan. That reviewer worked the cases by hand and with single-device ngspice checks on the kit's models, and reported H1 and H2.

The fix was chosen by analysis before it was built. Levels that track a ``vcm`` which follows the supply hold only as far as each follower tracks ``vcm``'s ripple at f0, and faster followers for 100 pF of gates cost about 0.5 mW against 0.28 mW left. So the chosen plan takes the ripple out where it enters. ``gf`` is anchored on vss by a current through rppd, the replica stands on ``gf``, and one one-stage amplifier makes ``well`` and ``vcm`` from the replica through a resistor chain. Built and run in design runs, it met the plan's ripple budgets in the IP's own share but not with the bias pin's source, and its operating points failed in the held copy's pseudo-transient, so it is not in the product (see the design failures, section Levels built up from vss).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - A ripple on ``vc`` weighs Vov/vc times more than the same ripple on ``vcm - gf`` and also moves f0 while a signal is present. The row reads the held copy with no signal.
     - blocks supply rejection in operation
     - The paths onto ``vc`` are named by the levels bench. Today's ``vc`` carries 52 to 94 mV/V (10.5% to 56% of ``vc`` per volt), nearly all of it the ``vcm`` ripple that ``vcshift``'s pair and ``gfbuf`` do not follow. With quiet levels the IP's own share fell to 0.37 to 0.62 mV/V (0.28% to 0.36% per volt), and the bias pin's 20 MOhm source then added 3% per volt through the tails of ``vcshift``'s degenerated pair, whose steered current near the bottom of the window is the small difference of a tail current and a resistor current. Not fixed.
     - ``make levels`` at every corner (Recorded runs, section Supply ripple on the levels); the supply-tone record with the signal present was not rerun.
   * - F2
     - Levels tied to a ``vcm`` that follows the supply hold at DC, not at f0.
     - blocks psrr_mismatch
     - Analysed and chosen against (see above). Not in the product.
     - ``make levels``.
   * - F3
     - The offset budget of 30 mV could not be met by sizing.
     - budget inconsistent
     - The quiet-levels plan leaves the offset as it is. Raising the overdrive at ``gf`` for THD raises the DC noise gain 3(2 Vov + vc)/vc and so the DC on the first op-amp's outputs: the worst of the samples read 44.5 dB with 0.39 V of overdrive and 38.1 dB with 0.47 V in the design runs.
     - Lock bench at tt and 3 kHz over the five samples, design runs.
   * - F4
     - Pull-in loses its first milliseconds outside the window.
     - costs lock_time margin
     - See the acquisition entries in the design failures.
     - ``pullin`` from both rails; ``make pullin-ends``.
   * - F5
     - A slow replica node delays start-up.
     - blocks startup
     - In the quiet-levels design the replica node carries 16 nA, and its operating point was the one that the pseudo-transient could not settle at ff_cold. Not in the product.
     - ``startup``; design runs of the held copy's operating point.
   * - G1
     - THD with mismatch: a sample at -47.7 dBc against -61.1 dBc nominal.
     - costs THD margin
     - Not analysed. The mismatch draws move with every device added to a block, so samples of two netlists are not the same parts, and the quiet-levels design runs read -47.8 to -58.8 dBc over their samples, the same spread.
     - thd in the lock table per sample.
   * - G2
     - Capacitor halves apart in the slave's layout.
     - costs matching of the halves
     - Fixed. The row is twelve columns of two plates, C1p C2p C3p C3n C2n C1n mirrored about the centre, so each capacitor's halves and all three capacitors share one centroid. The cell stays 989 by 354 um.
     - The bpf configuration (DRC, LVS, q_drawn 4.82 to 5.14 at the four corners, design run of that configuration before the last CI run).
   * - G3
     - DR margin of 0.9 dB at ff_cold and 3 kHz.
     - thin margin
     - Not analysed further. With quiet levels the overdrive at ``gf`` would have fallen at ff_cold (bcs passives), which lowers the MRC's noise excess (2 Vov + vc)/vc.
     - dynamic_range.
   * - G4
     - Power of the level generators.
     - budget
     - The quiet-levels bias drew 92.8 uA against 87.2 uA (``bias`` bench at tt), about 0.02 mW more.
     - ``bias`` bench.
   * - G5
     - ``make sim`` and ``make datasheet`` failed on a fresh clone because they did not build the layout that the lock bench reads.
     - blocks a new user
     - Fixed. Every target that runs the CI configuration depends on ``all``.
     - ``make sim`` on a fresh clone with an empty HOME.
   * - G6
     - The datasheet gave no input impedance, centre gain, noise density or THD against amplitude.
     - blocks integration
     - Added from runs (datasheet, sections Driving the inputs and Gain, noise and distortion at the centre). The input load changes by about a fifth from 3 to 10 kHz, not with f0, because each pin drives two transistors of which only the difference follows ``vc``. The THD curve moves the reference with the signal, since the lock bench drives both from one amplitude, so it is no measure of small-signal THD beside a 300 mV reference, and that stays open.
     - ``make datasheet``.
   * - H1
     - The bias pin's 20 MOhm source puts 1% per volt on every current, and the quiet-levels plan passes it into ``vc``'s floor, which is most of ``vc`` at the bottom of the window: 0.61% per volt at tt and 0.81% at ff_cold against 0.5%.
     - costs psrr_mismatch margin
     - Confirmed by the design runs (3.0% to 3.5% per volt through ``vcshift``'s tails). The reviewer's fix, a pin held a fixed voltage below vdd, was tried: the pin's 2 pF then carries the supply's ripple, 2.5% per volt of bias current at 10 kHz and rising, so it was dropped.
     - ``make levels``; design runs.
   * - H2
     - ``vcm`` ripple of 10.4 to 13.1 mV/V from the same pin current, against 10 mV/V.
     - minor
     - Confirmed: 14.5 to 22.9 mV/V with the pin's source, 3.3 to 7.4 mV/V without it (design runs of the levels bench).
     - ``make levels``.
   * - I1
     - The integrator's op-amp drives only gates, through a feedback factor near 1, so its Miller zero leaves 9.8 to 37.9 deg of differential margin.
     - blocks stability
     - 7.5 pF across the integrator's outputs.
     - Rows integrator_pm_dm and integrator_pm_cm.
