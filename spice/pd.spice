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

* control voltage, clamps across the integrator capacitors
xv intp intn sump sumn gtune ivc gfbuf gf well ib3 vdd vss vcshift
.ends pd
