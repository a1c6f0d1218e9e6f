cal_logic block testbench, window with a replica answering from code 3 up

* ----------------------------------------------------------------------------
* cal_logic_tb.sp : calibration logic alone at 500 MHz
* ----------------------------------------------------------------------------

.include ../../netlist/cal_logic.spice
.include ../../netlist/cal_window.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
.param period=2n
.param release=9.3n
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vsupply  vdd 0 {vdd}

* clock and reset, each through a kit buffer
vclock   clk_source 0 pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
xclock   clk        clk_source vdd 0 sg13g2_buf_2
vreset   rst_source 0 pwl(0 0 {release} 0 {release+60p} {vdd})
xreset   rst_n      rst_source vdd 0 sg13g2_buf_1

* The window is the transistor one. The replica stand-in fires for codes 3
* to 7, one gate after cal_se, so every trial is decided by the code alone.
xwindow    clk cal_go fire_rep cal_se cal_fired vdd 0 cal_window
ccal_se    cal_se 0 10f
xcode_test fast_code code1 code0 code2 vdd 0 sg13g2_a21o_1
xfire      fire_rep cal_se fast_code vdd 0 sg13g2_and2_1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut clk rst_n cal_fired cal_go code2 code1 code0 cal_done vdd 0 cal_logic

* pin loads
cload_code2 code2    0 10f
cload_code1 code1    0 10f
cload_code0 code0    0 10f
cload_done  cal_done 0 10f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.tran 10p 60n

.meas tran release_time  when v(rst_n)='vdd/2'    rise=1
.meas tran done_time     when v(cal_done)='vdd/2' rise=1
.meas tran code2_level   find v(code2) at=59n
.meas tran code1_level   find v(code1) at=59n
.meas tran code0_level   find v(code0) at=59n
.meas tran code2_last    when v(code2)='vdd/2'    cross=last
.meas tran code1_last    when v(code1)='vdd/2'    cross=last
.meas tran code0_last    when v(code0)='vdd/2'    cross=last
.meas tran go_last       when v(cal_go)='vdd/2'   fall=last

* figures
.meas tran code          param='4*(code2_level > vdd/2) + 2*(code1_level > vdd/2) + (code0_level > vdd/2)'
.meas tran cal_done_ns   param='(done_time - release_time)*1e9'
.meas tran code_lead_ns  param='(done_time - max(code2_last, max(code1_last, code0_last)))*1e9'
.meas tran code_settled  param='abs(code_lead_ns - period*1e9) < 0.2'
.meas tran go_idle       param='go_last < done_time'

.end
