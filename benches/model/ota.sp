TIMBEL model fit: op-amp open-loop gain and gain-bandwidth product in the biquad's heaviest load
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vref vcm 0 {0.72*vdd}
iib vdd ib 5u

x1 inp inn outp outn vcm ib vdd 0 ota

* second op-amp of the biquad: C3, next stage and pin, MRC channels
xc3p outp sumn cap_cmim w=115.5u l=115.5u m=1
xc3n outn sump cap_cmim w=115.5u l=115.5u m=1
xnextp outp 0 cap_cmim w=115.5u l=115.5u m=1
xnextn outn 0 cap_cmim w=115.5u l=115.5u m=1
cpinp outp 0 5p
cpinn outn 0 5p
cchannelp sump 0 10p
cchanneln sumn 0 10p
rdcp outp sumn 100meg
rdcn outn sump 100meg

* voltage injection between the summing nodes and the inputs
vprobep sump inp dc 0 ac 1
vproben sumn inn dc 0 ac 1 180

.control
ac dec 20 0.1 100meg
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac opamp_gain_db find gain_db at=0.1
meas ac opamp_gbw when gain_db=0 fall=1
.endc
.end
