* array bench: peak match-line voltage after calibration
* ----------------------------------------------------------------------------
* array.sp : whole array, even words matching the key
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
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* phase 0 is a calibration trial at code, phase 1 the measured search
.param code=4 phase=0

* The clamp bias starts at its settled level at ff, because its start-up
* takes about 0.4 us there.
.param t0=10n
.ic v(xmacro.vb)={vb_start} v(xmacro.xbias.xcd.1)={vb_start}
.param vb_start=0.806 t_hold=2n
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold, before any
* trial or search, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vb xmacro.vb hold_vb hold_on_vb 0 hold_switch

vsrc_clk   src_clk   0 pulse(0 {vdd} {t0+0.975n} 50p 50p 0.95n 2n)
vsrc_go    src_go    0 pwl(0 0 {t0+2.3n} 0 {t0+2.35n} {vdd*(1-phase)})
vsrc_se    src_se    0 pwl(0 0 {t0+3.0n} 0 {t0+3.05n} {vdd*phase} {t0+5.5n} {vdd*phase} {t0+5.55n} 0)
vsrc_done  src_done  0 pwl(0 0 {t0} 0 {t0+0.05n} {vdd*phase})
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
* Run
* ----------------------------------------------------------------------------

.options klu

.control
* The smallest code whose replica fires in the window is found by bisection,
* which gives the same code as trying 1 to 7 in turn because a stronger code
* never fires later. The code kept is one step above it, as in calibration.
* The deck starts at code 4, the first trial, and the later trials set the
* code sources with alter, because a reset would load the circuit again.
save vdd cal_fired xmacro.en
+ xmacro.xrow0.ml xmacro.xrow0.xcore.xsense_c1 xmacro.xrow1.ml xmacro.xrow1.xcore.xsense_c1 xmacro.xrow2.ml xmacro.xrow2.xcore.xsense_c1 xmacro.xrow3.ml xmacro.xrow3.xcore.xsense_c1
+ xmacro.xrow4.ml xmacro.xrow4.xcore.xsense_c1 xmacro.xrow5.ml xmacro.xrow5.xcore.xsense_c1 xmacro.xrow6.ml xmacro.xrow6.xcore.xsense_c1 xmacro.xrow7.ml xmacro.xrow7.xcore.xsense_c1
+ xmacro.xrow8.ml xmacro.xrow8.xcore.xsense_c1 xmacro.xrow9.ml xmacro.xrow9.xcore.xsense_c1 xmacro.xrow10.ml xmacro.xrow10.xcore.xsense_c1 xmacro.xrow11.ml xmacro.xrow11.xcore.xsense_c1
+ xmacro.xrow12.ml xmacro.xrow12.xcore.xsense_c1 xmacro.xrow13.ml xmacro.xrow13.xcore.xsense_c1 xmacro.xrow14.ml xmacro.xrow14.xcore.xsense_c1 xmacro.xrow15.ml xmacro.xrow15.xcore.xsense_c1
let lo = 1
let hi = 7
let fired = 0
let supply = 0
while lo lt hi
  let mid = floor((lo + hi) / 2)
  if supply gt 0
    let bit2 = supply * floor(mid / 4)
    let bit1 = supply * (floor(mid / 2) - 2 * floor(mid / 4))
    let bit0 = supply * (mid - 2 * floor(mid / 2))
    alter vsrc_code2 dc = $&bit2
    alter vsrc_code1 dc = $&bit1
    alter vsrc_code0 dc = $&bit0
  end
  tran 20p 16.6n 0 100p uic
  let supply = v(vdd)[length(v(vdd)) - 1]
  meas tran trial_fired find v(cal_fired) at=16.5n
  if trial_fired gt 0.5 * supply
    let hi = mid
    let fired = 1
  else
    let lo = mid + 1
  end
end
if fired eq 0
  let mid = 7
  if supply gt 0
    let bit2 = supply * floor(mid / 4)
    let bit1 = supply * (floor(mid / 2) - 2 * floor(mid / 4))
    let bit0 = supply * (mid - 2 * floor(mid / 2))
    alter vsrc_code2 dc = $&bit2
    alter vsrc_code1 dc = $&bit1
    alter vsrc_code0 dc = $&bit0
  end
  tran 20p 16.6n 0 100p uic
  meas tran trial_fired find v(cal_fired) at=16.5n
  if trial_fired gt 0.5 * supply
    let fired = 1
  end
end
let code = lo + 1
if code gt 7
  let code = 7
end
echo "code = $&code"
echo "trim_fired = $&fired"

alterparam code = $&code
alterparam phase = 1
rusage traniter accept
reset
tran 20p 17n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata array.dat vdd xmacro.en xmacro.xrow0.ml xmacro.xrow0.xcore.xsense_c1 xmacro.xrow1.ml xmacro.xrow1.xcore.xsense_c1 xmacro.xrow2.ml xmacro.xrow2.xcore.xsense_c1 xmacro.xrow3.ml xmacro.xrow3.xcore.xsense_c1 xmacro.xrow4.ml xmacro.xrow4.xcore.xsense_c1 xmacro.xrow5.ml xmacro.xrow5.xcore.xsense_c1 xmacro.xrow6.ml xmacro.xrow6.xcore.xsense_c1 xmacro.xrow7.ml xmacro.xrow7.xcore.xsense_c1 xmacro.xrow8.ml xmacro.xrow8.xcore.xsense_c1 xmacro.xrow9.ml xmacro.xrow9.xcore.xsense_c1 xmacro.xrow10.ml xmacro.xrow10.xcore.xsense_c1 xmacro.xrow11.ml xmacro.xrow11.xcore.xsense_c1 xmacro.xrow12.ml xmacro.xrow12.xcore.xsense_c1 xmacro.xrow13.ml xmacro.xrow13.xcore.xsense_c1 xmacro.xrow14.ml xmacro.xrow14.xcore.xsense_c1 xmacro.xrow15.ml xmacro.xrow15.xcore.xsense_c1
rusage traniter accept
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
