tdc_saff decision, clock-to-q and time offset
* SAFFs 1-8 see a rising and a falling ramp from separate kit inverters.
* SAFFs 9-10 sit behind the tap buffer with a rising tap (odd taps, inp = t),
* SAFFs 11-12 behind one with a falling tap (even taps, inp = c).
* lead<k> moves input k's edge earlier in ps. skew = clock pin minus input crossing.

.param lead1=0 lead2=0 lead3=0 lead4=0 lead5=0 lead6=0 lead7=0 lead8=0 lead9=0 lead10=0 lead11=0 lead12=0
.param tck=1.5n

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* clock, one buffer per four SAFFs like a tree leaf
* a first decision at 0.5 ns sets q = 0, the measured one is at tck
Vck ckin 0 pwl(0 0 0.5n 0 0.52n {vdd} 1n {vdd} 1.02n 0 {tck} 0 {tck+20p} {vdd})
Xckbuf1 clk1 ckin vddd 0 sg13g2_buf_4
Xckbuf2 clk2 ckin vddd 0 sg13g2_buf_4
Xckbuf3 clk3 ckin vddd 0 sg13g2_buf_4

* ramp pairs
Vrise1 rin1 0 pwl(0 0 {tck-lead1*1p} 0 {tck-lead1*1p+20p} {vdd})
Vfall1 fin1 0 pwl(0 {vdd} {tck-lead1*1p} {vdd} {tck-lead1*1p+20p} 0)
Vrise2 rin2 0 pwl(0 0 {tck-lead2*1p} 0 {tck-lead2*1p+20p} {vdd})
Vfall2 fin2 0 pwl(0 {vdd} {tck-lead2*1p} {vdd} {tck-lead2*1p+20p} 0)
Vrise3 rin3 0 pwl(0 0 {tck-lead3*1p} 0 {tck-lead3*1p+20p} {vdd})
Vfall3 fin3 0 pwl(0 {vdd} {tck-lead3*1p} {vdd} {tck-lead3*1p+20p} 0)
Vrise4 rin4 0 pwl(0 0 {tck-lead4*1p} 0 {tck-lead4*1p+20p} {vdd})
Vfall4 fin4 0 pwl(0 {vdd} {tck-lead4*1p} {vdd} {tck-lead4*1p+20p} 0)
Vrise5 rin5 0 pwl(0 0 {tck-lead5*1p} 0 {tck-lead5*1p+20p} {vdd})
Vfall5 fin5 0 pwl(0 {vdd} {tck-lead5*1p} {vdd} {tck-lead5*1p+20p} 0)
Vrise6 rin6 0 pwl(0 0 {tck-lead6*1p} 0 {tck-lead6*1p+20p} {vdd})
Vfall6 fin6 0 pwl(0 {vdd} {tck-lead6*1p} {vdd} {tck-lead6*1p+20p} 0)
Vrise7 rin7 0 pwl(0 0 {tck-lead7*1p} 0 {tck-lead7*1p+20p} {vdd})
Vfall7 fin7 0 pwl(0 {vdd} {tck-lead7*1p} {vdd} {tck-lead7*1p+20p} 0)
Vrise8 rin8 0 pwl(0 0 {tck-lead8*1p} 0 {tck-lead8*1p+20p} {vdd})
Vfall8 fin8 0 pwl(0 {vdd} {tck-lead8*1p} {vdd} {tck-lead8*1p+20p} 0)

Xrd1 rbuf1 rin1 vddd 0 sg13g2_buf_4
Xfd1 fbuf1 fin1 vddd 0 sg13g2_buf_4
Xrd2 rbuf2 rin2 vddd 0 sg13g2_buf_4
Xfd2 fbuf2 fin2 vddd 0 sg13g2_buf_4
Xrd3 rbuf3 rin3 vddd 0 sg13g2_buf_4
Xfd3 fbuf3 fin3 vddd 0 sg13g2_buf_4
Xrd4 rbuf4 rin4 vddd 0 sg13g2_buf_4
Xfd4 fbuf4 fin4 vddd 0 sg13g2_buf_4
Xrd5 rbuf5 rin5 vddd 0 sg13g2_buf_4
Xfd5 fbuf5 fin5 vddd 0 sg13g2_buf_4
Xrd6 rbuf6 rin6 vddd 0 sg13g2_buf_4
Xfd6 fbuf6 fin6 vddd 0 sg13g2_buf_4
Xrd7 rbuf7 rin7 vddd 0 sg13g2_buf_4
Xfd7 fbuf7 fin7 vddd 0 sg13g2_buf_4
Xrd8 rbuf8 rin8 vddd 0 sg13g2_buf_4
Xfd8 fbuf8 fin8 vddd 0 sg13g2_buf_4

