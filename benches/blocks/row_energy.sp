* row energy bench: one canmatch row against one precharge-high row
* ----------------------------------------------------------------------------
* row_energy.sp : match-line charge of a missing row, phase by phase
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include cam_cell.spice
.include replica_cell.spice
.include ml_sense.spice
.include ml_bias.spice
.include bias_level.spice
.include baseline_sense.spice
.include laen_buffer.spice
.include ml_core.spice
.include cam_row.spice
.include replica_row.spice
.include baseline_row.spice

.param code=4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The missing row, the replica, the clamp bias, the baseline row and the
* fourteen load rows each have a supply of their own.
vdd   vdd   0 {vdd}
vmiss vmiss 0 {vdd}
vrep  vrep  0 {vdd}
vbias vbias 0 {vdd}
vbase vbase 0 {vdd}
vload vload 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

* The clamp bias starts at its settled level at the corner, and the search
* begins once the rest of the circuit has settled. All words hold ones
* except bit 0 of the missing rows, written at the start. The key is all
* ones, so sl is the search enable and slb stays low.
.param t0=42n
vsrc_wl   src_wl   0 pwl(0 0 0.1n 0 0.15n {vdd} 0.5n {vdd} 0.55n 0)
vsrc_sl   src_sl   0 pwl(0 0 {t0+1.0n} 0 {t0+1.05n} {vdd} {t0+5.6n} {vdd} {t0+5.65n} 0)
vsrc_en   src_en   0 pwl(0 0 {t0+1.4n} 0 {t0+1.45n} {vdd} {t0+5.4n} {vdd} {t0+5.45n} 0)
vsrc_se   src_se   0 pwl(0 0 {t0+1.0n} 0 {t0+1.05n} {vdd} {t0+5.2n} {vdd} {t0+5.25n} 0)
vsrc_cb2  src_cb2  0 {vdd*(1-floor(code/4)%2)}
vsrc_cb1  src_cb1  0 {vdd*(1-floor(code/2)%2)}
vsrc_cb0  src_cb0  0 {vdd*(1-code%2)}
xdrv_wl   wl       src_wl   vdd 0 sg13g2_buf_4
xdrv_sl   sl       src_sl   vdd 0 sg13g2_buf_4
xdrv_en   en       src_en   vdd 0 sg13g2_buf_4
xdrv_enb  en_b     src_en   vdd 0 sg13g2_inv_4
xdrv_se   se_i     src_se   vdd 0 sg13g2_buf_1
xdrv_cb2  cb2      src_cb2  vdd 0 sg13g2_buf_1
xdrv_cb1  cb1      src_cb1  vdd 0 sg13g2_buf_1
xdrv_cb0  cb0      src_cb0  vdd 0 sg13g2_buf_1
vbl1  bl1 0 {vdd}
vbl0  bl0 0 0
cwire_sl sl 0 8f

* ----------------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------------

* matching row
xmatch wl bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en en_b repf_b laen cb2 cb1 cb0 vb fire_match match_match vdd 0 cam_row

* row missing in column 0
xmiss wl bl0 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ bl1 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en en_b repf_b laen cb2 cb1 cb0 vb fire_miss match_miss vmiss 0 cam_row

* replica and its cut
xrep sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en en_b repf_b laen cb2 cb1 cb0 vb fire_rep match_rep vrep 0 replica_row
xlaen fire_rep se_i repf_b laen vdd 0 laen_buffer
xbias vb vbias 0 ml_bias
.ic v(vb)={vb_start} v(xbias.xcd.1)={vb_start}
.param t_hold=2n
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold, before any
* trial or search, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vb vb hold_vb hold_on_vb 0 hold_switch
cwire_repf_b repf_b 0 8f
cwire_laen   laen   0 8f
cwire_vb     vb     0 8f

