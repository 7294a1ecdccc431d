TIMBEL datasheet
================

TIMBEL is a self-tuning bandpass filter for the analog front end of a mixed-signal microcontroller on IHP SG13G2. Its centre frequency locks to a reference tone anywhere from 3 kHz to 10 kHz, and its Q is held at 5. It runs from 3.0 to 3.6 V over -40 to 85 C and is built from sg13_hv MOS, cap_cmim and rppd.

Design
------

The signal path is a fully balanced TQE bandpass biquad, the slave. Its resistors are MRC cells, each unit four sg13_hv_pmos in triode, so a unit's conductance follows the difference between its two gates. One gate of every unit sits at ``gf``, which a replica holds at the top of the triode window, and the other at the tuned gate ``gtune``, so the control voltage is ``vc = gf - gtune``. Q is set by the ratio of unit counts (R1 and R3 five units, R2 nine units, RIN one unit), which holds on a common control voltage. C2 is 0.9% larger than C1 and C3 to take back the Q that the op-amps' finite gain costs.

The centre frequency is tuned master-slave. A replica of the biquad, the master, is driven by the reference. A first-order MRC-C all-pass shifts the master's output by 90 degrees at the biquad's centre frequency, a limiter squares it, and an MRC multiplier compares it with the reference. At lock the two are in quadrature and the multiplier's average output is zero. The integrator behind the multiplier sets, through the level shifter ``vcshift``, the tuned gate of every MRC unit in both biquads. Two-stage buffers drive ``gf`` and ``gtune`` against the charge that the tuned gates inject, and the MRC wells sit on their own buffered level one divider unit above ``vcm``.

The slave and the master are the same circuit on the same control voltage, so the slave's centre frequency lands on the reference within the master's lock error and the mismatch between the two biquads. The IP needs only its supply, a 5 uA bias current and the reference. It provides ``vcm`` for the stages that drive its inputs.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Meaning
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - supply
     - 0 V
   * - ``ibias``
     - input
     - bias current, 5 uA into the pin
   * - ``refp``, ``refn``
     - input
     - reference tone, 3 to 10 kHz, 300 mV peak differential, common mode at ``vcm``
   * - ``inp``, ``inn``
     - input
     - signal, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - filtered signal, differential, for a load of 5 pF on each side
   * - ``vcm``
     - output
     - common-mode level for the stages that drive the inputs, 13/18 of ``vdd`` (2.38 V at 3.3 V). It is the bias divider's tap, about 166 kOhm with 34 pF on chip, for gate loads only, with no DC current and no added capacitor.

Operating conditions
--------------------

Every figure below was simulated in the conditions of this table. The benches feed the reference and the signal from ideal sine sources through the source resistance given, and load each output with its capacitance to ground.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply
     - 3.0 to 3.6 V, typical 3.3 V
   * - Temperature
     - -40 to 85 C, typical 27 C
   * - Bias current
     - 5 uA into ``ibias`` from a source of 20 MOhm to ``vdd``, with 2 pF on the pin
   * - Reference
     - 300 mV peak differential, through 10 kOhm on each side, common mode at ``vcm``
   * - Signal source
     - 10 kOhm on each side, common mode at ``vcm``, 300 mV peak differential for THD
   * - Load
     - 5 pF from each output to ground
   * - ``vcm``
     - no load, so every figure is for an unloaded ``vcm``

The corners are those of the specification. At tt the process is typical at 3.3 V and 27 C. At ss_hot it is slow with worst-case passives at 3.0 V and 85 C, at ss_cold the same at -40 C, and at ff_cold it is fast with best-case passives at 3.6 V and -40 C.

Results
-------

Unless a row says otherwise, its figure comes from one CI run (``.ci/run`` on a clean clone of commit 156a62c). In that run every ``bpf`` of the benches, the slave, the master and the held copy, is the cell extracted from the drawing, and the other blocks are simulated from their schematics. Each figure is the worst value over the row's corners, reference frequencies and mismatch samples, with where it occurred.

