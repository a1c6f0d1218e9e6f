* macro code testbench: segment code by the calibration rule
* ----------------------------------------------------------------------------
* macro_code.sp : calibration trials of the whole macro by bisection
* ----------------------------------------------------------------------------

* Runs at another clock give clock_period again in corner.spice, which is
* read after this line and so takes its place.
.param clock_period=2n

.include corner.spice
.include macro_harness.spice
.include sources.spice
.option klu

.param code=4
.save v(vdd) v(cal_fired)

* A trial lasts at least as long as at 500 MHz, where the storage reads of
* the idle plan fall.
.csparam t_trial={t_bias+4.6n+max(clock_period,2n)}
.csparam t_read={t_bias+4.5n+max(clock_period,2n)}

* ----------------------------------------------------------------------------
* Trial control
* ----------------------------------------------------------------------------

* One trial as the calibration logic runs it, after the bias has settled:
* cal_go rises before the clock edge at t_bias + 3 ns, the window launches
* cal_se there and samples fire_rep one clock period later.
vsrc_clk   src_clk   0 pulse(0 {vdd} {t_bias+2.975n-clock_period} 50p 50p {clock_period/2-50p} {clock_period})
vsrc_go    src_go    0 pwl(0 0 {t_bias+2.3n} 0 {t_bias+2.35n} {vdd})
vsrc_code2 src_code2 0 {vdd*(floor(code/4)%2)}
vsrc_code1 src_code1 0 {vdd*(floor(code/2)%2)}
vsrc_code0 src_code0 0 {vdd*(code%2)}
xdrv_clk   clk      src_clk   vbench 0 sg13g2_buf_1
xdrv_go    cal_go   src_go    vbench 0 sg13g2_buf_1
xdrv_done  cal_done 0         vbench 0 sg13g2_buf_1
xdrv_code2 code2    src_code2 vbench 0 sg13g2_buf_1
xdrv_code1 code1    src_code1 vbench 0 sg13g2_buf_1
xdrv_code0 code0    src_code0 vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bisection over codes 1 to 7
* ----------------------------------------------------------------------------

.control

let lo = 1
let hi = 7
let fired = 0
let trials = 0
while lo lt hi
  let mid = floor((lo + hi) / 2)
  alterparam code = $&mid
  reset
  tran 20p $&t_trial 0 100p uic
  let trials = trials + 1
  meas tran trial_level find v(cal_fired) at=$&t_read
  if trial_level gt 0.5 * v(vdd)[0]
    let hi = mid
    let fired = 1
  else
    let lo = mid + 1
  end
end
if fired eq 0
  alterparam code = 7
  reset
  tran 20p $&t_trial 0 100p uic
  let trials = trials + 1
  meas tran trial_level find v(cal_fired) at=$&t_read
  if trial_level gt 0.5 * v(vdd)[0]
    let fired = 1
  end
end
let smallest = lo
let code = lo + 1
if code gt 7
  let code = 7
end
print smallest code fired trials
.endc

.end