* A second matching row reads the trip level on a slow ramp at the same code.
* It is never cut (repf_b at vdd), has an enable and a search line of its own
* that stay high for 11 ns, and carries a bench capacitor on its line so that
* its line rises at least four times slower than the matching row's at the
* trip. Its c1 at 90% of vdd gives the trip level that a missing row
* approaching it slowly would see. It is an 18th clamp on vb.
* Its search starts at t0+8n, after the main search has closed. Run with the
* main search, the slow row tripped on its close: the fall of sl pulled its
* line through the compare devices, and the rise of en_b moved vb.
.param cslow=400f
vsrc_ens  src_ens  0 pwl(0 0 {t0+8.4n} 0 {t0+8.45n} {vdd} {t0+19.4n} {vdd} {t0+19.45n} 0)
vsrc_sls  src_sls  0 pwl(0 0 {t0+8.0n} 0 {t0+8.05n} {vdd} {t0+19.6n} {vdd} {t0+19.65n} 0)
xdrv_ens  en_s     src_ens  vdd 0 sg13g2_buf_4
xdrv_enbs en_bs    src_ens  vdd 0 sg13g2_inv_4
xdrv_sls  sl_s     src_sls  vdd 0 sg13g2_buf_4
cwire_sl_s sl_s 0 8f
xslow wl bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s sl_s
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en_s en_bs vdd laen cb2 cb1 cb0 vb fire_slow match_slow vdd 0 cam_row
cslow_ml xslow.ml 0 {cslow}

* The other fourteen rows of the array load repf_b, laen, en, en_b, vb and
* the code lines through their own sense amplifiers. Their lines are tied to
* ground, so they behave as missing rows on a supply of their own.
xload0  0 en en_b repf_b laen cb2 cb1 cb0 vb lf0  lm0  vload 0 ml_sense
xload1  0 en en_b repf_b laen cb2 cb1 cb0 vb lf1  lm1  vload 0 ml_sense
xload2  0 en en_b repf_b laen cb2 cb1 cb0 vb lf2  lm2  vload 0 ml_sense
xload3  0 en en_b repf_b laen cb2 cb1 cb0 vb lf3  lm3  vload 0 ml_sense
xload4  0 en en_b repf_b laen cb2 cb1 cb0 vb lf4  lm4  vload 0 ml_sense
xload5  0 en en_b repf_b laen cb2 cb1 cb0 vb lf5  lm5  vload 0 ml_sense
xload6  0 en en_b repf_b laen cb2 cb1 cb0 vb lf6  lm6  vload 0 ml_sense
xload7  0 en en_b repf_b laen cb2 cb1 cb0 vb lf7  lm7  vload 0 ml_sense
xload8  0 en en_b repf_b laen cb2 cb1 cb0 vb lf8  lm8  vload 0 ml_sense
xload9  0 en en_b repf_b laen cb2 cb1 cb0 vb lf9  lm9  vload 0 ml_sense
xload10 0 en en_b repf_b laen cb2 cb1 cb0 vb lf10 lm10 vload 0 ml_sense
xload11 0 en en_b repf_b laen cb2 cb1 cb0 vb lf11 lm11 vload 0 ml_sense
xload12 0 en en_b repf_b laen cb2 cb1 cb0 vb lf12 lm12 vload 0 ml_sense
xload13 0 en en_b repf_b laen cb2 cb1 cb0 vb lf13 lm13 vload 0 ml_sense

* latches as a previous search left them
.ic v(xrep.xcore.xsense_x)={vdd} v(xmatch.xcore.xsense_x)={vdd} v(xslow.xcore.xsense_x)={vdd}

* baseline row missing in column 0
xbase wl bl0 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ bl1 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre base_out vbase 0 baseline_row
cload_base base_out 0 2f

* The precharge is off from se_i rising, before the search lines rise, until
* both have fallen again, so it never fights a cell stack.
xpre_or  pre_a se_i sl vdd 0 sg13g2_or2_1
xpre_buf pre   pre_a   vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* The code is found by the calibration rule against the part of the window
* left after se to en, 1.55 ns from en to the replica's fire: the smallest
* code that fires in time, plus one step. A stronger code never fires later,
* so the search halves the range each trial.
let lo = 1
let hi = 8
while lo lt hi
  let mid = floor((lo + hi) / 2)
  alterparam code = $&mid
  reset
  tran 20p 46n 0 100p uic
  let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
  meas tran t_en when v(en)=half rise=1 td=40n
  let t_due = t_en + 1.55e-9
  meas tran fire_due find v(fire_rep) at=$&t_due
  if fire_due gt half
    let hi = mid
  else
    let lo = mid + 1
  end
end
let code = lo + 1
if code gt 7
  let code = 7
end
echo "code = $&code"

alterparam code = $&code
reset
tran 20p 62n 0 100p uic
let vd = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * vd

