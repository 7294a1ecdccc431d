* TIMBEL top level
.subckt timbel inp inn outp outn refp refn vcm ibias vdd vss
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vdd vss bias

* slave
xslave inp inn outp outn gtune gf vcm well ib1 ib2 vdd vss bpf

* master, all-pass and phase detector
xmaster refp refn masterp mastern gtune gf vcm well ib3 ib4 vdd vss bpf
xallpass masterp mastern shiftp shiftn gtune gf vcm well ib5 vdd vss allpass
xpd refp refn shiftp shiftn gtune gf vcm well ib6 ib7 ib8 vdd vss pd
.ends timbel
