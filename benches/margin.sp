* margin bench: latch-enable and miss margins of one mismatch sample
* ----------------------------------------------------------------------------
* margin.sp : calibration, two searches and two slow ramps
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
.ic v(xmacro.vb)=0.71 v(xmacro.xbias.xcd.1)=0.71
vsrc_clk    src_clk    0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vsrc_clk_en src_clk_en 0 pwl(0 {vdd} 40.4n {vdd} 40.45n 0)
vsrc_rst_n  src_rst_n  0 pwl(0 0 2.0n 0 2.05n {vdd})

* The two searches at the calibrated code take 40 to 48 ns. The code pins
* are then switched to code 1 for the same two searches as slow ramps. A
* row trips about 3.8 ns after se rises at code 1 at ss, so each ramp keeps
* se high for 6 ns.
vsrc_se     src_se     0 pwl(0 0 40.0n 0 40.05n {vdd} 42.5n {vdd} 42.55n 0
+                            44.5n 0 44.55n {vdd} 47.0n {vdd} 47.05n 0
+                            49.0n 0 49.05n {vdd} 55.0n {vdd} 55.05n 0
+                            57.0n 0 57.05n {vdd} 63.0n {vdd} 63.05n 0)
vsrc_ramp   src_ramp   0 pwl(0 0 48.0n 0 48.05n {vdd})

