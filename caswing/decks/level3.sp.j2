* level-3 NMOS with equal source and drain series resistors, integral-function check
.param rseries = {{ rseries }}

.model nch nmos level=3 vto=0.5 tox=10n nsub=1e17 uo=331.5 gamma=0.53
+ theta=0.8 vmax=1e5 xj=0.1u ld=0.075u

vd dd 0 0.05
vg g 0 0
rd dd d {rseries}
m1 d g s 0 nch w=10u l=0.5u
rs s 0 {rseries}

* The drain current is the device's own, because ngspice turns a 0 Ohm resistor into 1e-12 Ohm and the
* current through vd is then resolved only in steps of about 8 uA. The device current lags the node voltages
* by one Newton step, so the tolerances are tightened. At the default reltol it is over 1% off at 10 kOhm.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.option itl1=200 itl2=100

.control
set num_threads=1
save @m1[id]
dc vg 0 5 50m
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt @m1[id]
.endc
.end