Xn1 n1 rbuf1 vdd 0 sg13g2_inv_1
Xp1 p1 fbuf1 vdd 0 sg13g2_inv_1
Xn2 n2 rbuf2 vdd 0 sg13g2_inv_1
Xp2 p2 fbuf2 vdd 0 sg13g2_inv_1
Xn3 n3 rbuf3 vdd 0 sg13g2_inv_1
Xp3 p3 fbuf3 vdd 0 sg13g2_inv_1
Xn4 n4 rbuf4 vdd 0 sg13g2_inv_1
Xp4 p4 fbuf4 vdd 0 sg13g2_inv_1
Xn5 n5 rbuf5 vdd 0 sg13g2_inv_1
Xp5 p5 fbuf5 vdd 0 sg13g2_inv_1
Xn6 n6 rbuf6 vdd 0 sg13g2_inv_1
Xp6 p6 fbuf6 vdd 0 sg13g2_inv_1
Xn7 n7 rbuf7 vdd 0 sg13g2_inv_1
Xp7 p7 fbuf7 vdd 0 sg13g2_inv_1
Xn8 n8 rbuf8 vdd 0 sg13g2_inv_1
Xp8 p8 fbuf8 vdd 0 sg13g2_inv_1

* tap buffers, rising taps then falling taps
Vtap9 tin9 0 pwl(0 0 {tck-lead9*1p} 0 {tck-lead9*1p+20p} {vdd})
Vtap10 tin10 0 pwl(0 0 {tck-lead10*1p} 0 {tck-lead10*1p+20p} {vdd})
Vtap11 tin11 0 pwl(0 {vdd} {tck-lead11*1p} {vdd} {tck-lead11*1p+20p} 0)
Vtap12 tin12 0 pwl(0 {vdd} {tck-lead12*1p} {vdd} {tck-lead12*1p+20p} 0)

Xtd9 tap9 tin9 vddd 0 sg13g2_buf_4
Xtd10 tap10 tin10 vddd 0 sg13g2_buf_4
Xtd11 tap11 tin11 vddd 0 sg13g2_buf_4
Xtd12 tap12 tin12 vddd 0 sg13g2_buf_4
Xtb9 tap9 t9 c9 vdd 0 tdc_tap_buffer
Xtb10 tap10 t10 c10 vdd 0 tdc_tap_buffer
Xtb11 tap11 t11 c11 vdd 0 tdc_tap_buffer
Xtb12 tap12 t12 c12 vdd 0 tdc_tap_buffer

* SAFFs, inp rises and inn falls in every one
Xs1 clk1 p1 n1 q1 qb1 vdd 0 tdc_saff
Xs2 clk1 p2 n2 q2 qb2 vdd 0 tdc_saff
Xs3 clk1 p3 n3 q3 qb3 vdd 0 tdc_saff
Xs4 clk1 p4 n4 q4 qb4 vdd 0 tdc_saff
Xs5 clk2 p5 n5 q5 qb5 vdd 0 tdc_saff
Xs6 clk2 p6 n6 q6 qb6 vdd 0 tdc_saff
Xs7 clk2 p7 n7 q7 qb7 vdd 0 tdc_saff
Xs8 clk2 p8 n8 q8 qb8 vdd 0 tdc_saff
Xs9 clk3 t9 c9 q9 qb9 vdd 0 tdc_saff
Xs10 clk3 t10 c10 q10 qb10 vdd 0 tdc_saff
Xs11 clk3 c11 t11 q11 qb11 vdd 0 tdc_saff
Xs12 clk3 c12 t12 q12 qb12 vdd 0 tdc_saff

* q loads, kit flip-flop D inputs
Xf1 fq1 fqb1 0 q1 vdd vdd 0 sg13g2_dfrbp_1
Xf2 fq2 fqb2 0 q2 vdd vdd 0 sg13g2_dfrbp_1
Xf3 fq3 fqb3 0 q3 vdd vdd 0 sg13g2_dfrbp_1
Xf4 fq4 fqb4 0 q4 vdd vdd 0 sg13g2_dfrbp_1
Xf5 fq5 fqb5 0 q5 vdd vdd 0 sg13g2_dfrbp_1
Xf6 fq6 fqb6 0 q6 vdd vdd 0 sg13g2_dfrbp_1
Xf7 fq7 fqb7 0 q7 vdd vdd 0 sg13g2_dfrbp_1
Xf8 fq8 fqb8 0 q8 vdd vdd 0 sg13g2_dfrbp_1
Xf9 fq9 fqb9 0 q9 vdd vdd 0 sg13g2_dfrbp_1
Xf10 fq10 fqb10 0 q10 vdd vdd 0 sg13g2_dfrbp_1
Xf11 fq11 fqb11 0 q11 vdd vdd 0 sg13g2_dfrbp_1
Xf12 fq12 fqb12 0 q12 vdd vdd 0 sg13g2_dfrbp_1

