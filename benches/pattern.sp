* pattern bench: power-up, reset, calibration during 16 writes, 8 searches
* ----------------------------------------------------------------------------
* pattern.sp : whole macro writing and searching the case file
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/ml_core.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/replica_row.spice
.include $ROOT/netlist/cal_window.spice
.include $ROOT/netlist/canmatch_analog.spice
.include $ROOT/netlist/cal_logic.spice
.include $ROOT/build/cases/pattern_sources.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The macro supply is fed through 0.2 ohm, and the bench drivers have their
* own supply so that the macro power is read alone. The run is made in two
* stretches. The first powers the macro up from every node at 0 V, the
* supplies on from the start, and holds reset while the clamp bias starts,
* with every input still until t_live, past its end. A 2 ns supply ramp
* stopped that stretch with "timestep too small" at ss and fs once the steps
* were allowed to grow past 100 ps. The second starts with vb at the level
* that the first reached and t_live at zero.
.param t_live=10u first=1 vb_start=0
.ic v(xmacro.vb)={vb_start} v(xmacro.xbias.xcd.1)={vb_start}
.param t_hold=5n
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold in the second
* stretch, before reset is released, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd*(1-first)} {t_hold} {vdd*(1-first)} {t_hold+50p} 0)
shold_vb xmacro.vb hold_vb hold_on_vb 0 hold_switch
vsup    vsup_src   0 {vdd}
rsup    vsup_src   vdd 0.2
vbench  vbench_src 0 {vdd}
rbench  vbench_src vbench 0.2

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------

xdrv_rst_n  rst_n  src_rst_n  vbench 0 sg13g2_buf_1
xdrv_clk    clk    src_clk    vbench 0 sg13g2_buf_1
xdrv_we     we     src_we     vbench 0 sg13g2_buf_1
xdrv_se     se     src_se     vbench 0 sg13g2_buf_1
xdrv_wa0    wa0    src_wa0    vbench 0 sg13g2_buf_1
xdrv_wa1    wa1    src_wa1    vbench 0 sg13g2_buf_1
xdrv_wa2    wa2    src_wa2    vbench 0 sg13g2_buf_1
xdrv_wa3    wa3    src_wa3    vbench 0 sg13g2_buf_1
xdrv_wd0    wd0    src_wd0    vbench 0 sg13g2_buf_1
xdrv_wd1    wd1    src_wd1    vbench 0 sg13g2_buf_1
xdrv_wd2    wd2    src_wd2    vbench 0 sg13g2_buf_1
xdrv_wd3    wd3    src_wd3    vbench 0 sg13g2_buf_1
xdrv_wd4    wd4    src_wd4    vbench 0 sg13g2_buf_1
xdrv_wd5    wd5    src_wd5    vbench 0 sg13g2_buf_1
xdrv_wd6    wd6    src_wd6    vbench 0 sg13g2_buf_1
xdrv_wd7    wd7    src_wd7    vbench 0 sg13g2_buf_1
xdrv_wd8    wd8    src_wd8    vbench 0 sg13g2_buf_1
xdrv_wd9    wd9    src_wd9    vbench 0 sg13g2_buf_1
xdrv_wd10   wd10   src_wd10   vbench 0 sg13g2_buf_1
xdrv_wd11   wd11   src_wd11   vbench 0 sg13g2_buf_1
xdrv_wd12   wd12   src_wd12   vbench 0 sg13g2_buf_1
xdrv_wd13   wd13   src_wd13   vbench 0 sg13g2_buf_1
xdrv_wd14   wd14   src_wd14   vbench 0 sg13g2_buf_1
xdrv_wd15   wd15   src_wd15   vbench 0 sg13g2_buf_1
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

xlogic clk rst_n cal_fired cal_go code2 code1 code0 cal_done vdd 0 cal_logic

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
cload_code0    code0    0 10f
cload_code1    code1    0 10f
cload_code2    code2    0 10f
cload_cal_done cal_done 0 10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The XSPICE devices would drop trtol to 1 for the whole circuit, and xtrtol
* keeps it at 7. The clock edges then move by a few picoseconds. reltol is
* loosened from the sign-off setting to halve the time points.
.options klu xtrtol=7 reltol=1e-3

.control
set stop_time = $&t_stop
set settle_time = $&t_settle
let held_at = t_settle - 1e-9

* power-up and the first stretch of the reset hold
tran 2n $settle_time 0 10n uic
meas tran vb_held find v(xmacro.vb) at=$&held_at
echo "vb_held_v = $&vb_held"
rusage traniter accept
alterparam vb_start = $&vb_held
alterparam t_live = 0
alterparam first = 0
reset

* rest of the hold, calibration, writes and searches
tran 50p $stop_time 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata pattern.dat vdd i(vsup) se we cal_go cal_done cal_fired hit addr0 addr1 addr2 addr3 xmacro.en xmacro.fire_rep xmacro.laen
+ match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15 code0 code1 code2
rusage traniter accept
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
