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
     - common-mode level for the stages that drive the inputs, 13/18 of ``vdd`` (2.38 V at 3.3 V)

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

The corners are those of the specification. At tt the process is typical at 3.3 V and 27 C. At ss_hot it is slow with worst-case passives at 3.0 V and 85 C, at ss_cold the same at -40 C, and at ff_cold it is fast with best-case passives at 3.6 V and -40 C.

Results
-------

Unless a row says otherwise, its figure comes from one CI run (``.ci/run`` on a clean clone of commit 832d8dd), which ran the sign-off on schematic netlists. It is the worst value over the row's corners and reference frequencies, with where it occurred. The specification asks some rows of the extracted slave, and where that run has not been made the table gives the schematic's figure and says so.

.. csv-table::
   :header: "Row", "Limit", "Figure", "Source", "Run", "Status"
   :widths: 26 12 22 10 18 12

   "Slave f0 error after lock, 5 kHz, typical", "at most 2%", "0.72% (tt)", "schematic", "CI run, commit 832d8dd", "met"
   "Slave f0 error after lock, 5 kHz, every corner", "at most 2%", "0.87% (ss_hot)", "schematic", "CI run, commit 832d8dd", "met"
   "Locked slave f0 error at 3, 5 and 10 kHz, every corner, extracted slave", "at most 2%", "7.1% (ss_hot, 3 kHz), otherwise 0.53% to 0.90%", "schematic", "CI run, commit 832d8dd, lock bench table", "pending"
   "Locked slave f0 error across the mismatch run, extracted slave", "at most 3%", "0.36% to 1.19% in 6 of 15 samples, the others stopped", "schematic", "CI run, commit 832d8dd", "pending"
   "Locked slave Q, lower bound", "at least 4.25", "4.73 (ff_cold, 3 kHz)", "schematic", "CI run, commit 832d8dd", "met"
   "Locked slave Q, upper bound", "at most 5.75", "5.12 (ss_hot, 10 kHz)", "schematic", "CI run, commit 832d8dd", "met"
   "Slave biquad Q at vc of 0.2 V and 0.5 V, the block alone", "4.25 to 5.75", "4.80 to 5.12", "extracted", "CI run, commit 832d8dd, bpf configuration", "met"
   "Lock within 1% of final vc from either integrator rail, 8 kHz", "at most 20 ms", "6.5 to 8.5 ms from the high rail, no lock within 15 ms from the low rail", "schematic", "CI run, commit 832d8dd, pull-in bench table", "pending"
   "Period-averaged vc over the last 5 ms of a pull-in", "at most 1%", "55.0% (ff_cold, low rail)", "schematic", "CI run, commit 832d8dd", "missed"
   "Period-averaged vc over the last 5 ms of the lock run", "at most 1%", "1.76% (ss_cold, 10 kHz)", "schematic", "CI run, commit 832d8dd", "missed"
   "Supply rejection, worst over 100 Hz to 100 kHz", "at least 40 dB", "194.7 dB (ff_cold, 3 kHz)", "schematic", "CI run, commit 832d8dd", "met"
   "Supply rejection across the mismatch run", "at least 40 dB", "33.1 to 57.0 dB at 10 kHz in the samples that ran", "schematic", "CI run, commit 832d8dd", "pending"
   "Supply rejection at 10 kHz (stretch)", "at least 55 dB", "195.9 dB (ss_cold, 10 kHz)", "schematic", "CI run, commit 832d8dd", "met"
   "THD at 300 mV peak differential at the centre frequency", "at most -46 dBc", "-52.7 dBc (ss_cold, 3 kHz)", "schematic", "CI run, commit 832d8dd", "met"
   "Dynamic range, an estimate from .noise with vc held at lock, extracted slave", "at least 54 dB", "54.9 dB (ff_cold, 3 kHz)", "schematic", "CI run, commit 832d8dd, lock bench table", "pending"
   "Supply power at 3.3 V and 27 C", "at most 2.4 mW", "2.11 mW (tt, 5 kHz)", "schematic", "CI run, commit 832d8dd", "met"
   "Op-amp differential loop phase margin, heaviest load", "at least 55 deg", "66.3 deg (ff_cold)", "schematic", "CI run, commit 832d8dd", "met"
   "Op-amp common-mode loop phase margin, heaviest load", "at least 45 deg", "65.3 deg (ff_cold)", "schematic", "CI run, commit 832d8dd", "met"
   "Start-up of vcm and every op-amp output common mode to within 50 mV", "at most 1000 us", "46.8 us (ss_hot)", "schematic", "CI run, commit 832d8dd", "met"
   "Model's slave f0 against the transistors', over the vc window", "at most 3%", "0.83% (ss_hot, vc 0.776 V)", "model", "make model-fits, every corner", "met"

