* bl_driver block testbench
* ----------------------------------------------------------------------------
* bl_driver.sp : bit-line pair delays from write data
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include bl_driver.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

vwd wd_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
xwd wd wd_src vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut wd bl blb vdd vss bl_driver
cbl  bl  vss 15f
cblb blb vss 15f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(wd) v(bl) v(blb)
tran 1p 5n
let supply = v(vdd)[0]
let v_half = supply / 2
let v_high = supply * 0.9
let v_low  = supply * 0.1

* wd rising at 1 ns, falling at 3 ns
meas tran bl_rise  trig v(wd) val=$&v_half rise=1 targ v(bl)  val=$&v_high rise=1
meas tran blb_fall trig v(wd) val=$&v_half rise=1 targ v(blb) val=$&v_low  fall=1
meas tran bl_fall  trig v(wd) val=$&v_half fall=1 targ v(bl)  val=$&v_low  fall=1
meas tran blb_rise trig v(wd) val=$&v_half fall=1 targ v(blb) val=$&v_high rise=1

let bl_rise_ps = max(bl_rise, blb_rise) * 1e12
let bl_fall_ps = max(bl_fall, blb_fall) * 1e12
print bl_rise_ps bl_fall_ps
.endc

.end
