* ml_bias block testbench
* ----------------------------------------------------------------------------
* ml_bias.sp : start-up, hand-over and row kick of the clamp bias
* ----------------------------------------------------------------------------

.include corner.spice
.include ml_bias.spice

* ----------------------------------------------------------------------------
* Supply and boost enable
* ----------------------------------------------------------------------------

* The supply ramps as at power-up and cal_done is low until t_done. The first
* run holds the boost for 300 ns to find the level that it settles to, the
* second drops it at 40 ns, the least reset hold at power-up.
.param t_done=300n
vsup vdd 0 pwl(0 0 0.2n 0 2.2n {vdd})
vsrc_done done_src 0 pwl(0 0 {t_done} 0 {t_done+50p} {vdd})
rdone done_src cal_done 1k
cdone cal_done 0 2f

xdut vb cal_done vdd 0 ml_bias
cwire vb 0 8f

* ----------------------------------------------------------------------------
* Seventeen rows
* ----------------------------------------------------------------------------

* Each row is its clamp device with the sense node and match line driven as
* in a search at 200 MHz: every row matching (sn to vdd, ml to 0.32 V), then
* every row missing (sn to 0.15 V, ml to 0.10 V), three times each from 60 ns.
.param tm=0.3n
vsn sn_src 0 pwl(0 0
+ 61.0n 0 {61.0n+tm} {vdd} 63.5n {vdd} {63.5n+tm} 0
+ 66.0n 0 {66.0n+tm} 0.15  68.5n 0.15  {68.5n+tm} 0
+ 71.0n 0 {71.0n+tm} {vdd} 73.5n {vdd} {73.5n+tm} 0
+ 76.0n 0 {76.0n+tm} 0.15  78.5n 0.15  {78.5n+tm} 0
+ 81.0n 0 {81.0n+tm} {vdd} 83.5n {vdd} {83.5n+tm} 0
+ 86.0n 0 {86.0n+tm} 0.15  88.5n 0.15  {88.5n+tm} 0)
vml ml_src 0 pwl(0 0
+ 60.4n 0 61.0n 0.32 63.5n 0.32 {63.5n+tm} 0
+ 65.4n 0 66.0n 0.10 68.5n 0.10 {68.5n+tm} 0
+ 70.4n 0 71.0n 0.32 73.5n 0.32 {73.5n+tm} 0
+ 75.4n 0 76.0n 0.10 78.5n 0.10 {78.5n+tm} 0
+ 80.4n 0 81.0n 0.32 83.5n 0.32 {83.5n+tm} 0
+ 85.4n 0 86.0n 0.10 88.5n 0.10 {88.5n+tm} 0)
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
save v(vb) v(vdd) i(vsup) v(cal_done)

* settled boost level, and start-up as the last time vb is more than 5 mV
* from it before the row kicks at 60 ns
tran 0.05n 300n 0 0.5n uic
meas tran vb_final find v(vb) at=299n
let band = 0.005
let vlow = vb_final - band
let vhigh = vb_final + band
let outside = (v(vb) lt vlow) or (v(vb) gt vhigh)
meas tran settle when outside=0.5 fall=last td=2.2n to=59n
let settle_ns = settle * 1e9
echo "settle_ns = $&settle_ns"
set final_level = "$&vb_final"

alterparam t_done=40n
reset
tran 0.05n 92n 0 0.2n uic

* step at the hand-over from boost to the operating chain, 19.5 ns after
* cal_done rises, when the first search after calibration can start
meas tran vb_boost find v(vb) at=39.5n
meas tran vb_run   find v(vb) at=59.5n
let handover_mv = (vb_run - vb_boost) * 1000
let boost_short_mv = ($final_level - vb_boost) * 1000

* kick of seventeen matching rows, and drift over three match and miss pairs
meas tran vb_high max v(vb) from=60n to=92n
meas tran vb_low  min v(vb) from=60n to=92n
meas tran vb_last find v(vb) at=90.5n
let kick_up_mv = (vb_high - vb_run) * 1000
let kick_down_mv = (vb_run - vb_low) * 1000
let drift_mv = (vb_last - vb_run) * 1000

* operating current
meas tran i_run avg i(vsup) from=50n to=59.5n
let i_bias_ua = -i_run * 1e6

echo "vb_run = $&vb_run"
echo "handover_mv = $&handover_mv"
echo "boost_short_mv = $&boost_short_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "drift_mv = $&drift_mv"
echo "i_bias_ua = $&i_bias_ua"
.endc

.end