Supply rejection without mismatch reads near 200 dB because the balanced circuit is then exactly symmetric, so only the mismatch row says how the IP will behave beside the microcontroller's logic. The CI run predates the model, so its model row gave no value, and the figure in the table comes from the model bench's fits at the four corners (Recorded runs, section Verilog-A model).

Curves
------

The curves come from one run of ``make datasheet`` on commit 1cd856a, which runs the lock and pull-in benches at tt and the ``vcshift`` bench at every corner on the schematic netlists, and draws their data with gnuplot.

.. figure:: datasheet_response.png
   :width: 640

   Differential response of the held slave after lock to 3, 5 and 10 kHz (``make datasheet``, lock bench, tt). The held slave is a copy of the slave whose control voltage is set to the running IP's locked value. Its peak gain is -0.34 to -0.20 dB, and its centre frequency lies 0.65% to 0.80% above the reference.

The pull-in curve is not drawn yet. In the datasheet run both pull-in runs stopped with an ngspice error at the step that writes the period-averaged control voltage, after their transients, so they wrote no curve and gave no figures. The figure below stays empty until a run of ``make datasheet`` draws it.

.. figure:: datasheet_pullin.png
   :width: 640

   The control voltage, averaged over each reference period, as the loop pulls in to 8 kHz from either integrator rail (``make datasheet``, pull-in bench, tt).

.. figure:: datasheet_window.png
   :width: 640

   The control voltage against the integrator's differential output at the four corners (``make datasheet``, ``vcshift`` bench, every corner). Beyond about 1 V either side the control voltage stops at the ends of its window, 0.071 to 0.086 V at the bottom and 0.67 to 0.79 V at the top. These ends lie within 10 mV of those recorded with ``make window``, where they cover 3 to 10 kHz with 10% to spare at every corner (Recorded runs, section Control-voltage window).

.. figure:: bpf_layout.png
   :width: 640

   The drawn slave biquad, 989 by 354 um, drawn by ``make layout-png`` from the GDS that ``make`` builds. The twenty MRC units lie in one common-centroid column with dummies, the six capacitors in one mirror-symmetric row, and the two op-amps are mirrored about the centre line.

The lock runs of that ``make datasheet`` run gave the following figures at tt on the schematic netlists. The bench gives dynamic range at 3 and 10 kHz only.

.. csv-table::
   :header: "Reference (kHz)", "f0 error (%)", "Q", "THD (dBc)", "Settled vc (%)", "Dynamic range (dB)", "Power (mW)"
   :widths: 16 14 10 14 14 18 14

   "3", "0.80", "4.88", "-56.1", "0.57", "56.1", "2.10"
   "5", "0.72", "4.92", "-55.6", "0.07", "", "2.11"
   "10", "0.65", "4.99", "-55.0", "0.006", "60.7", "2.13"

Met and pending
---------------

Only a last line of SIGNOFF PASS from the sign-off command is signed off. In the CI run the drawn slave's configuration ended in SIGNOFF PASS, with DRC and LVS clean and its Q met on the extracted biquad. The configuration of the whole IP ended in SIGNOFF OPEN, which means that every row it missed stands in the pending list with its reason.

On the schematic the IP meets these rows: its centre frequency at 5 kHz at every corner, Q, THD, power, supply rejection without mismatch, the op-amps' phase margins and start-up. The model meets its agreement with the transistors. The following are not met yet.

The rows of the extracted slave (centre frequency at 3, 5 and 10 kHz, the mismatch run and dynamic range) have not been simulated on it in the whole loop. A lock run on the extracted cell costs about four times the CPU of the schematic, so CI simulates the schematic slave, and the recorded run on the drawn slave has not been made. On the schematic, the lock at 3 kHz at ss_hot rests 7.1% high. There the integrator clamps leak through a forward-biased drain junction at 85 C, about 2.9 nA against the detector's 1 nA full scale at that lock point, and a clamp of another kind is not designed yet.

Lock from the low integrator rail does not complete within the 15 ms pull-in run at any corner. Far below lock the master's output is a few millivolts, while the limiter needs about 7 mV for full swing and has a 3-sigma offset near 9.5 mV. Two limiter redesigns that met that target stopped the cold transients and were taken back. From the high rail the loop locks in 6.5 to 8.5 ms at every corner.

The lock run's control voltage is still settling in its 5 ms window at ff_cold at 3 kHz and at ss_cold at 3 and 10 kHz, where the runs start a few percent from lock and the loop's time constant is 0.6 to 0.7 ms. Supply rejection with mismatch falls below 40 dB in three of five samples at 10 kHz, and the block whose mismatch turns the supply into a differential output is not found yet. With mismatch, most samples of the lock bench stop at their initial operating point, and the held copy carries its own mismatch, so it measures a slave other than the running one.

The block benches have not been run at the crossings of the specification's ranges, the start-up bench has not been run with a 1 ms supply ramp, and CI does not yet stay within its CPU budget from run to run.
