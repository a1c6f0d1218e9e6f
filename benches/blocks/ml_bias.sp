* ml_bias block testbench
* ----------------------------------------------------------------------------
* ml_bias.sp : start-up, hand-over, burst sag and kick of the clamp bias
* ----------------------------------------------------------------------------

.include corner.spice
.include ml_bias.spice

* ----------------------------------------------------------------------------
* Supply and reset timing
* ----------------------------------------------------------------------------

* Reset is released t_hold after vdd reaches 1.08 V. The first trial reads
* vb 4 ns after the release and the first search after calibration can start
* 52 ns after it.
.param t_hold=700n
.param t_108={0.2n + 2n*1.08/vdd}
.param t_release={t_108 + t_hold}
.param t_burst=3000n
.csparam t_release={t_release}
.csparam t_burst={t_burst}
vsup vdd 0 pwl(0 0 0.2n 0 2.2n {vdd})

xdut vb vdd 0 ml_bias
cwire vb 0 8f

* ----------------------------------------------------------------------------
* Seventeen rows
* ----------------------------------------------------------------------------

* Bench fixture: each row is its clamp device with the sense node and match
* line driven as in a matching search at 200 MHz (ml to 0.32 V, then sn to
* vdd), 64 searches from t_burst.
.param searches=64
vsn sn_src 0 pulse(0 {vdd} {t_burst+1.0n} 0.3n 0.3n 2.2n 5n {searches})
vml ml_src 0 pulse(0 0.32  {t_burst+0.4n} 0.6n 0.3n 2.5n 5n {searches})
rsn sn_src sn 100
rml ml_src ml 100
xmx0  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx1  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx2  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx3  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx4  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx5  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx6  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx7  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx8  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx9  sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx10 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx11 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx12 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx13 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx14 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx15 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmx16 sn vb ml 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vb) i(vsup)
let t_stop = t_burst + 64 * 5e-9 + 5e-9
tran 0.05n $&t_stop 0 0.5n uic

* settled level just before the burst, and start-up from the supply ramp
let t_idle = t_burst - 0.1e-9
let t_early = t_burst - 200e-9
meas tran vb_final find v(vb) at=$&t_idle
meas tran vb_early find v(vb) at=$&t_early
let outside5 = abs(v(vb) - vb_final) gt 0.005
let outside2 = abs(v(vb) - vb_final) gt 0.002
meas tran last5 when outside5=0.5 fall=last to=$&t_idle
meas tran last2 when outside2=0.5 fall=last to=$&t_idle
let settle_ns = (last5 - 0.2e-9) * 1e9
let settle2_ns = (last2 - 0.2e-9) * 1e9
let idle_drift_mv = (vb_final - vb_early) * 1000
echo "vb_final = $&vb_final"
echo "settle_ns = $&settle_ns"
echo "settle2_ns = $&settle2_ns"
echo "idle_drift_mv = $&idle_drift_mv"

* step between the first trial and the first search at the least hold
let t_trial = t_release + 4e-9
let t_search = t_release + 52e-9
meas tran vb_trial find v(vb) at=$&t_trial
meas tran vb_search find v(vb) at=$&t_search
let handover_mv = (vb_search - vb_trial) * 1000
echo "handover_mv = $&handover_mv"

* idle current
let t_current = t_burst - 100e-9
meas tran i_idle avg i(vsup) from=$&t_current to=$&t_idle
let i_bias_ua = -i_idle * 1e6
echo "i_bias_ua = $&i_bias_ua"

* kick within the first search
let t_first_end = t_burst + 5e-9
meas tran vb_high max v(vb) from=$&t_burst to=$&t_first_end
let kick_up_mv = (vb_high - vb_final) * 1000
echo "kick_up_mv = $&kick_up_mv"

* Deficit against the idle level at every search start, at the trip instant
* (lines up, sense nodes still low) and at latch enable (sense nodes high).
set idle_level = "$&vb_final"
set burst_start = "$&t_burst"
linearize v(vb)
let worst_start = 0
let worst_trip = 0
let worst_enable = 0
let k = 0
while k < 64
  let start = ($burst_start + k * 5e-9 - 0.1e-9) / 0.05e-9
  let trip = ($burst_start + k * 5e-9 + 1.0e-9) / 0.05e-9
  let enable = ($burst_start + k * 5e-9 + 1.5e-9) / 0.05e-9
  let deficit_start = ($idle_level - v(vb)[start]) * 1000
  let deficit_trip = ($idle_level - v(vb)[trip]) * 1000
  let deficit_enable = ($idle_level - v(vb)[enable]) * 1000
  if deficit_start > worst_start
    let worst_start = deficit_start
  end
  if deficit_trip > worst_trip
    let worst_trip = deficit_trip
  end
  if deficit_enable > worst_enable
    let worst_enable = deficit_enable
  end
  let k = k + 1
end
let sag_mv = worst_start
if worst_trip > sag_mv
  let sag_mv = worst_trip
end
if worst_enable > sag_mv
  let sag_mv = worst_enable
end
echo "start_sag_mv = $&worst_start"
echo "trip_sag_mv = $&worst_trip"
echo "enable_sag_mv = $&worst_enable"
echo "sag_mv = $&sag_mv"
.endc

.end
