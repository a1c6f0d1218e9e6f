* leakage bench: idle macro current with the clock stopped
* ----------------------------------------------------------------------------
* leakage.sp : whole macro idle at code 7, every segment on
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/ml_core.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/replica_row.spice
.include $ROOT/netlist/cal_window.spice
.include $ROOT/netlist/canmatch_analog.spice
.include $ROOT/build/cases/margin_data.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* The supplies are on from the start and every transient starts from uic.
* An operating point with the supply at zero does not converge at -40 C,
* and the stored words come from .ic.
* The drivers have their own supply, so the macro current is read alone.
vsup   vdd    0 {vdd}
vbench vbench 0 {vdd}

* Code 7 is the worst case: every segment node sits at vdd behind its cut
* gated PMOS. The calibration logic is not in this bench, and its five kit
* output buffers are left out of the figure. The clamp bias starts at its
* settled level at ff, because its start-up takes about 0.19 us there.
.param code=7
.param vb_start=0.806 t_hold=2n
.ic v(xmacro.vb)={vb_start} v(xmacro.xbias.xcd.1)={vb_start}
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold, before any
* trial or search, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vb xmacro.vb hold_vb hold_on_vb 0 hold_switch

vsrc_clk   src_clk   0 0
vsrc_go    src_go    0 0
vsrc_se    src_se    0 0
vsrc_done  src_done  0 pwl(0 0 5n 0 5.05n {vdd})
vsrc_code2 src_code2 0 {vdd*(floor(code/4)%2)}
vsrc_code1 src_code1 0 {vdd*(floor(code/2)%2)}
vsrc_code0 src_code0 0 {vdd*(code%2)}
vsrc_key0 src_key0 0 {vdd*key0_0}
xdrv_key0 key0 src_key0 vbench 0 sg13g2_buf_1
vsrc_key1 src_key1 0 {vdd*key1_0}
xdrv_key1 key1 src_key1 vbench 0 sg13g2_buf_1
vsrc_key2 src_key2 0 {vdd*key2_0}
xdrv_key2 key2 src_key2 vbench 0 sg13g2_buf_1
vsrc_key3 src_key3 0 {vdd*key3_0}
xdrv_key3 key3 src_key3 vbench 0 sg13g2_buf_1
vsrc_key4 src_key4 0 {vdd*key4_0}
xdrv_key4 key4 src_key4 vbench 0 sg13g2_buf_1
vsrc_key5 src_key5 0 {vdd*key5_0}
xdrv_key5 key5 src_key5 vbench 0 sg13g2_buf_1
vsrc_key6 src_key6 0 {vdd*key6_0}
xdrv_key6 key6 src_key6 vbench 0 sg13g2_buf_1
vsrc_key7 src_key7 0 {vdd*key7_0}
xdrv_key7 key7 src_key7 vbench 0 sg13g2_buf_1
vsrc_key8 src_key8 0 {vdd*key8_0}
xdrv_key8 key8 src_key8 vbench 0 sg13g2_buf_1
vsrc_key9 src_key9 0 {vdd*key9_0}
xdrv_key9 key9 src_key9 vbench 0 sg13g2_buf_1
vsrc_key10 src_key10 0 {vdd*key10_0}
xdrv_key10 key10 src_key10 vbench 0 sg13g2_buf_1
vsrc_key11 src_key11 0 {vdd*key11_0}
xdrv_key11 key11 src_key11 vbench 0 sg13g2_buf_1
vsrc_key12 src_key12 0 {vdd*key12_0}
xdrv_key12 key12 src_key12 vbench 0 sg13g2_buf_1
vsrc_key13 src_key13 0 {vdd*key13_0}
xdrv_key13 key13 src_key13 vbench 0 sg13g2_buf_1
vsrc_key14 src_key14 0 {vdd*key14_0}
xdrv_key14 key14 src_key14 vbench 0 sg13g2_buf_1
vsrc_key15 src_key15 0 {vdd*key15_0}
xdrv_key15 key15 src_key15 vbench 0 sg13g2_buf_1
xdrv_clk   clk      src_clk   vbench 0 sg13g2_buf_1
xdrv_go    cal_go   src_go    vbench 0 sg13g2_buf_1
xdrv_se    se       src_se    vbench 0 sg13g2_buf_1
xdrv_done  cal_done src_done  vbench 0 sg13g2_buf_1
xdrv_code2 code2    src_code2 vbench 0 sg13g2_buf_1
xdrv_code1 code1    src_code1 vbench 0 sg13g2_buf_1
xdrv_code0 code0    src_code0 vbench 0 sg13g2_buf_1
xdrv_we    we       0         vbench 0 sg13g2_buf_1
xdrv_wa0 wa0 0 vbench 0 sg13g2_buf_1
xdrv_wa1 wa1 0 vbench 0 sg13g2_buf_1
xdrv_wa2 wa2 0 vbench 0 sg13g2_buf_1
xdrv_wa3 wa3 0 vbench 0 sg13g2_buf_1
xdrv_wd0 wd0 0 vbench 0 sg13g2_buf_1
xdrv_wd1 wd1 0 vbench 0 sg13g2_buf_1
xdrv_wd2 wd2 0 vbench 0 sg13g2_buf_1
xdrv_wd3 wd3 0 vbench 0 sg13g2_buf_1
xdrv_wd4 wd4 0 vbench 0 sg13g2_buf_1
xdrv_wd5 wd5 0 vbench 0 sg13g2_buf_1
xdrv_wd6 wd6 0 vbench 0 sg13g2_buf_1
xdrv_wd7 wd7 0 vbench 0 sg13g2_buf_1
xdrv_wd8 wd8 0 vbench 0 sg13g2_buf_1
xdrv_wd9 wd9 0 vbench 0 sg13g2_buf_1
xdrv_wd10 wd10 0 vbench 0 sg13g2_buf_1
xdrv_wd11 wd11 0 vbench 0 sg13g2_buf_1
xdrv_wd12 wd12 0 vbench 0 sg13g2_buf_1
xdrv_wd13 wd13 0 vbench 0 sg13g2_buf_1
xdrv_wd14 wd14 0 vbench 0 sg13g2_buf_1
xdrv_wd15 wd15 0 vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xmacro
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ we se clk cal_go code2 code1 code0 cal_done
+ match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15
+ hit addr0 addr1 addr2 addr3 cal_fired vdd 0 canmatch_analog

