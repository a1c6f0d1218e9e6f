* margin bench: latch-enable and miss margins of one mismatch sample
* ----------------------------------------------------------------------------
* margin.sp : calibration, two searches and two slow searches at the code
* ----------------------------------------------------------------------------

.include $ROOT/netlist/ml_core.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/replica_row.spice
.include $ROOT/netlist/cal_window.spice
.include $ROOT/netlist/canmatch_analog.spice
.include $ROOT/netlist/cal_logic.spice
.include $ROOT/build/cases/margin_data.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* The supplies are on from the start and the transient starts from uic.
* An operating point with the supply at zero does not converge at -40 C,
* and the stored words come from .ic.
* The drivers have their own supply, so the macro current is read alone.
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* Calibration runs first through the window and the Verilator logic, as
* after reset. The bench clock is gated off once cal_done has risen. The clamp
* bias starts at its level at ss, so the short reset here stands in for the
* 40 ns of start-up that the pattern bench runs from power-up.
.ic v(xmacro.vb)=0.778 v(xmacro.xbias.xcd.1)=0.778
vsrc_clk    src_clk    0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vsrc_clk_en src_clk_en 0 pwl(0 {vdd} 34.4n {vdd} 34.45n 0)
vsrc_rst_n  src_rst_n  0 pwl(0 0 2.0n 0 2.05n {vdd})

* The two searches at the calibrated code take 34 to 42 ns. Each row matches
* in one and misses by one bit in the other. Two slow searches at the same
* code follow, with a bench capacitor switched onto every match line and the
* replica's, so each line rises at least four times slower and each row's
* trip level is read as a line that approached it slowly would meet it.
vsrc_se     src_se     0 pwl(0 0 34n 0 34.05n {vdd} 36.5n {vdd} 36.55n 0
+                            38.5n 0 38.55n {vdd} 41n {vdd} 41.05n 0
+                            42.5n 0 42.55n {vdd} 51n {vdd} 51.05n 0
+                            53.5n 0 53.55n {vdd} 62n {vdd} 62.05n 0)

vsrc_key0 src_key0 0 pwl(0 {vdd*key0_0} 37.5n {vdd*key0_0} 37.55n {vdd*key0_1}
+ 52.5n {vdd*key0_1} 52.55n {vdd*key0_0})
xdrv_key0 key0 src_key0 vbench 0 sg13g2_buf_1
vsrc_key1 src_key1 0 pwl(0 {vdd*key1_0} 37.5n {vdd*key1_0} 37.55n {vdd*key1_1}
+ 52.5n {vdd*key1_1} 52.55n {vdd*key1_0})
xdrv_key1 key1 src_key1 vbench 0 sg13g2_buf_1
vsrc_key2 src_key2 0 pwl(0 {vdd*key2_0} 37.5n {vdd*key2_0} 37.55n {vdd*key2_1}
+ 52.5n {vdd*key2_1} 52.55n {vdd*key2_0})
xdrv_key2 key2 src_key2 vbench 0 sg13g2_buf_1
vsrc_key3 src_key3 0 pwl(0 {vdd*key3_0} 37.5n {vdd*key3_0} 37.55n {vdd*key3_1}
+ 52.5n {vdd*key3_1} 52.55n {vdd*key3_0})
xdrv_key3 key3 src_key3 vbench 0 sg13g2_buf_1
vsrc_key4 src_key4 0 pwl(0 {vdd*key4_0} 37.5n {vdd*key4_0} 37.55n {vdd*key4_1}
+ 52.5n {vdd*key4_1} 52.55n {vdd*key4_0})
xdrv_key4 key4 src_key4 vbench 0 sg13g2_buf_1
vsrc_key5 src_key5 0 pwl(0 {vdd*key5_0} 37.5n {vdd*key5_0} 37.55n {vdd*key5_1}
+ 52.5n {vdd*key5_1} 52.55n {vdd*key5_0})
xdrv_key5 key5 src_key5 vbench 0 sg13g2_buf_1
vsrc_key6 src_key6 0 pwl(0 {vdd*key6_0} 37.5n {vdd*key6_0} 37.55n {vdd*key6_1}
+ 52.5n {vdd*key6_1} 52.55n {vdd*key6_0})
xdrv_key6 key6 src_key6 vbench 0 sg13g2_buf_1
vsrc_key7 src_key7 0 pwl(0 {vdd*key7_0} 37.5n {vdd*key7_0} 37.55n {vdd*key7_1}
+ 52.5n {vdd*key7_1} 52.55n {vdd*key7_0})
xdrv_key7 key7 src_key7 vbench 0 sg13g2_buf_1
vsrc_key8 src_key8 0 pwl(0 {vdd*key8_0} 37.5n {vdd*key8_0} 37.55n {vdd*key8_1}
+ 52.5n {vdd*key8_1} 52.55n {vdd*key8_0})
xdrv_key8 key8 src_key8 vbench 0 sg13g2_buf_1
vsrc_key9 src_key9 0 pwl(0 {vdd*key9_0} 37.5n {vdd*key9_0} 37.55n {vdd*key9_1}
+ 52.5n {vdd*key9_1} 52.55n {vdd*key9_0})
xdrv_key9 key9 src_key9 vbench 0 sg13g2_buf_1
vsrc_key10 src_key10 0 pwl(0 {vdd*key10_0} 37.5n {vdd*key10_0} 37.55n {vdd*key10_1}
+ 52.5n {vdd*key10_1} 52.55n {vdd*key10_0})
xdrv_key10 key10 src_key10 vbench 0 sg13g2_buf_1
vsrc_key11 src_key11 0 pwl(0 {vdd*key11_0} 37.5n {vdd*key11_0} 37.55n {vdd*key11_1}
+ 52.5n {vdd*key11_1} 52.55n {vdd*key11_0})
xdrv_key11 key11 src_key11 vbench 0 sg13g2_buf_1
vsrc_key12 src_key12 0 pwl(0 {vdd*key12_0} 37.5n {vdd*key12_0} 37.55n {vdd*key12_1}
+ 52.5n {vdd*key12_1} 52.55n {vdd*key12_0})
xdrv_key12 key12 src_key12 vbench 0 sg13g2_buf_1
vsrc_key13 src_key13 0 pwl(0 {vdd*key13_0} 37.5n {vdd*key13_0} 37.55n {vdd*key13_1}
+ 52.5n {vdd*key13_1} 52.55n {vdd*key13_0})
xdrv_key13 key13 src_key13 vbench 0 sg13g2_buf_1
vsrc_key14 src_key14 0 pwl(0 {vdd*key14_0} 37.5n {vdd*key14_0} 37.55n {vdd*key14_1}
+ 52.5n {vdd*key14_1} 52.55n {vdd*key14_0})
xdrv_key14 key14 src_key14 vbench 0 sg13g2_buf_1
vsrc_key15 src_key15 0 pwl(0 {vdd*key15_0} 37.5n {vdd*key15_0} 37.55n {vdd*key15_1}
+ 52.5n {vdd*key15_1} 52.55n {vdd*key15_0})
xdrv_key15 key15 src_key15 vbench 0 sg13g2_buf_1
xdrv_clk    clk        src_clk   src_clk_en vbench 0 sg13g2_and2_1
xdrv_rst_n  rst_n      src_rst_n  vbench 0 sg13g2_buf_1
xdrv_se     se         src_se     vbench 0 sg13g2_buf_1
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

