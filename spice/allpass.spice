* First-order MRC-C all-pass, H = (G - sC)/(G + sC) with G = 5 units and C = 20 pF in four plates,
* so its 90 degree point sits exactly on the biquad's f0
.subckt allpass inp inn outp outn gtune gf vcm well ib vdd vss
xa s_p s_n outp outn vcm ib vdd vss ota

* feedback, the same G and C as the biquad's R1 and C1
xcfpa outp s_n cap_cmim w=57.75u l=57.75u
xcfpb outp s_n cap_cmim w=57.75u l=57.75u
xcfpc outp s_n cap_cmim w=57.75u l=57.75u
xcfpd outp s_n cap_cmim w=57.75u l=57.75u
xcfna outn s_p cap_cmim w=57.75u l=57.75u
xcfnb outn s_p cap_cmim w=57.75u l=57.75u
xcfnc outn s_p cap_cmim w=57.75u l=57.75u
xcfnd outn s_p cap_cmim w=57.75u l=57.75u
xrfa s_n s_p outp outn gtune gf well mrc
xrfb s_n s_p outp outn gtune gf well mrc
xrfc s_n s_p outp outn gtune gf well mrc
xrfd s_n s_p outp outn gtune gf well mrc
xrfe s_n s_p outp outn gtune gf well mrc

* input; the units cross over, so G enters with the sign opposite to sC
xcipa inp s_n cap_cmim w=57.75u l=57.75u
xcipb inp s_n cap_cmim w=57.75u l=57.75u
xcipc inp s_n cap_cmim w=57.75u l=57.75u
xcipd inp s_n cap_cmim w=57.75u l=57.75u
xcina inn s_p cap_cmim w=57.75u l=57.75u
xcinb inn s_p cap_cmim w=57.75u l=57.75u
xcinc inn s_p cap_cmim w=57.75u l=57.75u
xcind inn s_p cap_cmim w=57.75u l=57.75u
xria s_p s_n inp inn gtune gf well mrc
xrib s_p s_n inp inn gtune gf well mrc
xric s_p s_n inp inn gtune gf well mrc
xrid s_p s_n inp inn gtune gf well mrc
xrie s_p s_n inp inn gtune gf well mrc
.ends allpass