cload_match0    match0    0 10f
cload_match1    match1    0 10f
cload_match2    match2    0 10f
cload_match3    match3    0 10f
cload_match4    match4    0 10f
cload_match5    match5    0 10f
cload_match6    match6    0 10f
cload_match7    match7    0 10f
cload_match8    match8    0 10f
cload_match9    match9    0 10f
cload_match10   match10   0 10f
cload_match11   match11   0 10f
cload_match12   match12   0 10f
cload_match13   match13   0 10f
cload_match14   match14   0 10f
cload_match15   match15   0 10f
cload_hit       hit       0 10f
cload_addr0     addr0     0 10f
cload_addr1     addr1     0 10f
cload_addr2     addr2     0 10f
cload_addr3     addr3     0 10f
cload_cal_fired cal_fired 0 10f


* ----------------------------------------------------------------------------
* One copy of each block, idle, on a supply of its own
* ----------------------------------------------------------------------------

* The same idle levels as in the macro. Rows, search-line drivers and
* bit-line drivers are copied once and counted sixteen times.
vl_row   vl_row   0 {vdd}
vl_rep   vl_rep   0 {vdd}
vl_bias  vl_bias  0 {vdd}
vl_ctrl  vl_ctrl  0 {vdd}
vl_laen  vl_laen  0 {vdd}
vl_win   vl_win   0 {vdd}
vl_sl    vl_sl    0 {vdd}
vl_dec   vl_dec   0 {vdd}
vl_bl    vl_bl    0 {vdd}
vl_prio  vl_prio  0 {vdd}
vl_high  l_high   0 {vdd}

