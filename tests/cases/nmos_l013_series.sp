* sg13_lv_nmos W 1 um L 0.13 um at mos_tt, 25 C, Vd 50 mV, alone and with equal source and drain resistors
.lib cornerMOSlv.lib mos_tt
.temp 25
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100
.param rseries = 200

vg g 0 0

* Without series resistance
vplain dplain 0 0.05
xplain dplain g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* With rseries at source and at drain
vseries dseries 0 0.05
rdrain dseries d {rseries}
rsource s 0 {rseries}
xseries d g s 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
set num_threads=1
dc vg 0 1.5 0.005
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt i(vplain) i(vseries)
.endc
.end
