* Phase detector, integrator and control-voltage shifter of the tuning loop
.subckt pd refp refn inp inn gtune gf vcm well ib1 ib2 ib3 vdd vss

* limiter, its outputs swing from gfbuf down by vc
xl inp inn gatep gaten gfbuf ivc ib1 vdd vss limiter

* multiplier
xm sumn sump refp refn gatep gaten well multiplier

* integrator, 53 pF for a loop time constant of 0.35 to 0.8 ms (lock bench, CI run)
xi sump sumn intp intn vcm ib2 vdd vss ota
xcp intp sumn cap_cmim w=187.6u l=187.6u
xcn intn sump cap_cmim w=187.6u l=187.6u

* Load across the outputs, two 3.75 pF plates of opposite sense. The op-amp's
* Miller zero sits on the load pole of the 25 to 60 pF that it drives in the
* biquads, while the integrator's own outputs drive only vcshift's gates.
xloadp intp intn cap_cmim w=50u l=50u
xloadn intn intp cap_cmim w=50u l=50u

* control voltage, clamps across the integrator capacitors
xv intp intn sump sumn gtune ivc gfbuf gf well ib3 vdd vss vcshift
.ends pd
