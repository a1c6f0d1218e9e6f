* macro search testbench: timed searches and writes at a given code
* ----------------------------------------------------------------------------
* macro_search.sp : whole macro after calibration, words set by .ic
* ----------------------------------------------------------------------------

.include corner.spice
.include macro_harness.spice
.include sources.spice
.include code.spice
.option klu

* ----------------------------------------------------------------------------
* Calibration finished
* ----------------------------------------------------------------------------

* cal_done rises once the bias has settled and the clock is stopped, as after
* a calibration. The code comes from code.spice, found by macro_code.sp.
vsrc_code2 src_code2 0 {vdd*(floor(code/4)%2)}
vsrc_code1 src_code1 0 {vdd*(floor(code/2)%2)}
vsrc_code0 src_code0 0 {vdd*(code%2)}
xdrv_clk   clk      0         vbench 0 sg13g2_buf_1
xdrv_go    cal_go   0         vbench 0 sg13g2_buf_1
vsrc_done  src_done  0 pwl(0 0 {t_bias} 0 {t_bias+0.05n} {vdd})
xdrv_done  cal_done src_done  vbench 0 sg13g2_buf_1
xdrv_code2 code2    src_code2 vbench 0 sg13g2_buf_1
xdrv_code1 code1    src_code1 vbench 0 sg13g2_buf_1
xdrv_code0 code0    src_code0 vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vdd) v(se) v(we) v(hit) v(addr0) v(addr1) v(addr2) v(addr3)
.save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
.save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.save v(xmacro.se_i) v(xmacro.en) v(xmacro.laen) v(xmacro.repf_b) v(xmacro.fire_rep)
.save v(xmacro.xrow0.ml) v(xmacro.xrow1.ml) v(xmacro.xrow2.ml) v(xmacro.xrow3.ml)
.save v(xmacro.xrow4.ml) v(xmacro.xrow5.ml) v(xmacro.xrow6.ml) v(xmacro.xrow7.ml)
.save v(xmacro.xrow8.ml) v(xmacro.xrow9.ml) v(xmacro.xrow10.ml) v(xmacro.xrow11.ml)
.save v(xmacro.xrow12.ml) v(xmacro.xrow13.ml) v(xmacro.xrow14.ml) v(xmacro.xrow15.ml)

.control
tran 20p $&t_stop 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata macro.dat vdd se we hit addr0 addr1 addr2 addr3
+ match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15
+ xmacro.se_i xmacro.en xmacro.laen xmacro.repf_b xmacro.fire_rep
+ xmacro.xrow0.ml xmacro.xrow1.ml xmacro.xrow2.ml xmacro.xrow3.ml
+ xmacro.xrow4.ml xmacro.xrow5.ml xmacro.xrow6.ml xmacro.xrow7.ml
+ xmacro.xrow8.ml xmacro.xrow9.ml xmacro.xrow10.ml xmacro.xrow11.ml
+ xmacro.xrow12.ml xmacro.xrow13.ml xmacro.xrow14.ml xmacro.xrow15.ml
.endc

.end