* event times
meas tran t_en    when v(en)=half rise=1 td=40n
meas tran t_match when v(fire_match)=half rise=1 td=40n
meas tran t_fire  when v(fire_rep)=half rise=1 td=40n
meas tran t_cut   when v(xmiss.xcore.xsense_gp)=half rise=1 td=40n
meas tran t_close when v(se_i)=half fall=1 td=43n
meas tran t_end   when v(en)=half fall=1 td=43n

* charge of the missing row by phase, from the start of the search
let t_start = 41.5e-9
meas tran q_fire  integ i(vmiss) from=$&t_start to=t_fire
meas tran q_cut   integ i(vmiss) from=t_fire to=t_cut
meas tran q_off   integ i(vmiss) from=t_cut to=t_close
meas tran q_close integ i(vmiss) from=t_close to=49n
meas tran q_miss  integ i(vmiss) from=$&t_start to=49n
meas tran q_rep   integ i(vrep) from=$&t_start to=49n
meas tran q_bias  integ i(vbias) from=$&t_start to=49n
meas tran q_base  integ i(vbase) from=$&t_start to=49n

* levels
meas tran vb_level  avg v(vb) from=$&t_start to=t_en
meas tran ml_peak   max v(xmatch.ml) from=t_en to=t_close
meas tran miss_level max v(xmiss.ml) from=t_en to=t_close
meas tran miss_sn   max v(xmiss.xcore.xsense_sn) from=t_en to=t_close
meas tran miss_c1   min v(xmiss.xcore.xsense_c1) from=t_en to=t_close

* Trip level of the matching row at the search's speed and of the slow row,
* each where its c1 has fallen to 90% of vdd, with the line's slope over the
* last 100 ps before it.
let trip_share = 0.9 * vd
meas tran t_trip when v(xmatch.xcore.xsense_c1)=$&trip_share fall=1 td=40n
meas tran trip_search find v(xmatch.ml) at=t_trip
let t_trip_a = t_trip - 100p
meas tran trip_search_a find v(xmatch.ml) at=$&t_trip_a
meas tran t_trip_slow when v(xslow.xcore.xsense_c1)=$&trip_share fall=1 td=50n
meas tran trip_slow find v(xslow.ml) at=t_trip_slow
let t_trip_slow_a = t_trip_slow - 100p
meas tran trip_slow_a find v(xslow.ml) at=$&t_trip_slow_a
let slow_ratio = (trip_search - trip_search_a) / (trip_slow - trip_slow_a)
let trip_search_v = trip_search
let trip_slow_v = trip_slow
let miss_margin_search_mv = (trip_search - miss_level) * 1e3
let miss_margin_slow_mv = (trip_slow - miss_level) * 1e3
if slow_ratio lt 4
  echo "failed: the slow row's line rose only $&slow_ratio times slower than the matching row's"
end

let fire_ps = (t_fire - t_en) * 1e12
let lag_ps = (t_fire - t_match) * 1e12
let cut_ps = (t_cut - t_fire) * 1e12
let q_fire_fc = -q_fire * 1e15
let q_cut_fc = -q_cut * 1e15
let q_off_fc = -q_off * 1e15
let q_close_fc = -q_close * 1e15
let q_miss_fc = -q_miss * 1e15
let q_rep_fc = -q_rep * 1e15
let q_bias_fc = -q_bias * 1e15
let q_base_fc = -q_base * 1e15
let row_ratio = q_miss / q_base
let miss_c1_share = miss_c1 / vd
echo "fire_ps = $&fire_ps"
echo "lag_ps = $&lag_ps"
echo "cut_ps = $&cut_ps"
echo "q_fire_fc = $&q_fire_fc"
echo "q_cut_fc = $&q_cut_fc"
echo "q_off_fc = $&q_off_fc"
echo "q_close_fc = $&q_close_fc"
echo "q_miss_fc = $&q_miss_fc"
echo "q_rep_fc = $&q_rep_fc"
echo "q_bias_fc = $&q_bias_fc"
echo "q_base_fc = $&q_base_fc"
echo "row_ratio = $&row_ratio"
echo "miss_c1_share = $&miss_c1_share"
echo "trip_search_v = $&trip_search_v"
echo "trip_slow_v = $&trip_slow_v"
echo "slow_ratio = $&slow_ratio"
echo "miss_margin_search_mv = $&miss_margin_search_mv"
echo "miss_margin_slow_mv = $&miss_margin_slow_mv"
.endc

.end
