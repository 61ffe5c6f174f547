sg13g2_nand2_2 A rising to Y falling, three loads, tt, 25 C, 1.2 V

.param supply=1.2
.param ramp=125p
.param tinput=0.5n

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option gmin=1e-15
.temp 25

VDD vdd 0 {supply}
VSS vss 0 0
VB b 0 {supply}

* a ramp of 125 ps gives 100 ps from 10% to 90%
VA a 0 pwl(0 0 {tinput-ramp/2} 0 {tinput+ramp/2} {supply})

* one copy for each of the kit's smallest, middle and largest loads
X1 y1 a b vdd vss sg13g2_nand2_2
X2 y2 a b vdd vss sg13g2_nand2_2
X3 y3 a b vdd vss sg13g2_nand2_2
C1 y1 0 1f
C2 y2 0 39f
C3 y3 0 300f

.meas tran delay_1f trig v(a) val={supply/2} rise=1 targ v(y1) val={supply/2} fall=1
.meas tran delay_39f trig v(a) val={supply/2} rise=1 targ v(y2) val={supply/2} fall=1
.meas tran delay_300f trig v(a) val={supply/2} rise=1 targ v(y3) val={supply/2} fall=1
.meas tran y_end find v(y3) at=2.9n

.control
set num_threads=1
tran 5p 3n
.endc
