* write block testbench
* ----------------------------------------------------------------------------
* write.sp : decoder, bit-line driver and cam_cell write time
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include wl_decoder.spice
.include bl_driver.spice
.include cam_cell.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* address 5 throughout, wd 0 then 1, we high for 1.5 ns from 2 ns and from 6 ns
vwa3 wa3_src 0 {vdd}
vwa2 wa2_src 0 0
vwa1 wa1_src 0 {vdd}
vwa0 wa0_src 0 0
vwd  wd_src  0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vwe  we_src  0 pwl(0 {vdd} 2n {vdd} 2.05n 0 3.5n 0 3.55n {vdd} 6n {vdd} 6.05n 0 7.5n 0
+ 7.55n {vdd})

xwa3 wa3 wa3_src vdd vss sg13g2_inv_1
xwa2 wa2 wa2_src vdd vss sg13g2_inv_1
xwa1 wa1 wa1_src vdd vss sg13g2_inv_1
xwa0 wa0 wa0_src vdd vss sg13g2_inv_1
xwd  wd  wd_src  vdd vss sg13g2_inv_1
xwe  we  we_src  vdd vss sg13g2_inv_2

* ----------------------------------------------------------------------------
* Devices under test and loads
* ----------------------------------------------------------------------------

xdec wa3 wa2 wa1 wa0 we wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4
+    wl3 wl2 wl1 wl0 vdd vss wl_decoder
xbl  wd bl blb vdd vss bl_driver

* written cell on word 5, and a cell on word 4 that must keep its data
xcell5 bl blb wl5 vss vss vss vdd vss cam_cell
xcell4 bl blb wl4 vss vss vss vdd vss cam_cell
.ic v(xcell5.d)={vdd} v(xcell5.db)=0 v(xcell4.d)={vdd} v(xcell4.db)=0

* the rest of each line as lumped loads
cbl  bl   vss 15f
cblb blb  vss 15f
cwl0  wl0  vss 30f
cwl1  wl1  vss 30f
cwl2  wl2  vss 30f
cwl3  wl3  vss 30f
cwl4  wl4  vss 30f
cwl5  wl5  vss 30f
cwl6  wl6  vss 30f
cwl7  wl7  vss 30f
cwl8  wl8  vss 30f
cwl9  wl9  vss 30f
cwl10 wl10 vss 30f
cwl11 wl11 vss 30f
cwl12 wl12 vss 30f
cwl13 wl13 vss 30f
cwl14 wl14 vss 30f
cwl15 wl15 vss 30f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(we) v(wl5) v(bl) v(blb) v(xcell5.d) v(xcell5.db) v(xcell4.d) v(xcell4.db)
tran 2p 9n
let supply = v(vdd)[0]
let v_half = supply / 2
let v_high = supply * 0.9
let v_low  = supply * 0.1

* first write clears d, second sets it again
meas tran wl_rise    trig v(we) val=$&v_half rise=1 targ v(wl5)       val=$&v_half rise=1
meas tran flip_zero  trig v(we) val=$&v_half rise=1 targ v(xcell5.db) val=$&v_half rise=1
meas tran done_zero  trig v(we) val=$&v_half rise=1 targ v(xcell5.db) val=$&v_high rise=1
meas tran flip_one   trig v(we) val=$&v_half rise=2 targ v(xcell5.d)  val=$&v_half rise=1
meas tran done_one   trig v(we) val=$&v_half rise=2 targ v(xcell5.d)  val=$&v_high rise=1

* neighbour on word 4 keeps d high
meas tran neighbour_low min v(xcell4.d) from=1n to=9n

let wl_rise_ps     = wl_rise * 1e12
let write_flip_ps  = max(flip_one, flip_zero) * 1e12
let write_ps       = max(done_one, done_zero) * 1e12
let neighbour_v    = neighbour_low
print wl_rise_ps write_flip_ps write_ps neighbour_v
.endc

.end
