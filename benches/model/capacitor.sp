TIMBEL model fit: the design's capacitors at the corner, four plates for each filter capacitor
.include header.spice

* C1 and C3, and the all-pass capacitors
vc1 c1 0 dc 0 ac 1
xc1a c1 0 cap_cmim w=57.75u l=57.75u
xc1b c1 0 cap_cmim w=57.75u l=57.75u
xc1c c1 0 cap_cmim w=57.75u l=57.75u
xc1d c1 0 cap_cmim w=57.75u l=57.75u

* C2, 0.9% larger for Q
vc2 c2 0 dc 0 ac 1
xc2a c2 0 cap_cmim w=58.0u l=58.0u
xc2b c2 0 cap_cmim w=58.0u l=58.0u
xc2c c2 0 cap_cmim w=58.0u l=58.0u
xc2d c2 0 cap_cmim w=58.0u l=58.0u

* integrator
vci ci 0 dc 0 ac 1
xci ci 0 cap_cmim w=187.6u l=187.6u

.control
ac lin 1 10k 10k
let c1 = -imag(i(vc1))/(2*pi*10k)
let c2 = -imag(i(vc2))/(2*pi*10k)
let cint = -imag(i(vci))/(2*pi*10k)
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "cint = $&cint"
.endc
.end
