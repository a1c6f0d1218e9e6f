* ----------------------------------------------------------------------------
* macro_harness.spice : input drivers, macro and output loads
* ----------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ml_core.spice
.include cam_row.spice
.include replica_row.spice
.include cal_window.spice
.include canmatch_analog.spice
.include cells.spice

* The macro and the bench drivers have supplies of their own, so the
* macro current is read alone. Both are on from the start.

* The clamp bias starts at its settled level at the corner, and the rest of
* the macro settles for t_bias before a trial or a search.
.include bias_level.spice
.param t_bias=12n
.ic v(xmacro.vb)={vb_start} v(xmacro.xbias.xcd.1)={vb_start}
.param t_hold=2n
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold, before any
* trial or search, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vb xmacro.vb hold_vb hold_on_vb 0 hold_switch
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------

xdrv_se  se  src_se  vbench 0 sg13g2_buf_1
xdrv_we  we  src_we  vbench 0 sg13g2_buf_1
xdrv_wa0   wa0   src_wa0   vbench 0 sg13g2_buf_1
xdrv_wa1   wa1   src_wa1   vbench 0 sg13g2_buf_1
xdrv_wa2   wa2   src_wa2   vbench 0 sg13g2_buf_1
xdrv_wa3   wa3   src_wa3   vbench 0 sg13g2_buf_1
xdrv_wd0   wd0   src_wd0   vbench 0 sg13g2_buf_1
xdrv_wd1   wd1   src_wd1   vbench 0 sg13g2_buf_1
xdrv_wd2   wd2   src_wd2   vbench 0 sg13g2_buf_1
xdrv_wd3   wd3   src_wd3   vbench 0 sg13g2_buf_1
xdrv_wd4   wd4   src_wd4   vbench 0 sg13g2_buf_1
xdrv_wd5   wd5   src_wd5   vbench 0 sg13g2_buf_1
xdrv_wd6   wd6   src_wd6   vbench 0 sg13g2_buf_1
xdrv_wd7   wd7   src_wd7   vbench 0 sg13g2_buf_1
xdrv_wd8   wd8   src_wd8   vbench 0 sg13g2_buf_1
xdrv_wd9   wd9   src_wd9   vbench 0 sg13g2_buf_1
xdrv_wd10  wd10  src_wd10  vbench 0 sg13g2_buf_1
xdrv_wd11  wd11  src_wd11  vbench 0 sg13g2_buf_1
xdrv_wd12  wd12  src_wd12  vbench 0 sg13g2_buf_1
xdrv_wd13  wd13  src_wd13  vbench 0 sg13g2_buf_1
xdrv_wd14  wd14  src_wd14  vbench 0 sg13g2_buf_1
xdrv_wd15  wd15  src_wd15  vbench 0 sg13g2_buf_1
xdrv_key0   key0   src_key0   vbench 0 sg13g2_buf_1
xdrv_key1   key1   src_key1   vbench 0 sg13g2_buf_1
xdrv_key2   key2   src_key2   vbench 0 sg13g2_buf_1
xdrv_key3   key3   src_key3   vbench 0 sg13g2_buf_1
xdrv_key4   key4   src_key4   vbench 0 sg13g2_buf_1
xdrv_key5   key5   src_key5   vbench 0 sg13g2_buf_1
xdrv_key6   key6   src_key6   vbench 0 sg13g2_buf_1
xdrv_key7   key7   src_key7   vbench 0 sg13g2_buf_1
xdrv_key8   key8   src_key8   vbench 0 sg13g2_buf_1
xdrv_key9   key9   src_key9   vbench 0 sg13g2_buf_1
xdrv_key10  key10  src_key10  vbench 0 sg13g2_buf_1
xdrv_key11  key11  src_key11  vbench 0 sg13g2_buf_1
xdrv_key12  key12  src_key12  vbench 0 sg13g2_buf_1
xdrv_key13  key13  src_key13  vbench 0 sg13g2_buf_1
xdrv_key14  key14  src_key14  vbench 0 sg13g2_buf_1
xdrv_key15  key15  src_key15  vbench 0 sg13g2_buf_1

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

* output loads
cload_match0   match0   0 10f
cload_match1   match1   0 10f
cload_match2   match2   0 10f
cload_match3   match3   0 10f
cload_match4   match4   0 10f
cload_match5   match5   0 10f
cload_match6   match6   0 10f
cload_match7   match7   0 10f
cload_match8   match8   0 10f
cload_match9   match9   0 10f
cload_match10  match10  0 10f
cload_match11  match11  0 10f
cload_match12  match12  0 10f
cload_match13  match13  0 10f
cload_match14  match14  0 10f
cload_match15  match15  0 10f
cload_hit      hit      0 10f
cload_addr0    addr0    0 10f
cload_addr1    addr1    0 10f
cload_addr2    addr2    0 10f
cload_addr3    addr3    0 10f
cload_cal_fired cal_fired 0 10f
