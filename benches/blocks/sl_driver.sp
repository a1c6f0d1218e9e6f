* sl_driver block testbench
* ----------------------------------------------------------------------------
* sl_driver.sp : search-line rise and fall, se_i load
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include sl_driver.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

vse se_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

* se_i from a copy of the search_ctrl output stage, through a current sense
xsepre se_b se_src vdd vss sg13g2_inv_2
xsedn  se_drv se_b vss vss sg13_lv_nmos w=2u l=0.13u
xsedp  se_drv se_b vdd vdd sg13_lv_pmos w=12u l=0.13u
vsense se_drv se_i 0
cwire  se_i vss 12f

vkey key_src 0 0
xkey1 key_hi key_src vdd vss sg13g2_inv_1
xkey0 key_lo key_hi  vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Devices under test and loads
* ----------------------------------------------------------------------------

* column 0 stores key 1 (sl rises), column 1 key 0 (slb rises). Each line
* carries 17 compare gates of 0.6/0.13 um (0.85 fF each in an AC run at tt)
* and about 18 fF of wire.
xcol0 key_hi se_i sl0 slb0 vdd vss sl_driver
xcol1 key_lo se_i sl1 slb1 vdd vss sl_driver
csl0  sl0  vss 32f
cslb0 slb0 vss 32f
csl1  sl1  vss 32f
cslb1 slb1 vss 32f

* the other 14 columns on se_i
xcol2  key_hi se_i sl2  slb2  vdd vss sl_driver
xcol3  key_lo se_i sl3  slb3  vdd vss sl_driver
xcol4  key_hi se_i sl4  slb4  vdd vss sl_driver
xcol5  key_lo se_i sl5  slb5  vdd vss sl_driver
xcol6  key_hi se_i sl6  slb6  vdd vss sl_driver
xcol7  key_lo se_i sl7  slb7  vdd vss sl_driver
xcol8  key_hi se_i sl8  slb8  vdd vss sl_driver
xcol9  key_lo se_i sl9  slb9  vdd vss sl_driver
xcol10 key_hi se_i sl10 slb10 vdd vss sl_driver
xcol11 key_lo se_i sl11 slb11 vdd vss sl_driver
xcol12 key_hi se_i sl12 slb12 vdd vss sl_driver
xcol13 key_lo se_i sl13 slb13 vdd vss sl_driver
xcol14 key_hi se_i sl14 slb14 vdd vss sl_driver
xcol15 key_lo se_i sl15 slb15 vdd vss sl_driver
csl2   sl2   vss 32f
cslb2  slb2  vss 32f
csl3   sl3   vss 32f
cslb3  slb3  vss 32f
csl4   sl4   vss 32f
cslb4  slb4  vss 32f
csl5   sl5   vss 32f
cslb5  slb5  vss 32f
csl6   sl6   vss 32f
cslb6  slb6  vss 32f
csl7   sl7   vss 32f
cslb7  slb7  vss 32f
csl8   sl8   vss 32f
cslb8  slb8  vss 32f
csl9   sl9   vss 32f
cslb9  slb9  vss 32f
csl10  sl10  vss 32f
cslb10 slb10 vss 32f
csl11  sl11  vss 32f
cslb11 slb11 vss 32f
csl12  sl12  vss 32f
cslb12 slb12 vss 32f
csl13  sl13  vss 32f
cslb13 slb13 vss 32f
csl14  sl14  vss 32f
cslb14 slb14 vss 32f
csl15  sl15  vss 32f
cslb15 slb15 vss 32f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(se_i) v(sl0) v(slb0) v(sl1) v(slb1) i(vsense)
tran 1p 5n
let supply = v(vdd)[0]
let v_half = supply / 2
let v_high = supply * 0.9
let v_low  = supply * 0.1

* search start, to 90 %
meas tran sl_rise   trig v(se_i) val=$&v_half rise=1 targ v(sl0)  val=$&v_high rise=1
meas tran slb_rise  trig v(se_i) val=$&v_half rise=1 targ v(slb1) val=$&v_high rise=1

* search end, to 10 %
meas tran sl_fall   trig v(se_i) val=$&v_half fall=1 targ v(sl0)  val=$&v_low fall=1
meas tran slb_fall  trig v(se_i) val=$&v_half fall=1 targ v(slb1) val=$&v_low fall=1

* line that must stay low, se_i edge and load
meas tran idle_sl   max v(slb0) from=0.5n to=5n
meas tran idle_slb  max v(sl1)  from=0.5n to=5n
meas tran se_slew   trig v(se_i) val=$&v_low rise=1 targ v(se_i) val=$&v_high rise=1
meas tran se_charge integ i(vsense) from=0.9n to=2.5n

* the 12 fF wire is taken out of the se_i charge
let sl_rise_ps   = max(sl_rise, slb_rise) * 1e12
let sl_fall_ps   = max(sl_fall, slb_fall) * 1e12
let idle_mv      = max(idle_sl, idle_slb) * 1e3
let se_slew_ps   = se_slew * 1e12
let se_cin_ff    = (se_charge / supply * 1e15 - 12) / 16
print sl_rise_ps sl_fall_ps idle_mv se_slew_ps se_cin_ff
.endc

.end