* start with q = 1, so the first decision also gives the falling clock-to-q
.ic v(q1)={vdd} v(q2)={vdd} v(q3)={vdd} v(q4)={vdd} v(q5)={vdd} v(q6)={vdd}
+ v(q7)={vdd} v(q8)={vdd} v(q9)={vdd} v(q10)={vdd} v(q11)={vdd} v(q12)={vdd}
+ v(qb1)=0 v(qb2)=0 v(qb3)=0 v(qb4)=0 v(qb5)=0 v(qb6)=0 v(qb7)=0 v(qb8)=0 v(qb9)=0 v(qb10)=0 v(qb11)=0 v(qb12)=0

.option method=gear reltol=1e-4
.tran 1p 2.1n 0 10p

.control
set num_threads=1
save half clk1 clk2 clk3 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 n1 p1 n2 p2 n3 p3 n4 p4 n5 p5 n6 p6 n7 p7 n8 p8 c9 t9 c10 t10 c11 t11 c12 t12

* state lives in the const plot, every run's plot is destroyed after use
let lead = unitvec(12) * 0
let cal = unitvec(12) * 0
let target = unitvec(12) * 0
let bit = unitvec(12) * 0
let lo = unitvec(12) * (-100)
let hi = unitvec(12) * 100
let passes = 0
let decisions = 0
let fall_max = 0
let rise_max = 0
let mid = 0

* inputs per SAFF
set plus = ( p1 p2 p3 p4 p5 p6 p7 p8 t9 t10 c11 c12 )
set minus = ( n1 n2 n3 n4 n5 n6 n7 n8 c9 c10 t11 t12 )

* calibrate skew against lead at lead = 0
run
let mid = v(half)[0]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let clock = floor(($k - 1) / 4) + 1
  meas tran tclk when v(clk$&clock)=$&mid rise=2
  meas tran tcross when v($plus[$k])=v($minus[$k]) cross=1
  let idx = $k - 1
  let cal[idx] = (tclk - tcross) * 1e12 - lead[idx]
end
destroy all

* settled inputs, clock-to-q both ways
let target = unitvec(12) * 100
let lead = target - cal
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let idx = $k - 1
  let value = lead[idx]
  alterparam lead$k = $&value
end
reset
run
let mid = v(half)[0]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let clock = floor(($k - 1) / 4) + 1
  meas tran tclk0 when v(clk$&clock)=$&mid rise=1
  meas tran tclk when v(clk$&clock)=$&mid rise=2
  meas tran tqf when v(q$k)=$&mid fall=1
  meas tran tqr when v(q$k)=$&mid rise=1
  let fall_max = max(fall_max, tqf - tclk0)
  let rise_max = max(rise_max, tqr - tclk)
end
destroy all
let clk_to_q_fall = fall_max * 1e12
let clk_to_q_rise = rise_max * 1e12
echo "clk_to_q_fall_ps = $&clk_to_q_fall"
echo "clk_to_q_rise_ps = $&clk_to_q_rise"

* decisions 5 ps either side of the clock
foreach side 5 -5
  let target = unitvec(12) * $side
  let lead = target - cal
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let idx = $k - 1
    let value = lead[idx]
    alterparam lead$k = $&value
  end
  reset
  run
  let mid = v(half)[0]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    meas tran qend find v(q$k) at=2n
    let decisions = decisions + 1
    let passes = passes + ((qend gt mid) eq ($side gt 0))
  end
  destroy all
end
echo "decisions = $&decisions"
echo "decision_passes = $&passes"

* bisection of the flip point, 12 steps over +-100 ps
repeat 12
  let target = (lo + hi) / 2
  let lead = target - cal
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let idx = $k - 1
    let value = lead[idx]
    alterparam lead$k = $&value
  end
  reset
  run
  let mid = v(half)[0]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let idx = $k - 1
    meas tran qend find v(q$k) at=2n
    let bit[idx] = qend gt mid
  end
  destroy all
  let hi = bit * target + (1 - bit) * hi
  let lo = bit * lo + (1 - bit) * target
end
let offset = (lo + hi) / 2
print offset

* ramps give the statistics, tap buffers the odd and even shift
let ramp = offset[0,7]
let offset_mean = mean(ramp)
let offset_sd = sqrt(mean((ramp - offset_mean) ^ 2) * 8 / 7)
let offset_odd = (offset[8] + offset[9]) / 2
let offset_even = (offset[10] + offset[11]) / 2
echo "offset_mean_ps = $&offset_mean"
echo "offset_sd_ps = $&offset_sd"
echo "offset_odd_ps = $&offset_odd"
echo "offset_even_ps = $&offset_even"

* flip points within 5 ps of the common one
let aperture_passes = mean(abs(offset - offset_mean) lt 5) * 12
echo "aperture_passes = $&aperture_passes"
.endc
.end