.. csv-table::
   :header: "Row", "Limit", "Figure", "Source", "Run", "Status"
   :widths: 26 12 22 10 18 12

   "Slave f0 error after lock, 5 kHz, typical", "at most 2%", "0.70% (tt)", "drawn slave", "CI run", "met"
   "Slave f0 error after lock, 5 kHz, every corner", "at most 2%", "0.86% (ss_hot)", "drawn slave", "CI run", "met"
   "Locked slave f0 error at 3, 5 and 10 kHz, every corner", "at most 2%", "1.01% (ss_hot, 3 kHz)", "drawn slave", "CI run", "met"
   "Locked slave f0 error across the mismatch run", "at most 3%", "1.63% (tt, 3 kHz, sample 3)", "drawn slave", "CI run", "met"
   "Locked slave Q, lower bound", "at least 4.25", "4.75 (ff_cold, 3 kHz)", "drawn slave", "CI run", "met"
   "Locked slave Q, upper bound", "at most 5.75", "5.15 (ss_hot, 10 kHz)", "drawn slave", "CI run", "met"
   "Slave biquad Q at vc of 0.2 V and 0.5 V, the block alone", "4.25 to 5.75", "4.82 to 5.14", "drawn slave", "CI run, bpf configuration", "met"
   "Lock within 1% of final vc from either integrator rail, 8 kHz", "at most 20 ms", "17.5 ms (ss_hot, low rail)", "drawn slave", "CI run", "met"
   "Period-averaged vc over the last 5 ms of a pull-in", "at most 1%", "0.11% (ss_hot, low rail)", "drawn slave", "CI run", "met"
   "Period-averaged vc over the last 5 ms of the lock run", "at most 1%", "0.42% (ss_cold, 3 kHz)", "drawn slave", "CI run", "met"
   "Supply rejection, worst over 100 Hz to 100 kHz", "at least 40 dB", "50.5 dB (ff_cold, 10 kHz)", "drawn slave", "CI run", "met"
   "Supply rejection across the mismatch run", "at least 40 dB", "12.8 dB (tt, 3 kHz, sample 2)", "drawn slave", "CI run", "missed, pending"
   "Supply rejection at 10 kHz (stretch)", "at least 55 dB", "50.5 dB (ff_cold, 10 kHz)", "drawn slave", "CI run", "missed, a stretch goal"
   "THD at 300 mV peak differential at the centre frequency", "at most -46 dBc", "-53.6 dBc (ss_hot, 10 kHz)", "drawn slave", "CI run", "met"
   "Dynamic range, an estimate from .noise with vc held at lock", "at least 54 dB", "54.9 dB (ff_cold, 3 kHz)", "drawn slave", "CI run", "met"
   "Supply power at 3.3 V and 27 C", "at most 2.4 mW", "2.12 mW (tt, 5 kHz)", "drawn slave", "CI run", "met"
   "Op-amp differential loop phase margin, heaviest place (the master's second op-amp)", "at least 55 deg", "60.4 deg (ff_cold)", "schematic", "CI run", "met"
   "Op-amp common-mode loop phase margin, heaviest place", "at least 45 deg", "57.5 deg (ff_cold)", "schematic", "CI run", "met"
   "Slave's second op-amp, differential and common-mode loop phase margin", "at least 55 and 45 deg", "72.1 and 65.9 deg (ff_cold)", "schematic", "CI run", "met"
   "First op-amp of either biquad, differential and common-mode loop phase margin", "at least 55 and 45 deg", "67.0 and 64.6 deg (ff_cold)", "schematic", "CI run", "met"
   "All-pass op-amp, differential and common-mode loop phase margin", "at least 55 and 45 deg", "86.9 and 73.3 deg (ff_cold)", "schematic", "CI run", "met"
   "Tuning-loop integrator op-amp, differential and common-mode loop phase margin", "at least 55 and 45 deg", "70.3 and 82.9 deg (ff_cold)", "schematic", "CI run", "met"
   "Start-up of vcm and every op-amp output common mode to within 50 mV", "at most 1000 us", "46.9 us (ss_hot)", "drawn slave", "CI run", "met"
   "Model's slave f0 against the transistors', over the vc window", "at most 3%", "0.83% (ss_hot)", "model", "CI run", "met"