vsrc_key0 src_key0 0 pwl(0 {vdd*key0_0} 43.5n {vdd*key0_0} 43.55n {vdd*key0_1}
+ 48.0n {vdd*key0_1} 48.05n {vdd*key0_0} 56.0n {vdd*key0_0} 56.05n {vdd*key0_1})
xdrv_key0 key0 src_key0 vbench 0 sg13g2_buf_1
vsrc_key1 src_key1 0 pwl(0 {vdd*key1_0} 43.5n {vdd*key1_0} 43.55n {vdd*key1_1}
+ 48.0n {vdd*key1_1} 48.05n {vdd*key1_0} 56.0n {vdd*key1_0} 56.05n {vdd*key1_1})
xdrv_key1 key1 src_key1 vbench 0 sg13g2_buf_1
vsrc_key2 src_key2 0 pwl(0 {vdd*key2_0} 43.5n {vdd*key2_0} 43.55n {vdd*key2_1}
+ 48.0n {vdd*key2_1} 48.05n {vdd*key2_0} 56.0n {vdd*key2_0} 56.05n {vdd*key2_1})
xdrv_key2 key2 src_key2 vbench 0 sg13g2_buf_1
vsrc_key3 src_key3 0 pwl(0 {vdd*key3_0} 43.5n {vdd*key3_0} 43.55n {vdd*key3_1}
+ 48.0n {vdd*key3_1} 48.05n {vdd*key3_0} 56.0n {vdd*key3_0} 56.05n {vdd*key3_1})
xdrv_key3 key3 src_key3 vbench 0 sg13g2_buf_1
vsrc_key4 src_key4 0 pwl(0 {vdd*key4_0} 43.5n {vdd*key4_0} 43.55n {vdd*key4_1}
+ 48.0n {vdd*key4_1} 48.05n {vdd*key4_0} 56.0n {vdd*key4_0} 56.05n {vdd*key4_1})
xdrv_key4 key4 src_key4 vbench 0 sg13g2_buf_1
vsrc_key5 src_key5 0 pwl(0 {vdd*key5_0} 43.5n {vdd*key5_0} 43.55n {vdd*key5_1}
+ 48.0n {vdd*key5_1} 48.05n {vdd*key5_0} 56.0n {vdd*key5_0} 56.05n {vdd*key5_1})
xdrv_key5 key5 src_key5 vbench 0 sg13g2_buf_1
vsrc_key6 src_key6 0 pwl(0 {vdd*key6_0} 43.5n {vdd*key6_0} 43.55n {vdd*key6_1}
+ 48.0n {vdd*key6_1} 48.05n {vdd*key6_0} 56.0n {vdd*key6_0} 56.05n {vdd*key6_1})
xdrv_key6 key6 src_key6 vbench 0 sg13g2_buf_1
vsrc_key7 src_key7 0 pwl(0 {vdd*key7_0} 43.5n {vdd*key7_0} 43.55n {vdd*key7_1}
+ 48.0n {vdd*key7_1} 48.05n {vdd*key7_0} 56.0n {vdd*key7_0} 56.05n {vdd*key7_1})
xdrv_key7 key7 src_key7 vbench 0 sg13g2_buf_1
vsrc_key8 src_key8 0 pwl(0 {vdd*key8_0} 43.5n {vdd*key8_0} 43.55n {vdd*key8_1}
+ 48.0n {vdd*key8_1} 48.05n {vdd*key8_0} 56.0n {vdd*key8_0} 56.05n {vdd*key8_1})
xdrv_key8 key8 src_key8 vbench 0 sg13g2_buf_1
vsrc_key9 src_key9 0 pwl(0 {vdd*key9_0} 43.5n {vdd*key9_0} 43.55n {vdd*key9_1}
+ 48.0n {vdd*key9_1} 48.05n {vdd*key9_0} 56.0n {vdd*key9_0} 56.05n {vdd*key9_1})
xdrv_key9 key9 src_key9 vbench 0 sg13g2_buf_1
vsrc_key10 src_key10 0 pwl(0 {vdd*key10_0} 43.5n {vdd*key10_0} 43.55n {vdd*key10_1}
+ 48.0n {vdd*key10_1} 48.05n {vdd*key10_0} 56.0n {vdd*key10_0} 56.05n {vdd*key10_1})
xdrv_key10 key10 src_key10 vbench 0 sg13g2_buf_1
vsrc_key11 src_key11 0 pwl(0 {vdd*key11_0} 43.5n {vdd*key11_0} 43.55n {vdd*key11_1}
+ 48.0n {vdd*key11_1} 48.05n {vdd*key11_0} 56.0n {vdd*key11_0} 56.05n {vdd*key11_1})
xdrv_key11 key11 src_key11 vbench 0 sg13g2_buf_1
vsrc_key12 src_key12 0 pwl(0 {vdd*key12_0} 43.5n {vdd*key12_0} 43.55n {vdd*key12_1}
+ 48.0n {vdd*key12_1} 48.05n {vdd*key12_0} 56.0n {vdd*key12_0} 56.05n {vdd*key12_1})
xdrv_key12 key12 src_key12 vbench 0 sg13g2_buf_1
vsrc_key13 src_key13 0 pwl(0 {vdd*key13_0} 43.5n {vdd*key13_0} 43.55n {vdd*key13_1}
+ 48.0n {vdd*key13_1} 48.05n {vdd*key13_0} 56.0n {vdd*key13_0} 56.05n {vdd*key13_1})
xdrv_key13 key13 src_key13 vbench 0 sg13g2_buf_1
vsrc_key14 src_key14 0 pwl(0 {vdd*key14_0} 43.5n {vdd*key14_0} 43.55n {vdd*key14_1}
+ 48.0n {vdd*key14_1} 48.05n {vdd*key14_0} 56.0n {vdd*key14_0} 56.05n {vdd*key14_1})
xdrv_key14 key14 src_key14 vbench 0 sg13g2_buf_1
vsrc_key15 src_key15 0 pwl(0 {vdd*key15_0} 43.5n {vdd*key15_0} 43.55n {vdd*key15_1}
+ 48.0n {vdd*key15_1} 48.05n {vdd*key15_0} 56.0n {vdd*key15_0} 56.05n {vdd*key15_1})
xdrv_key15 key15 src_key15 vbench 0 sg13g2_buf_1
xdrv_clk    clk        src_clk   src_clk_en vbench 0 sg13g2_and2_1
xdrv_rst_n  rst_n      src_rst_n  vbench 0 sg13g2_buf_1
xdrv_se     se         src_se     vbench 0 sg13g2_buf_1
xdrv_ramp   ramp       src_ramp   vbench 0 sg13g2_buf_1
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

* The code pins follow the logic, or code 1 while ramp is high.
xlogic clk rst_n cal_fired cal_go code2 code1 code0 cal_done vdd 0 cal_logic
xcode2 macro_code2 code2 0   ramp vdd 0 sg13g2_mux2_1
xcode1 macro_code1 code1 0   ramp vdd 0 sg13g2_mux2_1
xcode0 macro_code0 code0 vdd ramp vdd 0 sg13g2_mux2_1

xmacro
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ we se clk cal_go macro_code2 macro_code1 macro_code0 cal_done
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
* Run
* ----------------------------------------------------------------------------

* The XSPICE devices would drop trtol to 1 for the whole circuit, and xtrtol
* keeps it at 7.
.options klu xtrtol=7

.control
save vdd cal_go cal_fired cal_done code0 code1 code2 ramp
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
tran 20p 64n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata margin.dat vdd cal_go cal_fired cal_done code0 code1 code2 ramp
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
