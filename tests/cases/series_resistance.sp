* sg13_lv_nmos and sg13_lv_pmos, W 1 um, L 0.13 and 1 um, at mos_tt, 25 C, |Vd| 50 mV, alone and with equal
* source and drain resistors
.lib cornerMOSlv.lib mos_tt
.temp 25
.option gmin=1e-15 abstol=1e-14 reltol=1e-5 itl1=500 itl2=200 itl6=100
.param rseries = 200

* The PMOS gate follows the NMOS gate with the opposite sign.
vg g 0 0
egp gp 0 g 0 -1

vn13 dn13 0 0.05
xn13 dn13 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vn13r dn13r 0 0.05
rn13d dn13r n13d {rseries}
rn13s n13s 0 {rseries}
xn13r n13d g n13s 0 sg13_lv_nmos w=1u l=0.13u ng=1

vn1 dn1 0 0.05
xn1 dn1 g 0 0 sg13_lv_nmos w=1u l=1u ng=1
vn1r dn1r 0 0.05
rn1d dn1r n1d {rseries}
rn1s n1s 0 {rseries}
xn1r n1d g n1s 0 sg13_lv_nmos w=1u l=1u ng=1

vp13 dp13 0 -0.05
xp13 dp13 gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
vp13r dp13r 0 -0.05
rp13d dp13r p13d {rseries}
rp13s p13s 0 {rseries}
xp13r p13d gp p13s 0 sg13_lv_pmos w=1u l=0.13u ng=1

vp1 dp1 0 -0.05
xp1 dp1 gp 0 0 sg13_lv_pmos w=1u l=1u ng=1
vp1r dp1r 0 -0.05
rp1d dp1r p1d {rseries}
rp1s p1s 0 {rseries}
xp1r p1d gp p1s 0 sg13_lv_pmos w=1u l=1u ng=1

.control
set num_threads=1
dc vg 0 1.5 0.005
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt i(vn13) i(vn13r) i(vn1) i(vn1r) i(vp13) i(vp13r) i(vp1) i(vp1r)
.endc
.end
