* sweep analysis, shared by sweep.sp, sweep_forced.sp and the design sweeps
.include core_bench.inc

Bconversions conversions 0 V={conversions}
Bfine fine 0 V={fine_conversions}
Blead lead 0 V={lead_in}
* switch turns positive half a nanosecond before the first accurate conversion, never without one
Bswitch switch 0 V={(time - (lead_in - 0.5n + conversions * 10n)) * fine_conversions}
* The run ends 3.5 ns into the last accurate conversion, once its SAFF clocks have risen.
.tran 0.5n {lead_in + (conversions + fine_conversions) * 10n - min(fine_conversions, 1) * 6.5n} 0 {max_step}

.control
set num_threads=1
save start_pin stop_pin cls1 cls0 half conversions fine lead switch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
save xcore.xconv.t1 xcore.xconv.c1 xcore.xconv.t2 xcore.xconv.c2 xcore.xconv.t3 xcore.xconv.c3 xcore.xconv.t4 xcore.xconv.c4 xcore.xconv.t5 xcore.xconv.c5 xcore.xconv.t6 xcore.xconv.c6 xcore.xconv.t7 xcore.xconv.c7 xcore.xconv.t8 xcore.xconv.c8 xcore.xconv.t9 xcore.xconv.c9 xcore.xconv.t10 xcore.xconv.c10 xcore.xconv.t11 xcore.xconv.c11 xcore.xconv.t12 xcore.xconv.c12 xcore.xconv.t13 xcore.xconv.c13 xcore.xconv.t14 xcore.xconv.c14 xcore.xconv.t15 xcore.xconv.c15 xcore.xconv.t16 xcore.xconv.c16 xcore.xconv.t17 xcore.xconv.c17 xcore.xconv.t18 xcore.xconv.c18 xcore.xconv.t19 xcore.xconv.c19 xcore.xconv.t20 xcore.xconv.c20 xcore.xconv.t21 xcore.xconv.c21 xcore.xconv.t22 xcore.xconv.c22 xcore.xconv.t23 xcore.xconv.c23 xcore.xconv.t24 xcore.xconv.c24 xcore.xconv.t25 xcore.xconv.c25 xcore.xconv.t26 xcore.xconv.c26 xcore.xconv.t27 xcore.xconv.c27 xcore.xconv.t28 xcore.xconv.c28 xcore.xconv.t29 xcore.xconv.c29 xcore.xconv.t30 xcore.xconv.c30 xcore.xconv.t31 xcore.xconv.c31
save xcore.xconv.xsampler.ck0 xcore.xconv.xsampler.ck1 xcore.xconv.xsampler.ck2 xcore.xconv.xsampler.ck3 xcore.xconv.xsampler.ck4 xcore.xconv.xsampler.ck5 xcore.xconv.xsampler.ck6 xcore.xconv.xsampler.ck7
* Codes come from the loose settings of the header, which read the line about 1 % slow but give
* the same codes. Half a nanosecond before the start edge after the last of them, the same
* transient goes on at accurate settings for the fine conversions, which give the delays. Their
* probes are tagged fine. A resume after a finished run would start the run again, so it waits
* for the stop.
stop when v(switch) > 0
run
if v(fine)[0] gt 0.5
  delete all
  option reltol=5e-4 trtol=0.5
  resume
end

let mid = v(half)[0]
let first = 0
let count = floor(v(conversions)[0] + 0.5)
set tag = ""
set pass = 0
while $pass < 2
  if $pass = 1
    let first = count
    let count = floor(v(fine)[0] + 0.5)
    set tag = _fine
  end

  * every conversion: start and stop pin edges, each tap buffer crossing and SAFF clock arrival
  let j = 0
  while j < count
    let edge = first + j + 1
    meas tran t_on when v(start_pin)=$&mid rise=$&edge
    meas tran t_off when v(stop_pin)=$&mid rise=$&edge
    let skew = t_off - t_on
    let sample = t_on + 6n
    echo "probe on$tag $&j $&t_on"
    echo "probe off$tag $&j $&t_off"
    echo "probe skew$tag $&j $&skew"
    echo "probe sample$tag $&j $&sample"
    let k = 1
    while k < 32
      meas tran t_tap when v(xcore.xconv.t$&k)=v(xcore.xconv.c$&k) cross=1 from=$&t_on
      let leaf = floor((k - 1) / 4)
      meas tran t_clock when v(xcore.xconv.xsampler.ck$&leaf)=$&mid rise=1 from=$&t_off
      echo "probe tap$tag $&j $&k $&t_tap"
      echo "probe clock$tag $&j $&k $&t_clock"
      let k = k + 1
    end
    if $pass = 0
      let valid = t_off + 1n
      let bit = 0
      while bit < 31
        meas tran q_valid find v(q$&bit) at=$&valid
        echo "probe valid $&j $&bit $&q_valid"
        let bit = bit + 1
      end
    end
    let j = j + 1
  end

  if $pass = 0
    * class held after capture
    let held = v(lead)[0] + count * 10n - 2n
    meas tran cls_high find v(cls1) at=$&held
    meas tran cls_low find v(cls0) at=$&held
    let class_read = (cls_high gt mid) + (cls_low gt mid)
    echo "class_read = $&class_read"
  end
  let next = $pass + 1
  set pass = "$&next"
end

* q bits for the post script
linearize q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
set wr_singlescale
set wr_vecnames
wrdata q_bits.txt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
.endc
.end
