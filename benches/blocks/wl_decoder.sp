* wl_decoder block testbench
* ----------------------------------------------------------------------------
* wl_decoder.sp : write enable to word line, four addresses
* ----------------------------------------------------------------------------

.include corner.spice
.include sg13g2_stdcell.spice
.include wl_decoder.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* words 5, 10, 0 and 15, we high for 1.5 ns every 3 ns from 2 ns
vwa3 wa3_src 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd} 10n {vdd} 10.05n 0)
vwa2 wa2_src 0 pwl(0 0 4n 0 4.05n {vdd} 10n {vdd} 10.05n 0)
vwa1 wa1_src 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd} 10n {vdd} 10.05n 0)
vwa0 wa0_src 0 pwl(0 0 4n 0 4.05n {vdd} 10n {vdd} 10.05n 0)
vwe  we_src  0 pulse({vdd} 0 2n 50p 50p 1.5n 3n)

xwa3 wa3 wa3_src vdd vss sg13g2_inv_1
xwa2 wa2 wa2_src vdd vss sg13g2_inv_1
xwa1 wa1 wa1_src vdd vss sg13g2_inv_1
xwa0 wa0 wa0_src vdd vss sg13g2_inv_1
xwe  we  we_src  vdd vss sg13g2_inv_2

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut wa3 wa2 wa1 wa0 we wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4
+    wl3 wl2 wl1 wl0 vdd vss wl_decoder
cwl0  wl0  vss 30f
cwl1  wl1  vss 30f
cwl2  wl2  vss 30f
cwl3  wl3  vss 30f
cwl4  wl4  vss 30f
cwl5  wl5  vss 30f
cwl6  wl6  vss 30f
cwl7  wl7  vss 30f
cwl8  wl8  vss 30f
cwl9  wl9  vss 30f
cwl10 wl10 vss 30f
cwl11 wl11 vss 30f
cwl12 wl12 vss 30f
cwl13 wl13 vss 30f
cwl14 wl14 vss 30f
cwl15 wl15 vss 30f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(we) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8)
+    v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p 14n
let supply = v(vdd)[0]
let v_half = supply / 2
let v_high = supply * 0.9
let v_low  = supply * 0.1

* selected line of each write
let write = 0
let rise_half = 0
let rise_full = 0
let fall_full = 0
foreach line wl5 wl10 wl0 wl15
  let t_from = 1.9n + write * 3n
  let t_to   = t_from + 3n
  meas tran we_up    when v(we)=$&v_half rise=1 from=$&t_from to=$&t_to
  meas tran we_down  when v(we)=$&v_half fall=1 from=$&t_from to=$&t_to
  meas tran wl_half  when v($line)=$&v_half rise=1 from=$&t_from to=$&t_to
  meas tran wl_high  when v($line)=$&v_high rise=1 from=$&t_from to=$&t_to
  meas tran wl_low   when v($line)=$&v_low fall=1 from=$&t_from to=$&t_to
  let rise_half = max(rise_half, wl_half - we_up)
  let rise_full = max(rise_full, wl_high - we_up)
  let fall_full = max(fall_full, wl_low - we_down)
  let write = write + 1
end

* lines never selected
let idle_peak = 0
foreach line wl1 wl2 wl3 wl4 wl6 wl7 wl8 wl9 wl11 wl12 wl13 wl14
  meas tran line_peak max v($line) from=0.5n to=14n
  let idle_peak = max(idle_peak, line_peak)
end

let wl_rise50_ps = rise_half * 1e12
let wl_rise_ps   = rise_full * 1e12
let wl_fall_ps   = fall_full * 1e12
let wl_idle_mv   = idle_peak * 1e3
print wl_rise50_ps wl_rise_ps wl_fall_ps wl_idle_mv
.endc

.end
