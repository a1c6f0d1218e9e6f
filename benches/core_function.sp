* core function bench: matching and one-bit-miss rows on the drawn core
* ----------------------------------------------------------------------------
* core_function.sp : ml_core decisions at the calibrated code
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/ml_core.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/replica_row.spice
.include $ROOT/build/netlist/ml_sense.spice
.include $ROOT/build/netlist/cam_cell.spice
.include $ROOT/build/netlist/replica_cell.spice
.include $ROOT/build/netlist/laen_buffer.spice
.include $ROOT/build/netlist/ml_bias.spice

.param code=4 hold=0 vb_start=0.78
.param t0=4n t1=9n t2=14n

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* Both words are written from bench sources on the bit lines, at the start
* and again before the last search, while se_i is low. The key bit of column
* 1 is k, high in the first two searches and low in the last, and column 0
* carries its complement. Columns 2 to 15 hold ones and search for ones.
vsrc_wl  src_wl  0 pwl(0 0 0.1n 0 0.15n {vdd} 0.5n {vdd} 0.55n 0
+                      {t1+3.3n} 0 {t1+3.35n} {vdd} {t1+3.8n} {vdd} {t1+3.85n} 0)
vbl_k    bl_k    0 pwl(0 {vdd} {t1+3.0n} {vdd} {t1+3.05n} 0)
vbl_kb   bl_kb   0 pwl(0 0 {t1+3.0n} 0 {t1+3.05n} {vdd})

* The first search has slb high in columns 0 and 1, so each row's latch
* starts the counted searches at the opposite result. Every search holds
* se_i high for 2.5 ns, the least se high time, and en rises 0.4 ns after the
* search lines and falls after them, as the dummy line makes it do in
* search_ctrl.
.param edge=50p width=2.5n
vsrc_se   src_se   0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+width} {vdd} {t0+width+edge} 0
+                          {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0
+                          {t2} 0 {t2+edge} {vdd} {t2+width} {vdd} {t2+width+edge} 0)
vsrc_en   src_en   0 pwl(0 0 {t0+0.4n} 0 {t0+0.4n+edge} {vdd} {t0+2.9n} {vdd} {t0+2.9n+edge} 0
+                          {t1+0.4n} 0 {t1+0.4n+edge} {vdd} {t1+2.9n} {vdd} {t1+2.9n+edge} 0
+                          {t2+0.4n} 0 {t2+0.4n+edge} {vdd} {t2+2.9n} {vdd} {t2+2.9n+edge} 0)
vsrc_sl0  src_sl0  0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t2+width} {vdd} {t2+width+edge} 0)
vsrc_sl1  src_sl1  0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0)
vsrc_slb0 src_slb0 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+width} {vdd} {t0+width+edge} 0
+                          {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0)
vsrc_slb1 src_slb1 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+width} {vdd} {t0+width+edge} 0
+                          {t2} 0 {t2+edge} {vdd} {t2+width} {vdd} {t2+width+edge} 0)
vsrc_cb2  src_cb2  0 {vdd*(1-floor(code/4)%2)}
vsrc_cb1  src_cb1  0 {vdd*(1-floor(code/2)%2)}
vsrc_cb0  src_cb0  0 {vdd*(1-code%2)}

xdrv_wl   wl    src_wl   vdd 0 sg13g2_buf_4
xdrv_sl   sl    src_se   vdd 0 sg13g2_buf_4
xdrv_sl0  sl0   src_sl0  vdd 0 sg13g2_buf_4
xdrv_sl1  sl1   src_sl1  vdd 0 sg13g2_buf_4
xdrv_slb0 slb0  src_slb0 vdd 0 sg13g2_buf_4
xdrv_slb1 slb1  src_slb1 vdd 0 sg13g2_buf_4
xdrv_en   en    src_en   vdd 0 sg13g2_buf_4
xdrv_enb  en_b  src_en   vdd 0 sg13g2_inv_4
xdrv_se   se_i  src_se   vdd 0 sg13g2_buf_1
xdrv_cb2  cb2   src_cb2  vdd 0 sg13g2_buf_1
xdrv_cb1  cb1   src_cb1  vdd 0 sg13g2_buf_1
xdrv_cb0  cb0   src_cb0  vdd 0 sg13g2_buf_1

cwire_sl   sl   0 8f
cwire_sl0  sl0  0 8f
cwire_slb0 slb0 0 8f
cwire_sl1  sl1  0 8f
cwire_slb1 slb1 0 8f

