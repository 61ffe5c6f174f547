sg13g2_dfrbp_1 setup margin, tt, 25 C, 1.2 V

* Set rising=0 for data falling.  The margin runs from the 50% point of D
* to the 50% point of the rising clock.
.param margin=500p
.param rising=1
.param supply=1.2
.param ramp=125p
.param tclock=1n
.param load=5f
.param dstart={supply*(1-rising)}
.param dend={supply*rising}

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option gmin=1e-15
.temp 25

VDD vdd 0 {supply}
VSS vss 0 0
VRESET reset_b 0 {supply}

* ramps of 125 ps give 100 ps from 10% to 90%
VCLK clk 0 pwl(0 0 {tclock-ramp/2} 0 {tclock+ramp/2} {supply})
VD d 0 pwl(0 {dstart} {tclock-margin-ramp/2} {dstart} {tclock-margin+ramp/2} {dend})

X1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
CQ q 0 {load}
CQN q_n 0 {load}

* Q follows the slave node net5.  Start it at the old data value.
.ic v(x1.net5)={dstart}

.meas tran clock_to_q trig v(clk) val={supply/2} rise=1 targ v(q) val={supply/2} cross=1
.meas tran q_start find v(q) at=0.5n
.meas tran q_end find v(q) at=3.9n

.control
set num_threads=1
tran 5p 4n
.endc
