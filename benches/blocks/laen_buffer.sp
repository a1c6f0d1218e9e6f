* laen_buffer block testbench
* ----------------------------------------------------------------------------
* laen_buffer.sp : replica fire to cut and latch enable delays
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include laen_buffer.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

vse   se_src   0 pwl(0 0 0.3n 0 0.35n {vdd} 2.3n {vdd} 2.35n 0)
vfire fire_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 3.3n {vdd} 3.35n 0)

* se_i from a buffer that also drives the search-line driver inputs
xsebuf1 se_b   se_src vdd vss sg13g2_inv_1
xsebuf2 se_i   se_b   vdd vss sg13g2_inv_4
cse_i   se_i   vss    60f

* replica fire node: stand-in for the first delay-loop inverter of the
* sense amplifier, with its second inverter, wire and the window flip-flop
.param fire_wp=0.6u fire_wn=0.3u
xfirein c1 fire_src vdd vss sg13g2_inv_1
xfdrvn  fire_rep c1 vss vss sg13_lv_nmos w={fire_wn} l=0.13u
xfdrvp  fire_rep c1 vdd vdd sg13_lv_pmos w={fire_wp} l=0.13u
xfnxtn  fire_d2 fire_rep vss vss sg13_lv_nmos w=0.3u l=0.13u
xfnxtp  fire_d2 fire_rep vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cfire   fire_rep vss 2f
xsample sample_q sample_qb clk_idle fire_rep vdd vdd vss sg13g2_dfrbp_1
vclk    clk_idle 0 0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut fire_rep se_i repf_b laen vdd vss laen_buffer
crepf repf_b vss 35f
claen laen   vss 40f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(fire_rep) v(se_i) v(repf_b) v(laen)
tran 1p 4.5n
let v_half = v(vdd)[0] / 2
let v_low  = v(vdd)[0] * 0.2
let v_high = v(vdd)[0] * 0.8
meas tran fire_to_laen trig v(fire_rep) val=$&v_half rise=1 targ v(laen)   val=$&v_half rise=1
meas tran fire_to_cut  trig v(fire_rep) val=$&v_half rise=1 targ v(repf_b) val=$&v_half fall=1
meas tran se_to_close  trig v(se_i)     val=$&v_half fall=1 targ v(laen)   val=$&v_half fall=1
meas tran fire_rise    trig v(fire_rep) val=$&v_low rise=1 targ v(fire_rep) val=$&v_high rise=1
let fire_to_laen_ps = fire_to_laen * 1e12
let fire_to_cut_ps  = fire_to_cut * 1e12
let se_to_close_ps  = se_to_close * 1e12
let fire_slew_ps    = fire_rise * 1e12
print fire_to_laen_ps fire_to_cut_ps se_to_close_ps fire_slew_ps
.endc

.end