* ----------------------------------------------------------------------------
* Word rows
* ----------------------------------------------------------------------------

* The matching row stores the key. The missing row differs in column 1, the
* far cell of the core, on the sl/db stack in the second search and on the
* slb/d stack in the third.
xmatch wl
+ bl_kb bl_k  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ bl_k  bl_kb 0   0   0   0   0   0   0   0   0   0   0   0   0   0
+ sl0   sl1   sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl
+ slb0  slb1  0   0   0   0   0   0   0   0   0   0   0   0   0   0
+ en en_b repf_b laen cb2 cb1 cb0 vb fire_match match_match vdd 0 cam_row
xmiss wl
+ bl_kb bl_kb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ bl_k  bl_k  0   0   0   0   0   0   0   0   0   0   0   0   0   0
+ sl0   sl1   sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl  sl
+ slb0  slb1  0   0   0   0   0   0   0   0   0   0   0   0   0   0
+ en en_b repf_b laen cb2 cb1 cb0 vb fire_miss match_miss vdd 0 cam_row

* latch output loads
cload_match_match match_match 0 10f
cload_match_miss  match_miss  0 10f

* ----------------------------------------------------------------------------
* Replica, latch enable and clamp bias
* ----------------------------------------------------------------------------

xrep sl0 sl1 sl sl sl sl sl sl sl sl sl sl sl sl sl sl
+ slb0 slb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en en_b repf_b laen cb2 cb1 cb0 vb fire_rep match_rep vdd 0 replica_row
xlaen fire_rep se_i repf_b laen vdd 0 laen_buffer
xbias vb vdd 0 ml_bias

* Wire of the 14 load rows' control lines, at the extracted core's figures
* (en 2.11, en_b 0.93, laen 2.33, repf_b 0.97, vb 1.22, code_b2 5.59,
* code_b1 2.97 and code_b0 1.09 fF a row), and 1 fF from the drivers
cwire_en     en     0 30.5f
cwire_en_b   en_b   0 14.0f
cwire_laen   laen   0 33.6f
cwire_repf_b repf_b 0 14.6f
cwire_vb     vb     0 18.1f
cwire_cb2    cb2    0 79.3f
cwire_cb1    cb1    0 42.6f
cwire_cb0    cb0    0 16.3f

* From uic the clamp gates take their charge from vb in the first step, and
* the chain needs hundreds of nanoseconds to return it at ss. vb and the inner
* plate of its capacitor therefore start at the level of an operating point,
* and a bench source holds vb there until t_hold through a switch (1 Tohm
* when open). The switch stays open in the operating point (hold=0).
.param t_hold=2n
.ic v(vb)={vb_start} v(xbias.xcd.1)={vb_start}
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb    hold_vb    0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {hold*vdd} {t_hold} {hold*vdd} {t_hold+50p} 0)
shold_vb vb hold_vb hold_on_vb 0 hold_switch

* The other fourteen rows load repf_b, laen, en, en_b, vb and the code lines
* through their own sense amplifiers, with their lines at ground.
xload0  0 en en_b repf_b laen cb2 cb1 cb0 vb lf0  lm0  vdd 0 ml_sense
xload1  0 en en_b repf_b laen cb2 cb1 cb0 vb lf1  lm1  vdd 0 ml_sense
xload2  0 en en_b repf_b laen cb2 cb1 cb0 vb lf2  lm2  vdd 0 ml_sense
xload3  0 en en_b repf_b laen cb2 cb1 cb0 vb lf3  lm3  vdd 0 ml_sense
xload4  0 en en_b repf_b laen cb2 cb1 cb0 vb lf4  lm4  vdd 0 ml_sense
xload5  0 en en_b repf_b laen cb2 cb1 cb0 vb lf5  lm5  vdd 0 ml_sense
xload6  0 en en_b repf_b laen cb2 cb1 cb0 vb lf6  lm6  vdd 0 ml_sense
xload7  0 en en_b repf_b laen cb2 cb1 cb0 vb lf7  lm7  vdd 0 ml_sense
xload8  0 en en_b repf_b laen cb2 cb1 cb0 vb lf8  lm8  vdd 0 ml_sense
xload9  0 en en_b repf_b laen cb2 cb1 cb0 vb lf9  lm9  vdd 0 ml_sense
xload10 0 en en_b repf_b laen cb2 cb1 cb0 vb lf10 lm10 vdd 0 ml_sense
xload11 0 en en_b repf_b laen cb2 cb1 cb0 vb lf11 lm11 vdd 0 ml_sense
xload12 0 en en_b repf_b laen cb2 cb1 cb0 vb lf12 lm12 vdd 0 ml_sense
xload13 0 en en_b repf_b laen cb2 cb1 cb0 vb lf13 lm13 vdd 0 ml_sense

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
save vdd en se_i laen fire_rep match_match match_miss xmiss.xcore.xsense_c1 vb

