* ml_bias mismatch testbench
* ----------------------------------------------------------------------------
* ml_bias_mismatch.sp : hand-over step of the clamp bias over 20 seeds
* ----------------------------------------------------------------------------

.include corner.spice
.include ml_bias.spice

* ----------------------------------------------------------------------------
* Supply and reset timing
* ----------------------------------------------------------------------------

.param t_hold=700n
.param t_108={0.2n + 2n*1.08/vdd}
.param t_release={t_108 + t_hold}
.csparam t_release={t_release}
vsup vdd 0 pwl(0 0 0.2n 0 2.2n {vdd})

xdut vb vdd 0 ml_bias
cwire vb 0 8f

* ----------------------------------------------------------------------------
* Seventeen idle clamps
* ----------------------------------------------------------------------------

xmx0  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx1  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx2  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx3  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx4  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx5  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx6  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx7  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx8  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx9  0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx10 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx11 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx12 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx13 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx14 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx15 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx16 0 vb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Each seed draws new mismatch on reset, and seed 1 is run again at the end
* to show that a seed repeats. The step is vb at the first search
* after calibration (52 ns after the release) against vb at the first trial
* (4 ns after it), and the settled step is vb 1.5 us after the release.
.control
set num_threads=1
save v(vb)
let t_trial = t_release + 4e-9
let t_search = t_release + 52e-9
let t_settled = t_release + 1500e-9
let t_stop = t_settled + 1e-9
set worst = 0
set worst_seed = 0
set worst_settled = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  reset
  tran 0.05n $&t_stop 0 0.5n uic
  meas tran vb_trial find v(vb) at=$&t_trial
  meas tran vb_search find v(vb) at=$&t_search
  meas tran vb_settled find v(vb) at=$&t_settled
  let step = (vb_search - vb_trial) * 1000
  let settled = (vb_settled - vb_trial) * 1000
  echo "vb_trial_$seed = $&vb_trial"
  if $seed = 1
    set vb_trial_first = "$&vb_trial"
  end
  echo "handover_mv_$seed = $&step"
  echo "settled_step_mv_$seed = $&settled"
  if abs(step) > abs($worst)
    set worst = "$&step"
    set worst_seed = $seed
  end
  if abs(settled) > abs($worst_settled)
    set worst_settled = "$&settled"
  end
end

setseed 1
reset
tran 0.05n $&t_stop 0 0.5n uic
meas tran vb_repeat find v(vb) at=$&t_trial
let repeat_uv = (vb_repeat - $vb_trial_first) * 1e6
echo "repeat_uv = $&repeat_uv"
echo "handover_worst_mv = $worst"
echo "handover_worst_seed = $worst_seed"
echo "settled_step_worst_mv = $worst_settled"
.endc

.end
