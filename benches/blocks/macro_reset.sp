* macro reset testbench: calibration logic, reset during a search
* ----------------------------------------------------------------------------
* macro_reset.sp : whole macro with the calibration logic in Verilator
* ----------------------------------------------------------------------------

.include corner.spice
.include macro_harness.spice
.include cal_logic.spice
.include sources.spice

* KLU, and trtol kept for the analog circuit next to the XSPICE bridges
.option klu xtrtol=7

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

* 500 MHz from the start; the logic stops its own clock after calibration
vsrc_clk  src_clk 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
xdrv_clk  clk     src_clk   vbench 0 sg13g2_buf_1
xdrv_rst  rst_n   src_rst_n vbench 0 sg13g2_buf_1

xlogic clk rst_n cal_fired cal_go code2 code1 code0 cal_done vdd 0 cal_logic
cload_code2    code2    0 10f
cload_code1    code1    0 10f
cload_code0    code0    0 10f
cload_cal_done cal_done 0 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vdd) v(se) v(we) v(hit) v(addr0) v(addr1) v(addr2) v(addr3)
.save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
.save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.save v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(cal_go) v(cal_fired)
.save v(xmacro.se_i) v(xmacro.en) v(xmacro.laen) v(xmacro.repf_b) v(xmacro.fire_rep)

.control
tran 20p $&t_stop 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata macro.dat vdd se we hit addr0 addr1 addr2 addr3
+ match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15
+ rst_n cal_done code0 code1 code2 cal_go cal_fired
+ xmacro.se_i xmacro.en xmacro.laen xmacro.repf_b xmacro.fire_rep
.endc

.end
