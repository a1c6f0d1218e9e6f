* cal_window block testbench
* ----------------------------------------------------------------------------
* cal_window.sp : calibration window by bisection of the fire edge
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include search_ctrl.spice
.include laen_buffer.spice
.include cal_window.spice

.param fire_at=13.2n

* ----------------------------------------------------------------------------
* Supply, clock and trials
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* 500 MHz, rising edges at 1 ns + 2k ns
vclk   clk_src 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 0.9n 2n)
xbclk1 clk_b   clk_src vdd vss sg13g2_inv_2
xbclk2 clk     clk_b   vdd vss sg13g2_inv_4

* two trials: the first clears cal_fired, the second carries the fire edge
vgo    go_src  0 pwl(0 0 1.3n 0 1.35n {vdd} 5.3n {vdd} 5.35n 0
+                    9.3n 0 9.35n {vdd} 13.3n {vdd} 13.35n 0)
xbgo   cal_go  go_src vdd vss sg13g2_buf_1

vfire  fire_src 0 pwl(0 0 {fire_at} 0 {fire_at + 50p} {vdd} 15.5n {vdd} 15.55n 0)
xfirein c1 fire_src vdd vss sg13g2_inv_1
.param fire_wp=0.6u fire_wn=0.3u
xfdrvn  fire_rep c1 vss vss sg13_lv_nmos w={fire_wn} l=0.13u
xfdrvp  fire_rep c1 vdd vdd sg13_lv_pmos w={fire_wp} l=0.13u
xfnxtn  fire_d2 fire_rep vss vss sg13_lv_nmos w=0.3u l=0.13u
xfnxtp  fire_d2 fire_rep vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cfire   fire_rep vss 2f

* ----------------------------------------------------------------------------
* Device under test and its neighbours
* ----------------------------------------------------------------------------

xdut clk cal_go fire_rep cal_se cal_fired vdd vss cal_window
ccalse cal_se vss 10f

xctrl idle idle cal_se idle se_i dsl dsl dsl_en en_b idle idle idle
+     code_b2 code_b1 code_b0 vdd vss search_ctrl
vidle idle 0 0
cdsl  dsl vss 25f
cse_i se_i vss 60f
xlaen fire_rep se_i repf_b laen vdd vss laen_buffer
crepf repf_b vss 35f
claen laen   vss 40f
cfired cal_fired vss 2f

* ----------------------------------------------------------------------------
* Bisection of the latest fire edge still sampled
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(cal_se) v(fire_rep) v(cal_fired) v(xdut.sample_clk)
let early = 12.2n
let late  = 14.2n
let step  = 0
let steps = 10
while step < steps
  let middle = (early + late) / 2
  alterparam fire_at = $&middle
  reset
  tran 5p 16n
  let v_half = v(vdd)[0] / 2
  meas tran sampled find v(cal_fired) at=15.2n
  if sampled > v_half
    let early = middle
  else
    let late = middle
  end
  let step = step + 1
end

alterparam fire_at = $&early
reset
tran 5p 16n
let v_half = v(vdd)[0] / 2
meas tran first    find v(cal_fired) at=8.5n
meas tran last     find v(cal_fired) at=15.2n
meas tran se_start when v(cal_se)=$&v_half rise=1 td=10n
meas tran fire_end when v(fire_rep)=$&v_half rise=1 td=10n
meas tran clk_edge when v(xdut.sample_clk)=$&v_half rise=1 td=10n
let window_ns     = (fire_end - se_start) * 1e9
let setup_ps      = (clk_edge - fire_end) * 1e12
let resolution_ps = (late - early) * 1e12
let cleared_v     = first
let captured_v    = last
print window_ns setup_ps resolution_ps cleared_v captured_v
.endc

.end