* clamp bias level
op
let vb_op = v(vb)
echo "vb_start_v = $&vb_op"
alterparam vb_start = $&vb_op
alterparam hold = 1

* The loop variables live in the const plot, which every later plot sees.
setplot const

* The code is found by the calibration rule against the 1.55 ns left of the
* window after se to en: the smallest code whose replica fires in time, plus
* one step. A stronger code never fires later, so each trial halves the range.
let lo = 1
let hi = 8
while lo lt hi
  let mid = floor((lo + hi) / 2)
  alterparam code = $&mid
  rusage traniter accept
  reset
  tran 20p 6.2n 0 100p uic
  let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
  meas tran t_en when v(en)=half rise=1 td=3n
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

* three searches at the code, the last two counted
alterparam code = $&code
rusage traniter accept
reset
tran 20p 17.5n 0 100p uic
let vd = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * vd

meas tran t_en_a    when v(en)=half rise=1 td=8n
meas tran t_fire_a  when v(fire_rep)=half rise=1 td=8n
meas tran t_laen_a  when v(laen)=half rise=1 td=8n
meas tran t_close_a when v(se_i)=half fall=1 td=8n
meas tran t_en_b    when v(en)=half rise=1 td=13n
meas tran t_fire_b  when v(fire_rep)=half rise=1 td=13n
meas tran t_laen_b  when v(laen)=half rise=1 td=13n
meas tran t_close_b when v(se_i)=half fall=1 td=13n

* Match bits are read 0.5 ns after laen rises, which lies within the least
* se high time of 2.5 ns at the calibrated code (read_slack_ps).
let t_read_a = t_laen_a + 0.5e-9
let t_read_b = t_laen_b + 0.5e-9
meas tran hit_a  find v(match_match) at=$&t_read_a
meas tran miss_a find v(match_miss)  at=$&t_read_a
meas tran hit_b  find v(match_match) at=$&t_read_b
meas tran miss_b find v(match_miss)  at=$&t_read_b
* The latches must also hold each result after laen falls, through the
* rows' restore and the write, to just before the next search.
let t_held_a = 13.9e-9
let t_held_b = 17.4e-9
meas tran hit_held_a  find v(match_match) at=$&t_held_a
meas tran miss_held_a find v(match_miss)  at=$&t_held_a
meas tran hit_held_b  find v(match_match) at=$&t_held_b
meas tran miss_held_b find v(match_miss)  at=$&t_held_b
meas tran c1_a min v(xmiss.xcore.xsense_c1) from=t_en_a to=t_close_a
meas tran c1_b min v(xmiss.xcore.xsense_c1) from=t_en_b to=t_close_b

let errors = 0
if hit_a lt half
  let errors = errors + 1
end
if miss_a gt half
  let errors = errors + 1
end
if hit_b lt half
  let errors = errors + 1
end
if miss_b gt half
  let errors = errors + 1
end
if hit_held_a lt half
  let errors = errors + 1
end
if miss_held_a gt half
  let errors = errors + 1
end
if hit_held_b lt half
  let errors = errors + 1
end
if miss_held_b gt half
  let errors = errors + 1
end

let fire_a_ps = (t_fire_a - t_en_a) * 1e12
let fire_b_ps = (t_fire_b - t_en_b) * 1e12
let fire_ps = fire_a_ps
if fire_b_ps gt fire_ps
  let fire_ps = fire_b_ps
end
let c1_min = c1_a
if c1_b lt c1_min
  let c1_min = c1_b
end
let miss_c1_share = c1_min / vd
let read_slack_ps = (t_close_a - t_read_a) * 1e12
if (t_close_b - t_read_b) * 1e12 lt read_slack_ps
  let read_slack_ps = (t_close_b - t_read_b) * 1e12
end
echo "errors = $&errors"
echo "fire_ps = $&fire_ps"
echo "miss_c1_share = $&miss_c1_share"
echo "read_slack_ps = $&read_slack_ps"
rusage traniter accept
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