Without mismatch, supply rejection comes only from the drawing's small asymmetries, so the mismatch row says how the IP will behave beside the microcontroller's logic. The centre frequencies above are small-signal figures of the held slave. For a 300 mV tone the running slave's centre lies 0.5% to 1.0% lower, within 0.11% of the reference at every corner, so a large signal at the reference frequency sits nearer the centre than a small one (CI run, ``running_f0_hz`` in the lock runs).

Curves
------

The curves come from one run of ``make datasheet`` on commit 8f02a93, which runs the lock and pull-in benches at tt and the ``vcshift`` bench at every corner, with the drawn slave, and draws their data with gnuplot.

.. figure:: datasheet_response.png
   :width: 640

   Differential response of the held slave after lock to 3, 5 and 10 kHz (``make datasheet``, lock bench, tt). The held slave is a copy of the slave whose control voltage is set to the running IP's locked value. Its peak gain is -0.32 to -0.19 dB, and its centre frequency lies 0.62% to 0.77% above the reference.

.. figure:: datasheet_pullin.png
   :width: 640

   The control voltage, averaged over each reference period, as the loop pulls in to 8 kHz from either integrator rail (``make datasheet``, pull-in bench, tt). The loop locks in 13.0 ms from the low rail and in 7.4 ms from the high rail.

.. figure:: datasheet_window.png
   :width: 640

   The control voltage against the integrator's differential output at the four corners (``make datasheet``, ``vcshift`` bench, every corner). Beyond about 1 V either side the control voltage stops at the ends of its window, 0.071 to 0.086 V at the bottom and 0.67 to 0.79 V at the top, which cover 3 to 10 kHz at every corner, with the least room below 3 kHz at ff_cold (Recorded runs, section Control-voltage window).

.. figure:: bpf_layout.png
   :width: 640

   The drawn slave biquad, 989 by 354 um, drawn by ``make layout-png`` from the GDS that ``make`` builds. The twenty MRC units lie in one common-centroid column with dummies, the six capacitors in one mirror-symmetric row, and the two op-amps are mirrored about the centre line.

Driving the inputs
------------------

Each input pin drives two transistors of an input MRC unit into the virtual ground of an op-amp, one with its gate on ``gf`` and one on ``gtune``. The signal input ``inp``/``inn`` drives the slave's unit alone. The reference input ``refp``/``refn`` drives the master's unit and the sources of the multiplier, whose other ends sit on the integrator's virtual ground. A pin's conductance is the sum of its two transistors'. Each conducts at least as much as a transistor with its gate on ``gf``, and only the difference between them follows ``vc``, so the load moves by about a fifth from 3 to 10 kHz while the unit's differential conductance, which sets f0, grows with ``vc``.

The table gives each input's differential impedance at its pins as a resistance in parallel with a capacitance, at tt. The bench holds ``vc`` where the slave's f0 equals the frequency, which a search on the slave's phase finds, and feeds each input pair in turn through 10 kOhm on each side. The impedance's phase lies between -1.6 and -4.4 degrees, and a source of 10 kOhm on each side loses less than 0.1 dB into either input.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Slave f0 (kHz)
     - ``vc`` (V)
     - ``inp``/``inn`` R (MOhm)
     - ``inp``/``inn`` C (pF)
     - ``refp``/``refn`` R (MOhm)
     - ``refp``/``refn`` C (pF)
   * - 3
     - 0.116
     - 3.01
     - 0.50
     - 2.36
     - 0.65
   * - 5
     - 0.194
     - 2.80
     - 0.50
     - 2.19
     - 0.65
   * - 10
     - 0.399
     - 2.37
     - 0.51
     - 1.86
     - 0.65

The figures come from the inputs run of ``make datasheet``, ``signoff sim signoff/timbel.toml inputs --corner tt --at centre=3000,5000,10000``, on a clean export of commit b9a21cc with the inputs bench added. That commit's bias block makes ``vcm`` from the divider at 13/18 of ``vdd``. The slave and the master are the cell extracted from the drawing.

