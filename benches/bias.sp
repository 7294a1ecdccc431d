Bias block with its users' diodes and a supply ramp
vsupply vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vblock vdd vddcell 0

* bias from a pMOS mirror, as the chip's reference would feed it
iref reference 0 dc 5u pwl(0 0 10u 5u)
xreference reference reference vdd vdd sg13_hv_pmos w=8u l=12u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsource feed reference vdd vdd sg13_hv_pmos w=8u l=12u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vbias feed ibias 0
cpad ibias 0 1p

x1 ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm gf well vddcell 0 bias

* users' input diodes, 0.8 to 1.3 V
vload1 ib1 load1 0
vload2 ib2 load2 0
vload3 ib3 load3 0
vload4 ib4 load4 0
vload5 ib5 load5 0
vload6 ib6 load6 0
vload7 ib7 load7 0
vload8 ib8 load8 0
xload1 load1 load1 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 load2 load2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 load3 load3 0 0 sg13_hv_nmos w=1u l=3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload4 load4 load4 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload5 load5 load5 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload6 load6 load6 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload7 load7 load7 0 0 sg13_hv_nmos w=1u l=3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload8 load8 load8 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gates of 100 MRC devices on gf, wells of 200
cgates gf 0 100p
cwells well 0 20p
* CMFB gates and the port
cports vcm 0 1p
iprobe 0 vcm dc 0
igfprobe 0 gf dc 0 ac 0
iwellprobe 0 well dc 0 ac 0

* MRC test device at gf, source at vcm, 10 mV across
esource mrcsource 0 vcm 0 1
edrain mrcdrain 0 vcm 0 1
vdrop mrcdrain mrctest dc 0.01
vstep mrcgate gf dc 0
xtest mrctest mrcgate mrcsource well sg13_hv_pmos w=2u l=120u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vcm_ratio = v(vcm)/v(vdd)
let gf_v = v(gf)
let supply_ua = (abs(i(vblock)) + abs(i(vbias)))*1e6
let ib = vector(8)
let ib[0] = abs(i(vload1))
let ib[1] = abs(i(vload2))
let ib[2] = abs(i(vload3))
let ib[3] = abs(i(vload4))
let ib[4] = abs(i(vload5))
let ib[5] = abs(i(vload6))
let ib[6] = abs(i(vload7))
let ib[7] = abs(i(vload8))
let ib_min_ua = vecmin(ib)*1e6
let ib_max_ua = vecmax(ib)*1e6
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"
echo "gf_v = $&gf_v"
let well_v = v(well)
let well_above_vcm_v = v(well) - v(vcm)
echo "well_v = $&well_v"
echo "well_above_vcm_v = $&well_above_vcm_v"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "supply_ua = $&supply_ua"
set vcm_final = "$&vcm_v"
set gf_final = "$&gf_v"
set well_final = "$&well_v"

* test device overdrive, conductance over its gate slope
dc vstep -0.01 0.01 0.01
let g = abs(i(vdrop))/0.01
let gf_margin_v = g[1]*0.02/(g[0] - g[2])
echo "gf_margin_v = $&gf_margin_v"

* vcm output resistance
dc iprobe 0 100n 100n
let rout = (v(vcm)[1] - v(vcm)[0])/100n
let vcm_rout_kohm = rout/1e3
echo "vcm_rout_kohm = $&vcm_rout_kohm"

ac dec 20 10 1meg
let floor = vdb(vcm)[0] - 3
meas ac vcm_pole_hz when vdb(vcm)=floor

* output impedance of the gate and well drivers, its peak shows their phase margin
alter vsupply ac = 0
alter igfprobe ac = 1
ac dec 20 100 10meg
let zgf = mag(v(gf))
meas ac gf_zout_6k_ohm find zgf at=6k
meas ac gf_zout_20k_ohm find zgf at=20k
let gf_zout_peak_ohm = vecmax(zgf)
echo "gf_zout_peak_ohm = $&gf_zout_peak_ohm"
alter igfprobe ac = 0
alter iwellprobe ac = 1
ac dec 20 100 10meg
let zwell = mag(v(well))
meas ac well_zout_20k_ohm find zwell at=20k
let well_zout_peak_ohm = vecmax(zwell)
echo "well_zout_peak_ohm = $&well_zout_peak_ohm"

tran 0.5u 1.5m
let late = (abs(v(vcm) - $vcm_final) gt 0.01) | (abs(v(gf) - $gf_final) gt 0.01) | (abs(v(well) - $well_final) gt 0.01)
let settle_us = vecmax(time*late)*1e6
echo "settle_us = $&settle_us"
.endc
.end