xlogic clk rst_n cal_fired cal_go code2 code1 code0 cal_done vdd 0 cal_logic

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
cload_code2     code2     0 10f
cload_code1     code1     0 10f
cload_code0     code0     0 10f
cload_cal_done  cal_done  0 10f

* ----------------------------------------------------------------------------
* Slow-ramp fixture
* ----------------------------------------------------------------------------

* 400 fF on each of the 16 match lines and 800 fF on the replica's, connected
* only for the two slow searches and emptied between them. With the same
* capacitance on its line the replica's extra load shrinks to about 1 %, and
* a slow row can then be cut before it trips; with twice the rows' it does
* not fire before se falls, so no row is cut in the slow searches. Ideal
* switches, so the fixture is no part of the macro: off, each leaves 1 Tohm
* on the line.
.model fixture_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vfix_on  fix_on  0 pwl(0 0 42.2n 0 42.25n {vdd} 51.9n {vdd} 51.95n 0
+                      53.2n 0 53.25n {vdd})
vfix_off fix_off 0 pwl(0 0 52n 0 52.05n {vdd} 53n {vdd} 53.05n 0)
sfix_0 xmacro.xrow0.ml fix_0 fix_on 0 fixture_switch
cfix_0 fix_0 0 400f
sdis_0 fix_0 0 fix_off 0 fixture_switch
sfix_1 xmacro.xrow1.ml fix_1 fix_on 0 fixture_switch
cfix_1 fix_1 0 400f
sdis_1 fix_1 0 fix_off 0 fixture_switch
sfix_2 xmacro.xrow2.ml fix_2 fix_on 0 fixture_switch
cfix_2 fix_2 0 400f
sdis_2 fix_2 0 fix_off 0 fixture_switch
sfix_3 xmacro.xrow3.ml fix_3 fix_on 0 fixture_switch
cfix_3 fix_3 0 400f
sdis_3 fix_3 0 fix_off 0 fixture_switch
sfix_4 xmacro.xrow4.ml fix_4 fix_on 0 fixture_switch
cfix_4 fix_4 0 400f
sdis_4 fix_4 0 fix_off 0 fixture_switch
sfix_5 xmacro.xrow5.ml fix_5 fix_on 0 fixture_switch
cfix_5 fix_5 0 400f
sdis_5 fix_5 0 fix_off 0 fixture_switch
sfix_6 xmacro.xrow6.ml fix_6 fix_on 0 fixture_switch
cfix_6 fix_6 0 400f
sdis_6 fix_6 0 fix_off 0 fixture_switch
sfix_7 xmacro.xrow7.ml fix_7 fix_on 0 fixture_switch
cfix_7 fix_7 0 400f
sdis_7 fix_7 0 fix_off 0 fixture_switch
sfix_8 xmacro.xrow8.ml fix_8 fix_on 0 fixture_switch
cfix_8 fix_8 0 400f
sdis_8 fix_8 0 fix_off 0 fixture_switch
sfix_9 xmacro.xrow9.ml fix_9 fix_on 0 fixture_switch
cfix_9 fix_9 0 400f
sdis_9 fix_9 0 fix_off 0 fixture_switch
sfix_10 xmacro.xrow10.ml fix_10 fix_on 0 fixture_switch
cfix_10 fix_10 0 400f
sdis_10 fix_10 0 fix_off 0 fixture_switch
sfix_11 xmacro.xrow11.ml fix_11 fix_on 0 fixture_switch
cfix_11 fix_11 0 400f
sdis_11 fix_11 0 fix_off 0 fixture_switch
sfix_12 xmacro.xrow12.ml fix_12 fix_on 0 fixture_switch
cfix_12 fix_12 0 400f
sdis_12 fix_12 0 fix_off 0 fixture_switch
sfix_13 xmacro.xrow13.ml fix_13 fix_on 0 fixture_switch
cfix_13 fix_13 0 400f
sdis_13 fix_13 0 fix_off 0 fixture_switch
sfix_14 xmacro.xrow14.ml fix_14 fix_on 0 fixture_switch
cfix_14 fix_14 0 400f
sdis_14 fix_14 0 fix_off 0 fixture_switch
sfix_15 xmacro.xrow15.ml fix_15 fix_on 0 fixture_switch
cfix_15 fix_15 0 400f
sdis_15 fix_15 0 fix_off 0 fixture_switch
sfix_rep xmacro.xrep.ml fix_rep fix_on 0 fixture_switch
cfix_rep fix_rep 0 800f
sdis_rep fix_rep 0 fix_off 0 fixture_switch

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The XSPICE devices would drop trtol to 1 for the whole circuit, and xtrtol
* keeps it at 7.
.options klu xtrtol=7

