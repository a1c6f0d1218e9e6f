* margin bench: latch-enable and miss margins of one mismatch sample
* ----------------------------------------------------------------------------
* margin.sp : calibration, two searches and a slow search a word
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/ml_core.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/replica_row.spice
.include $ROOT/netlist/cal_window.spice
.include $ROOT/netlist/canmatch_analog.spice
.include $ROOT/netlist/cal_logic.spice
.include $ROOT/build/cases/margin_data.spice
.include $ROOT/build/cases/margin_sources.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* The supplies are on from the start and the transient starts from uic.
* An operating point with the supply at zero does not converge at -40 C,
* and the stored words come from .ic.
* The drivers have their own supply, so the macro current is read alone.
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* The run is made twice. In the first every input waits until t_live, past
* its end, while the clamp bias settles from its nominal level to the level
* of this sample's devices; no source has a corner there, so the steps are
* long. The run itself then starts from that level with t_live at zero.
* Calibration runs first through the window and the Verilator logic, as
* after reset, and the bench clock is gated off once cal_done has risen.
.param t_live=2u vb_start=0.777
.ic v(xmacro.vb)={vb_start} v(xmacro.xbias.xcd.1)={vb_start}
.param t_hold=1.5n
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold, before any
* trial or search, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vb xmacro.vb hold_vb hold_on_vb 0 hold_switch
vsrc_clk    src_clk    0 pulse(0 {vdd} {t_live+0.975n} 50p 50p 0.95n 2n)
vsrc_clk_en src_clk_en 0 pwl(0 {vdd} {t_live+34.4n} {vdd} {t_live+34.45n} 0)
vsrc_rst_n  src_rst_n  0 pwl(0 0 {t_live+2.0n} 0 {t_live+2.05n} {vdd})

* The two searches at the calibrated code take 34 to 42 ns, and each row
* matches in one and misses by one bit in the other. Two slow searches
* follow, one for each word, with a bench capacitor switched onto every
* matching line and twice as much onto the replica's, so each line rises at
* least four times slower and its trip level is read as a line that
* approached it slowly would meet it. se, the keys and that fixture are
* generated from the case, and the fixture is no part of the macro.

xdrv_key0 key0 src_key0 vbench 0 sg13g2_buf_1
xdrv_key1 key1 src_key1 vbench 0 sg13g2_buf_1
xdrv_key2 key2 src_key2 vbench 0 sg13g2_buf_1
xdrv_key3 key3 src_key3 vbench 0 sg13g2_buf_1
xdrv_key4 key4 src_key4 vbench 0 sg13g2_buf_1
xdrv_key5 key5 src_key5 vbench 0 sg13g2_buf_1
xdrv_key6 key6 src_key6 vbench 0 sg13g2_buf_1
xdrv_key7 key7 src_key7 vbench 0 sg13g2_buf_1
xdrv_key8 key8 src_key8 vbench 0 sg13g2_buf_1
xdrv_key9 key9 src_key9 vbench 0 sg13g2_buf_1
xdrv_key10 key10 src_key10 vbench 0 sg13g2_buf_1
xdrv_key11 key11 src_key11 vbench 0 sg13g2_buf_1
xdrv_key12 key12 src_key12 vbench 0 sg13g2_buf_1
xdrv_key13 key13 src_key13 vbench 0 sg13g2_buf_1
xdrv_key14 key14 src_key14 vbench 0 sg13g2_buf_1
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
* Run
* ----------------------------------------------------------------------------

* The XSPICE devices would drop trtol to 1 for the whole circuit, and xtrtol
* keeps it at 7. Sample 16 stopped with "timestep too small" at row 0's line
* in the first search until every node got 1 Tohm to ground (rshunt), which
* is 0.3 pA at the line's peak.
.options klu xtrtol=7 rshunt=1e12

.control
save vdd cal_go cal_fired cal_done code0 code1 code2 fix_on_rep
+ xmacro.en xmacro.laen xmacro.repf_b xmacro.vb
+ xmacro.xrow0.ml xmacro.xrow0.xcore.xsense_c1
+ xmacro.xrow1.ml xmacro.xrow1.xcore.xsense_c1
+ xmacro.xrow2.ml xmacro.xrow2.xcore.xsense_c1
+ xmacro.xrow3.ml xmacro.xrow3.xcore.xsense_c1
+ xmacro.xrow4.ml xmacro.xrow4.xcore.xsense_c1
+ xmacro.xrow5.ml xmacro.xrow5.xcore.xsense_c1
+ xmacro.xrow6.ml xmacro.xrow6.xcore.xsense_c1
+ xmacro.xrow7.ml xmacro.xrow7.xcore.xsense_c1
+ xmacro.xrow8.ml xmacro.xrow8.xcore.xsense_c1
+ xmacro.xrow9.ml xmacro.xrow9.xcore.xsense_c1
+ xmacro.xrow10.ml xmacro.xrow10.xcore.xsense_c1
+ xmacro.xrow11.ml xmacro.xrow11.xcore.xsense_c1
+ xmacro.xrow12.ml xmacro.xrow12.xcore.xsense_c1
+ xmacro.xrow13.ml xmacro.xrow13.xcore.xsense_c1
+ xmacro.xrow14.ml xmacro.xrow14.xcore.xsense_c1
+ xmacro.xrow15.ml xmacro.xrow15.xcore.xsense_c1

* bias of this sample, settled with the inputs held
set stop_time = $&t_stop
tran 2n 1500n 0 10n uic
meas tran vb_settled find v(xmacro.vb) at=1499n
meas tran vb_early find v(xmacro.vb) at=1200n
let bias_creep_uv = (vb_settled - vb_early) * 1e6
echo "bias_settled_v = $&vb_settled"
echo "bias_creep_uv = $&bias_creep_uv"
rusage traniter accept
alterparam vb_start = $&vb_settled
alterparam t_live = 0
reset

tran 20p $stop_time 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata margin.dat vdd cal_go cal_fired cal_done code0 code1 code2 fix_on_rep
+ xmacro.en xmacro.laen xmacro.repf_b xmacro.vb
+ xmacro.xrow0.ml xmacro.xrow0.xcore.xsense_c1
+ xmacro.xrow1.ml xmacro.xrow1.xcore.xsense_c1
+ xmacro.xrow2.ml xmacro.xrow2.xcore.xsense_c1
+ xmacro.xrow3.ml xmacro.xrow3.xcore.xsense_c1
+ xmacro.xrow4.ml xmacro.xrow4.xcore.xsense_c1
+ xmacro.xrow5.ml xmacro.xrow5.xcore.xsense_c1
+ xmacro.xrow6.ml xmacro.xrow6.xcore.xsense_c1
+ xmacro.xrow7.ml xmacro.xrow7.xcore.xsense_c1
+ xmacro.xrow8.ml xmacro.xrow8.xcore.xsense_c1
+ xmacro.xrow9.ml xmacro.xrow9.xcore.xsense_c1
+ xmacro.xrow10.ml xmacro.xrow10.xcore.xsense_c1
+ xmacro.xrow11.ml xmacro.xrow11.xcore.xsense_c1
+ xmacro.xrow12.ml xmacro.xrow12.xcore.xsense_c1
+ xmacro.xrow13.ml xmacro.xrow13.xcore.xsense_c1
+ xmacro.xrow14.ml xmacro.xrow14.xcore.xsense_c1
+ xmacro.xrow15.ml xmacro.xrow15.xcore.xsense_c1
rusage traniter accept
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