xl_bias vl_vb vl_bias 0 ml_bias
.ic v(vl_vb)={vb_start} v(xl_bias.xcd.1)={vb_start}
vhold_vl_vb hold_vl_vb 0 {vb_start}
vhold_on_vl_vb hold_on_vl_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vl_vb vl_vb hold_vl_vb hold_on_vl_vb 0 hold_switch
xl_row 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ l_high l_high l_high l_high l_high l_high l_high l_high
+ l_high l_high l_high l_high l_high l_high l_high l_high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 l_high l_high 0 0 0 0 vl_vb l_fire l_match vl_row 0 cam_row
xl_rep
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 l_high l_high 0 0 0 0 vl_vb l_fire_rep l_match_rep vl_rep 0 replica_row
xl_ctrl 0 0 0 l_high l_se_i l_dsl l_dsl l_en l_en_b l_high l_high l_high
+ l_cb2 l_cb1 l_cb0 vl_ctrl 0 search_ctrl
xl_laen 0 0 l_repf_b l_laen vl_laen 0 laen_buffer
xl_win  0 0 0 l_cal_se l_cal_fired vl_win 0 cal_window
xl_sl   0 0 l_sl l_slb vl_sl 0 sl_driver
xl_dec  0 0 0 0 0 l_wl15 l_wl14 l_wl13 l_wl12 l_wl11 l_wl10 l_wl9 l_wl8
+ l_wl7 l_wl6 l_wl5 l_wl4 l_wl3 l_wl2 l_wl1 l_wl0 vl_dec 0 wl_decoder
xl_bl   0 l_bl l_blb vl_bl 0 bl_driver
xl_prio 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 l_hit l_a3 l_a2 l_a1 l_a0 vl_prio 0 prio_enc

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options klu

* The operating point is not trusted for idle current, so the current is
* averaged over the end of a transient.
.control
save vdd vsup#branch vl_row#branch vl_rep#branch vl_bias#branch vl_ctrl#branch
+ vl_laen#branch vl_win#branch vl_sl#branch vl_dec#branch vl_bl#branch vl_prio#branch
tran 100p 40n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata leakage.dat vdd i(vsup)

* block by block, over the same window as the macro figure
meas tran l_row  avg i(vl_row)  from=30n to=40n
meas tran l_rep  avg i(vl_rep)  from=30n to=40n
meas tran l_bias avg i(vl_bias) from=30n to=40n
meas tran l_ctrl avg i(vl_ctrl) from=30n to=40n
meas tran l_laen avg i(vl_laen) from=30n to=40n
meas tran l_win  avg i(vl_win)  from=30n to=40n
meas tran l_sl   avg i(vl_sl)   from=30n to=40n
meas tran l_dec  avg i(vl_dec)  from=30n to=40n
meas tran l_bl   avg i(vl_bl)   from=30n to=40n
meas tran l_prio avg i(vl_prio) from=30n to=40n
let i_rows_ua = -16 * l_row * 1e6
let i_replica_ua = -l_rep * 1e6
let i_bias_ua = -l_bias * 1e6
let i_search_ctrl_ua = -l_ctrl * 1e6
let i_laen_buffer_ua = -l_laen * 1e6
let i_cal_window_ua = -l_win * 1e6
let i_sl_drivers_ua = -16 * l_sl * 1e6
let i_wl_decoder_ua = -l_dec * 1e6
let i_bl_drivers_ua = -16 * l_bl * 1e6
let i_prio_enc_ua = -l_prio * 1e6
let i_blocks_ua = i_rows_ua + i_replica_ua + i_bias_ua + i_search_ctrl_ua + i_laen_buffer_ua + i_cal_window_ua + i_sl_drivers_ua + i_wl_decoder_ua + i_bl_drivers_ua + i_prio_enc_ua
echo "i_rows_ua = $&i_rows_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_search_ctrl_ua = $&i_search_ctrl_ua"
echo "i_laen_buffer_ua = $&i_laen_buffer_ua"
echo "i_cal_window_ua = $&i_cal_window_ua"
echo "i_sl_drivers_ua = $&i_sl_drivers_ua"
echo "i_wl_decoder_ua = $&i_wl_decoder_ua"
echo "i_bl_drivers_ua = $&i_bl_drivers_ua"
echo "i_prio_enc_ua = $&i_prio_enc_ua"
echo "i_blocks_ua = $&i_blocks_ua"
rusage traniter accept
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
