* prio_enc block testbench
* ----------------------------------------------------------------------------
* prio_enc.sp : match bits to hit and address, one bit at a time
* ----------------------------------------------------------------------------

.include corner.spice
.include prio_enc.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* one match bit changes every nanosecond from 1 ns
vm15 m15_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 10n 0 10.05n {vdd})
vm14 m14_n 0 pwl(0 {vdd} 30n {vdd} 30.05n 0 32n 0 32.05n {vdd})
vm13 m13_n 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vm12 m12_n 0 pwl(0 {vdd} 11n {vdd} 11.05n 0 14n 0 14.05n {vdd})
vm11 m11_n 0 pwl(0 {vdd} 19n {vdd} 19.05n 0 24n 0 24.05n {vdd})
vm10 m10_n 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 21n 0 21.05n {vdd})
vm9  m9_n 0 pwl(0 {vdd} 33n {vdd} 33.05n 0 34n 0 34.05n {vdd})
vm8  m8_n 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd})
vm7  m7_n 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd})
vm6  m6_n 0 pwl(0 {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd})
vm5  m5_n 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd})
vm4  m4_n 0 pwl(0 {vdd} 22n {vdd} 22.05n 0 23n 0 23.05n {vdd})
vm3  m3_n 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 15n {vdd} 15.05n 0 18n 0
+ 18.05n {vdd})
vm2  m2_n 0 pwl(0 {vdd} 16n {vdd} 16.05n 0 17n 0 17.05n {vdd})
vm1  m1_n 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 13n 0 13.05n {vdd})
vm0  m0_n 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd})

* latch output inverters, 0.5u/1u, each with the 10 fF of its match pin
.subckt latch_out y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

xm15 m15    m15_n vdd vss latch_out
xm14 m14    m14_n vdd vss latch_out
xm13 m13    m13_n vdd vss latch_out
xm12 m12    m12_n vdd vss latch_out
xm11 m11    m11_n vdd vss latch_out
xm10 m10    m10_n vdd vss latch_out
xm9  m9     m9_n vdd vss latch_out
xm8  m8     m8_n vdd vss latch_out
xm7  m7     m7_n vdd vss latch_out
xm6  m6     m6_n vdd vss latch_out
xm5  m5     m5_n vdd vss latch_out
xm4  m4     m4_n vdd vss latch_out
xm3  m3     m3_n vdd vss latch_out
xm2  m2     m2_n vdd vss latch_out
xm1  m1     m1_n vdd vss latch_out
xm0  m0_out m0_n vdd vss latch_out

cm15 m15    vss 10f
cm14 m14    vss 10f
cm13 m13    vss 10f
cm12 m12    vss 10f
cm11 m11    vss 10f
cm10 m10    vss 10f
cm9  m9     vss 10f
cm8  m8     vss 10f
cm7  m7     vss 10f
cm6  m6     vss 10f
cm5  m5     vss 10f
cm4  m4     vss 10f
cm3  m3     vss 10f
cm2  m2     vss 10f
cm1  m1     vss 10f
cm0  m0_out vss 10f

* input charge of m0, the most loaded input
vsense m0_out m0 0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 hit a3 a2 a1 a0
+    vdd vss prio_enc
chit hit vss 10f
ca3  a3  vss 10f
ca2  a2  vss 10f
ca1  a1  vss 10f
ca0  a0  vss 10f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) i(vsense) v(m15) v(m14) v(m13) v(m12) v(m11) v(m10) v(m9) v(m8) v(m7) v(m6)
+    v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(hit) v(a3) v(a2) v(a1) v(a0)
tran 10p 35n
let supply = v(vdd)[0]
let v_half = supply / 2

* 16 hit + addr expected after each step
compose expect values 31 16 31 23 19 23 31 24 31 0 28 17 28 0 19 18 19 0 27 26 27
+ 20 27 0 21 21 22 0 29 29 30 0 25 0

let step = 0
let wrong = 0
let worst_ps = 0
foreach bit 15 0 0 7 3 3 7 8 8 15 12 1 1 12 3 2 2 3 11 10 10 4 4 11 5 6 5 6 13 14 13 14 9 9
  let t_from = 1n + step * 1n
  let t_to   = t_from + 0.95n
  meas tran t_in when v(m$bit)=$&v_half cross=1 from=$&t_from to=$&t_to
  let t_valid = t_in

  * last output crossing, only for outputs that change
  foreach out hit a3 a2 a1 a0
    meas tran v_from find v($out) at=$&t_from
    meas tran v_to   find v($out) at=$&t_to
    if (v_from - v_half) * (v_to - v_half) lt 0
      meas tran t_out when v($out)=$&v_half cross=last from=$&t_from to=$&t_to
      if t_out gt t_valid
        let t_valid = t_out
      end
    end
  end
  let step_ps = (t_valid - t_in) * 1e12
  echo step $&step m$bit $&step_ps ps
  if step_ps gt worst_ps
    let worst_ps = step_ps
  end

  * sampled result
  meas tran v_hit find v(hit) at=$&t_to
  meas tran v_a3  find v(a3)  at=$&t_to
  meas tran v_a2  find v(a2)  at=$&t_to
  meas tran v_a1  find v(a1)  at=$&t_to
  meas tran v_a0  find v(a0)  at=$&t_to
  let code = 16 * (v_hit gt v_half) + 8 * (v_a3 gt v_half) + 4 * (v_a2 gt v_half)
  let code = code + 2 * (v_a1 gt v_half) + (v_a0 gt v_half)
  if code ne expect[step]
    let wrong = wrong + 1
    echo step $&step gives $&code, expected $&expect[step]
  end
  let step = step + 1
end

* m0 rises at 2 ns
meas tran m0_charge integ i(vsense) from=1.9n to=2.9n

let enc_delay_ps  = worst_ps
let wrong_outputs = wrong
let m_cin_ff      = m0_charge / supply * 1e15
print enc_delay_ps wrong_outputs m_cin_ff
.endc

.end
