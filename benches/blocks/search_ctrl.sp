* search_ctrl block testbench
* ----------------------------------------------------------------------------
* search_ctrl.sp : select interlocks, enable timing and code drivers
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include search_ctrl.spice
.include laen_buffer.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* calibration trial, se held high across the rise of cal_done, a normal
* search, a search attempted during a write, then a code change
vcalse cal_se_src   0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vcald  cal_done_src 0 pwl(0 0 6n 0 6.05n {vdd})
vse    se_src       0 pwl(0 0 5n 0 5.05n {vdd} 8n {vdd} 8.05n 0
+                         10n 0 10.05n {vdd} 12n {vdd} 12.05n 0
+                         15n 0 15.05n {vdd} 16n {vdd} 16.05n 0)
vwe    we_src       0 pwl(0 0 14n 0 14.05n {vdd} 17n {vdd} 17.05n 0)
vfire  fire_src     0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0
+                         11.2n 0 11.25n {vdd} 12.5n {vdd} 12.55n 0)
vcode  code_src     0 pwl(0 0 19n 0 19.05n {vdd})

xbse  se       se_src       vdd vss sg13g2_buf_4
xbwe  we       we_src       vdd vss sg13g2_buf_1
xbcs  cal_se   cal_se_src   vdd vss sg13g2_buf_1
xbcd  cal_done cal_done_src vdd vss sg13g2_buf_1
xbc2  code2    code_src     vdd vss sg13g2_buf_1
xbc1  code1    code_src     vdd vss sg13g2_buf_1
xbc0  code0    code_src     vdd vss sg13g2_buf_1
xbfr  fire_rep fire_src     vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut se we cal_se cal_done se_i dsl dsl_far en en_b code2 code1 code0
+    code_b2 code_b1 code_b0 vdd vss search_ctrl

* se_i: 16 line-driver inputs and wire, then the latch-enable buffer
cse_i se_i vss 60f
xlaen fire_rep se_i repf_b laen vdd vss laen_buffer
crepf repf_b vss 35f
claen laen   vss 40f

* dummy search line, 25 fF in four sections
cdl0 dsl    vss 3.125f
rdl1 dsl    dsl_1   30
cdl1 dsl_1  vss 6.25f
rdl2 dsl_1  dsl_2   30
cdl2 dsl_2  vss 6.25f
rdl3 dsl_2  dsl_far 30
cdl3 dsl_far vss 6.25f
cdl4 dsl_far vss 3.125f

cen   en      vss 50f
cenb  en_b    vss 35f
ccb2  code_b2 vss 300f
ccb1  code_b1 vss 300f
ccb0  code_b0 vss 300f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(se) v(cal_se) v(se_i) v(dsl_far) v(en) v(en_b) v(laen) v(code0) v(code_b0)
tran 2p 22n
let supply = v(vdd)[0]
let v_half = supply / 2
let v_high = supply * 0.9
let v_low  = supply * 0.1

* search path
meas tran se_to_se_i  trig v(se)     val=$&v_half rise=2 targ v(se_i) val=$&v_half rise=2
meas tran se_to_en    trig v(se)     val=$&v_half rise=2 targ v(en)   val=$&v_half rise=2
meas tran cal_to_en   trig v(cal_se) val=$&v_half rise=1 targ v(en)   val=$&v_half rise=1
meas tran line_settle trig v(dsl_far) val=$&v_high rise=2 targ v(en)  val=$&v_half rise=2
meas tran en_to_en_b  trig v(en)     val=$&v_half rise=2 targ v(en_b) val=$&v_half fall=2

* closing order: latches shut before en starts to fall
meas tran laen_close  when v(laen)=$&v_half fall=2
meas tran en_start    when v(en)=$&v_high fall=2
meas tran en_close    when v(en)=$&v_half fall=2
meas tran en_b_open   when v(en_b)=$&v_half rise=2

* interlocks
meas tran held_peak   max v(se_i) from=5.5n to=9n
meas tran write_peak  max v(se_i) from=14.5n to=17.5n
meas tran code_settle trig v(code0) val=$&v_half rise=1 targ v(code_b0) val=$&v_low fall=1

let se_to_se_i_ps  = se_to_se_i * 1e12
let se_to_en_ps    = se_to_en * 1e12
let cal_to_en_ps   = cal_to_en * 1e12
let line_settle_ps = line_settle * 1e12
let en_to_en_b_ps  = en_to_en_b * 1e12
let close_margin_ps = (en_start - laen_close) * 1e12
let reopen_order_ps = (en_b_open - en_close) * 1e12
let held_se_i_v    = held_peak
let write_se_i_v   = write_peak
let code_settle_ns = code_settle * 1e9
print se_to_se_i_ps se_to_en_ps cal_to_en_ps line_settle_ps en_to_en_b_ps
print close_margin_ps reopen_order_ps held_se_i_v write_se_i_v code_settle_ns
.endc

.end