.control
save vdd cal_go cal_fired cal_done code0 code1 code2 fix_on
+ xmacro.en xmacro.laen xmacro.repf_b
+ xmacro.xrow0.ml xmacro.xrow0.xcore.xsense.c1
+ xmacro.xrow1.ml xmacro.xrow1.xcore.xsense.c1
+ xmacro.xrow2.ml xmacro.xrow2.xcore.xsense.c1
+ xmacro.xrow3.ml xmacro.xrow3.xcore.xsense.c1
+ xmacro.xrow4.ml xmacro.xrow4.xcore.xsense.c1
+ xmacro.xrow5.ml xmacro.xrow5.xcore.xsense.c1
+ xmacro.xrow6.ml xmacro.xrow6.xcore.xsense.c1
+ xmacro.xrow7.ml xmacro.xrow7.xcore.xsense.c1
+ xmacro.xrow8.ml xmacro.xrow8.xcore.xsense.c1
+ xmacro.xrow9.ml xmacro.xrow9.xcore.xsense.c1
+ xmacro.xrow10.ml xmacro.xrow10.xcore.xsense.c1
+ xmacro.xrow11.ml xmacro.xrow11.xcore.xsense.c1
+ xmacro.xrow12.ml xmacro.xrow12.xcore.xsense.c1
+ xmacro.xrow13.ml xmacro.xrow13.xcore.xsense.c1
+ xmacro.xrow14.ml xmacro.xrow14.xcore.xsense.c1
+ xmacro.xrow15.ml xmacro.xrow15.xcore.xsense.c1
tran 20p 62n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata margin.dat vdd cal_go cal_fired cal_done code0 code1 code2 fix_on
+ xmacro.en xmacro.laen xmacro.repf_b
+ xmacro.xrow0.ml xmacro.xrow0.xcore.xsense.c1
+ xmacro.xrow1.ml xmacro.xrow1.xcore.xsense.c1
+ xmacro.xrow2.ml xmacro.xrow2.xcore.xsense.c1
+ xmacro.xrow3.ml xmacro.xrow3.xcore.xsense.c1
+ xmacro.xrow4.ml xmacro.xrow4.xcore.xsense.c1
+ xmacro.xrow5.ml xmacro.xrow5.xcore.xsense.c1
+ xmacro.xrow6.ml xmacro.xrow6.xcore.xsense.c1
+ xmacro.xrow7.ml xmacro.xrow7.xcore.xsense.c1
+ xmacro.xrow8.ml xmacro.xrow8.xcore.xsense.c1
+ xmacro.xrow9.ml xmacro.xrow9.xcore.xsense.c1
+ xmacro.xrow10.ml xmacro.xrow10.xcore.xsense.c1
+ xmacro.xrow11.ml xmacro.xrow11.xcore.xsense.c1
+ xmacro.xrow12.ml xmacro.xrow12.xcore.xsense.c1
+ xmacro.xrow13.ml xmacro.xrow13.xcore.xsense.c1
+ xmacro.xrow14.ml xmacro.xrow14.xcore.xsense.c1
+ xmacro.xrow15.ml xmacro.xrow15.xcore.xsense.c1
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