Gain, noise and distortion at the centre
----------------------------------------

The held slave's peak gain after lock runs from the source, behind 10 kOhm on each side, to the differential output with 5 pF on each side. It comes from the lock run of ``make datasheet``, ``signoff sim signoff/timbel.toml lock --corner tt --at fref=3000,5000,10000 --samples 0``, on the same export of commit b9a21cc.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Reference (kHz)
     - Held slave's f0 (Hz)
     - Peak gain (dB)
   * - 3
     - 3023
     - -0.29
   * - 5
     - 5036
     - -0.24
   * - 10
     - 10063
     - -0.16

The output noise is an estimate from ``.noise`` with ``vc`` held at lock, as the specification says for the dynamic range. It comes from the inputs run above, with ``vc`` where the slave's f0 equals the frequency and 10 kOhm on each side of the signal input. Integrated from f0/2 to 2 f0, the same analysis gives 334 uV at 3 kHz and 196 uV at 10 kHz, against 333 uV and 196 uV from the lock bench's noise analysis in the lock run, whose held slave sits 0.6% to 0.8% above the reference.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Slave f0 (kHz)
     - Differential output noise at f0 (nV/rtHz)
     - Output noise from f0/2 to 2 f0 (uV rms)
   * - 3
     - 11300
     - 334
   * - 5
     - 6810
     - 260
   * - 10
     - 3660
     - 196

.. figure:: datasheet_thd.png
   :width: 480

   THD of the running slave locked to 5 kHz against the amplitude of its tones, at tt (the THD run of ``make datasheet``, ``signoff sim signoff/timbel.toml lock --corner tt --at fref=5000 --at drive=0.025,0.05,0.1,0.125,0.175,0.2 --samples 0``, and the point at 300 mV from the lock run above, on the same export of commit b9a21cc). The lock bench drives the reference and the signal from one amplitude, so on this curve the reference falls and rises with the signal. It is therefore no measure of THD for a small signal beside a reference at its 300 mV. THD reads -74.2 dBc at 50 mV, -57.3 dBc at 300 mV and -50.4 dBc at 400 mV, against the specification's -46 dBc at 300 mV.

Met and pending
---------------

Only a last line of SIGNOFF PASS from the sign-off command is signed off. In the CI run the drawn slave's configuration ended in SIGNOFF PASS, with DRC and LVS clean and its Q met on the extracted biquad. The configuration of the whole IP ended in SIGNOFF OPEN, which means that every row it missed stands in the pending list with its reason.

Every row of the specification is met at every corner on the drawn slave except supply rejection across the mismatch run, where the five samples read 12.8 to 52.4 dB at 3 and 10 kHz against 40 dB, seven of the ten readings below it. The first op-amp's input offset stands as a DC level of up to about 90 mV inside the biquad at the low control voltages of 3 kHz, and supply ripple modulates the MRC units' conductance, because their gate levels follow the channels' common mode at only about half its ripple near the centre frequency. The filter then passes the product at its centre frequency. Levels built up from vss, which do not follow the supply, raised the worst sample to 38.1 dB and the nominal part to 65 dB in design runs, but their operating points failed in the held copy's analyses, so they are not in the product.

The pull-in time is specified at 8 kHz. Across the whole window the loop is slower far from lock: 3 kHz from the high rail at ff_cold and 10 kHz from the low rail at ss_hot were still pulling in at the end of 23 ms runs (Recorded runs, section Pull-in across the window). In a mismatch run the held copy that measures f0, Q, supply rejection and noise carries its own mismatch, so it stands for a slave with the same spread rather than for the running slave itself. The running slave's phase at the reference, against the held copy's, puts the running slave's centre for its 300 mV tone within -0.39% to +0.75% of the reference in the fifteen samples, while the held copies' f0 errors read 0.02% to 1.63% (CI run, and Recorded runs, section Running slave against the held copy).
