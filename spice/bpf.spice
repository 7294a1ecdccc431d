* TQE bandpass biquad, fully balanced, MRC resistors
.subckt bpf inp inn outp outn gtune gf vcm well ib1 ib2 vdd vss

* Each 20 pF capacitor is four plates of 57.75 um, since one plate may
* hold at most 5625 um2.

* first op-amp, lossy integrator
xa1 s1p s1n o1p o1n vcm ib1 vdd vss ota
xc1pa o1p s1n cap_cmim w=57.75u l=57.75u
xc1pb o1p s1n cap_cmim w=57.75u l=57.75u
xc1pc o1p s1n cap_cmim w=57.75u l=57.75u
xc1pd o1p s1n cap_cmim w=57.75u l=57.75u
xc1na o1n s1p cap_cmim w=57.75u l=57.75u
xc1nb o1n s1p cap_cmim w=57.75u l=57.75u
xc1nc o1n s1p cap_cmim w=57.75u l=57.75u
xc1nd o1n s1p cap_cmim w=57.75u l=57.75u

* RIN, one unit
xin s1n s1p inp inn gtune gf well mrc

* R1, five units
xr1a s1n s1p o1p o1n gtune gf well mrc
xr1b s1n s1p o1p o1n gtune gf well mrc
xr1c s1n s1p o1p o1n gtune gf well mrc
xr1d s1n s1p o1p o1n gtune gf well mrc
xr1e s1n s1p o1p o1n gtune gf well mrc

* R2, nine units; outp returns to s1n, the positive feedback that sets Q
xr2a s1n s1p outp outn gtune gf well mrc
xr2b s1n s1p outp outn gtune gf well mrc
xr2c s1n s1p outp outn gtune gf well mrc
xr2d s1n s1p outp outn gtune gf well mrc
xr2e s1n s1p outp outn gtune gf well mrc
xr2f s1n s1p outp outn gtune gf well mrc
xr2g s1n s1p outp outn gtune gf well mrc
xr2h s1n s1p outp outn gtune gf well mrc
xr2i s1n s1p outp outn gtune gf well mrc

* second op-amp, lossy differentiator
xa2 s2p s2n outp outn vcm ib2 vdd vss ota
* C2 0.9% above C1 and C3 centres Q, which the op-amps' finite gain pulls about 9% low
xc2pa o1p s2n cap_cmim w=58.0u l=58.0u
xc2pb o1p s2n cap_cmim w=58.0u l=58.0u
xc2pc o1p s2n cap_cmim w=58.0u l=58.0u
xc2pd o1p s2n cap_cmim w=58.0u l=58.0u
xc2na o1n s2p cap_cmim w=58.0u l=58.0u
xc2nb o1n s2p cap_cmim w=58.0u l=58.0u
xc2nc o1n s2p cap_cmim w=58.0u l=58.0u
xc2nd o1n s2p cap_cmim w=58.0u l=58.0u
xc3pa outp s2n cap_cmim w=57.75u l=57.75u
xc3pb outp s2n cap_cmim w=57.75u l=57.75u
xc3pc outp s2n cap_cmim w=57.75u l=57.75u
xc3pd outp s2n cap_cmim w=57.75u l=57.75u
xc3na outn s2p cap_cmim w=57.75u l=57.75u
xc3nb outn s2p cap_cmim w=57.75u l=57.75u
xc3nc outn s2p cap_cmim w=57.75u l=57.75u
xc3nd outn s2p cap_cmim w=57.75u l=57.75u

* R3, five units
xr3a s2n s2p outp outn gtune gf well mrc
xr3b s2n s2p outp outn gtune gf well mrc
xr3c s2n s2p outp outn gtune gf well mrc
xr3d s2n s2p outp outn gtune gf well mrc
xr3e s2n s2p outp outn gtune gf well mrc
.ends bpf
