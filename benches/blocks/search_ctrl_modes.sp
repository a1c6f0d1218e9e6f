* search_ctrl mode testbench: write raised during a search
* ----------------------------------------------------------------------------
* search_ctrl_modes.sp : we during a search and the re-arm after a write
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

* a normal search, a search with we raised and dropped inside it, then a
* write with se low and a search 0.5 ns after we falls
vse   se_src       0 pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0
+                         7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0
+                         12.5n 0 12.55n {vdd} 15n {vdd} 15.05n 0)
vwe   we_src       0 pwl(0 0 8n 0 8.05n {vdd} 8.8n {vdd} 8.85n 0
+                         11n 0 11.05n {vdd} 12n {vdd} 12.05n 0)
vcald cal_done_src 0 pwl(0 0 0.5n 0 0.55n {vdd})

xbse  se       se_src       vdd vss sg13g2_buf_4
xbwe  we       we_src       vdd vss sg13g2_buf_1
xbcd  cal_done cal_done_src vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut se we idle cal_done se_i dsl dsl_far en en_b idle idle idle
+    code_b2 code_b1 code_b0 vdd vss search_ctrl
vidle idle 0 0

cse_i se_i vss 60f
xlaen idle se_i repf_b laen vdd vss laen_buffer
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
save v(vdd) v(se) v(we) v(se_i) v(xdut.ena_se)
tran 2p 16n
let v_half = v(vdd)[0] / 2

* se_i must stay low from the write until se has been low again
meas tran cut_fall    trig v(we) val=$&v_half rise=1 targ v(se_i) val=$&v_half fall=2
meas tran after_peak  max v(se_i) from=9.0n to=9.5n

* re-arm after a write made with se low
meas tran rearm       trig v(we) val=$&v_half fall=2 targ v(xdut.ena_se) val=$&v_half rise=3
meas tran se_to_se_i  trig v(se) val=$&v_half rise=1 targ v(se_i) val=$&v_half rise=1
meas tran late_search trig v(se) val=$&v_half rise=3 targ v(se_i) val=$&v_half rise=1 td=12.2n

let we_to_cut_ps      = cut_fall * 1e12
let after_write_se_i_v = after_peak
let rearm_ps          = rearm * 1e12
let se_to_se_i_ps     = se_to_se_i * 1e12
let rearmed_se_i_ps   = late_search * 1e12
print we_to_cut_ps after_write_se_i_v rearm_ps se_to_se_i_ps rearmed_se_i_ps
.endc

.end
