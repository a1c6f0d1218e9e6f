* ----------------------------------------------------------------------------
* cal_window.spice : calibration trial launch and sample
* ----------------------------------------------------------------------------

.subckt cal_window clk cal_go fire_rep cal_se cal_fired vdd vss

* launch
xlaunch  launch_q launch_qn clk cal_go   vdd vdd vss sg13g2_dfrbp_1
xlbuf    cal_se   launch_q  vdd vss      sg13g2_buf_2

* copy of the launch path, one period later
xcopy    copy_q   copy_qn   clk launch_q vdd vdd vss sg13g2_dfrbp_1
xcbuf    copy_se  copy_q    vdd vss      sg13g2_buf_2

* loads matching the launch side
xcqn     vss  copy_q  vss vss sg13_lv_nmos w=0.42u l=0.13u
xcqp     vdd  copy_q  vdd vdd sg13_lv_pmos w=0.42u l=0.13u
ccwire   copy_se vss 10f
xcsn     vss  copy_se vss vss sg13_lv_nmos w=4.0u l=0.13u
xcsp     vdd  copy_se vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* setup allowance
xsetup1  setup_mid  copy_se    vdd vss sg13g2_buf_1
xsetup2  sample_clk setup_mid  vdd vss sg13g2_buf_1

* sample
xsample  cal_fired sample_qn sample_clk fire_rep vdd vdd vss sg13g2_dfrbp_1

.ends cal_window
