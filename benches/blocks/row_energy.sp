* row energy bench: one canmatch row against one precharge-high row
* ----------------------------------------------------------------------------
* row_energy.sp : match-line energy of a missing row at one code
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include cam_cell.spice
.include replica_cell.spice
.include ml_sense.spice
.include baseline_sense.spice
.include laen_buffer.spice
.include ml_core.spice
.include cam_row.spice
.include replica_row.spice
.include baseline_row.spice

.param code=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The missing canmatch row and the baseline row have supplies of their own.
vdd   vdd   0 {vdd}
vmiss vmiss 0 {vdd}
vbase vbase 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

* All words hold ones except bit 0 of the missing rows, written at the start.
* The key is all ones, so sl is the search enable and slb stays low.
vsrc_wl   src_wl   0 pwl(0 0 0.1n 0 0.15n {vdd} 0.5n {vdd} 0.55n 0)
vsrc_sl   src_sl   0 pwl(0 0 1.0n 0 1.05n {vdd} 5.6n {vdd} 5.65n 0)
vsrc_en   src_en   0 pwl(0 0 1.4n 0 1.45n {vdd} 5.4n {vdd} 5.45n 0)
vsrc_se   src_se   0 pwl(0 0 1.0n 0 1.05n {vdd} 5.2n {vdd} 5.25n 0)
vsrc_cb2  src_cb2  0 {vdd*(1-floor(code/4)%2)}
vsrc_cb1  src_cb1  0 {vdd*(1-floor(code/2)%2)}
vsrc_cb0  src_cb0  0 {vdd*(1-code%2)}
xdrv_wl   wl      src_wl  vdd 0 sg13g2_buf_4
xdrv_sl   sl      src_sl  vdd 0 sg13g2_buf_4
xdrv_en   en      src_en  vdd 0 sg13g2_buf_4
xdrv_enb  en_b    src_en  vdd 0 sg13g2_inv_4
xdrv_se   se_i    src_se  vdd 0 sg13g2_buf_1
xdrv_cb2  cb2     src_cb2 vdd 0 sg13g2_buf_1
xdrv_cb1  cb1     src_cb1 vdd 0 sg13g2_buf_1
xdrv_cb0  cb0     src_cb0 vdd 0 sg13g2_buf_1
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
+ en en_b repf_b laen cb2 cb1 cb0 fire_match match_match vdd 0 cam_row

* row missing in column 0
xmiss wl bl0 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ bl1 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl 
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 
+ en en_b repf_b laen cb2 cb1 cb0 fire_miss match_miss vmiss 0 cam_row

* replica and its cut
xrep sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl sl 
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 
+ en en_b repf_b laen cb2 cb1 cb0 fire_rep match_rep vdd 0 replica_row
xlaen fire_rep se_i repf_b laen vdd 0 laen_buffer
cwire_repf_b repf_b 0 8f
cwire_laen laen 0 8f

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
* code that fires in time, plus one step.
let k = 1
let code = 7
while k le 7
  alterparam code = $&k
  reset
  tran 20p 4n 0 100p uic
  let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
  meas tran t_en when v(en)=half rise=1
  let t_due = t_en + 1.55e-9
  meas tran fire_due find v(fire_rep) at=$&t_due
  if fire_due gt half
    let code = k + 1
    break
  end
  let k = k + 1
end
if code gt 7
  let code = 7
end
echo "code = $&code"

alterparam code = $&code
reset
tran 20p 7n 0 100p uic
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_match trig v(en) val=half rise=1 targ v(fire_match) val=half rise=1 td=1.3n
meas tran t_replica trig v(en) val=half rise=1 targ v(fire_rep) val=half rise=1 td=1.3n
meas tran ml_peak max v(xmatch.ml) from=1n to=5.4n
meas tran miss_level max v(xmiss.ml) from=1.5n to=5.2n
meas tran q_miss integ i(vmiss) from=0.9n to=7n
meas tran q_base integ i(vbase) from=0.9n to=7n
let e_miss_fj = -q_miss * v(vdd)[length(v(vdd)) - 1] * 1e15
let e_base_fj = -q_base * v(vdd)[length(v(vdd)) - 1] * 1e15
let row_ratio = e_miss_fj / e_base_fj
let lag_ps = (t_replica - t_match) * 1e12
echo "e_miss_fj = $&e_miss_fj"
echo "e_base_fj = $&e_base_fj"
echo "row_ratio = $&row_ratio"
echo "lag_ps = $&lag_ps"
.endc

.end
