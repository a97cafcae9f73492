* sweep analysis, shared by sweep.sp and sweep_forced.sp
.include core_bench.inc

.option method=trap reltol=1e-3 trtol=1
.tran 0.5n 372n

.control
set num_threads=1
save start_pin stop_pin cls1 cls0 half q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
save xcore.t1 xcore.c1 xcore.t2 xcore.c2 xcore.t3 xcore.c3 xcore.t4 xcore.c4 xcore.t5 xcore.c5 xcore.t6 xcore.c6 xcore.t7 xcore.c7 xcore.t8 xcore.c8 xcore.t9 xcore.c9 xcore.t10 xcore.c10 xcore.t11 xcore.c11 xcore.t12 xcore.c12 xcore.t13 xcore.c13 xcore.t14 xcore.c14 xcore.t15 xcore.c15 xcore.t16 xcore.c16 xcore.t17 xcore.c17 xcore.t18 xcore.c18 xcore.t19 xcore.c19 xcore.t20 xcore.c20 xcore.t21 xcore.c21 xcore.t22 xcore.c22 xcore.t23 xcore.c23 xcore.t24 xcore.c24 xcore.t25 xcore.c25 xcore.t26 xcore.c26 xcore.t27 xcore.c27 xcore.t28 xcore.c28 xcore.t29 xcore.c29 xcore.t30 xcore.c30 xcore.t31 xcore.c31
save xcore.ck0 xcore.ck1 xcore.ck2 xcore.ck3 xcore.ck4 xcore.ck5 xcore.ck6 xcore.ck7
run
let mid = v(half)[0]

* every conversion: start and stop pin edges, each tap buffer crossing and SAFF clock arrival
let j = 0
while j < 32
  let edge = j + 1
  meas tran t_on when v(start_pin)=$&mid rise=$&edge
  meas tran t_off when v(stop_pin)=$&mid rise=$&edge
  let skew = t_off - t_on
  let sample = t_on + 6n
  echo "probe on $&j $&t_on"
  echo "probe off $&j $&t_off"
  echo "probe skew $&j $&skew"
  echo "probe sample $&j $&sample"
  let k = 1
  while k < 32
    meas tran t_tap when v(xcore.t$&k)=v(xcore.c$&k) cross=1 from=$&t_on
    let leaf = floor((k - 1) / 4)
    meas tran t_clock when v(xcore.ck$&leaf)=$&mid rise=1 from=$&t_off
    echo "probe tap $&j $&k $&t_tap"
    echo "probe clock $&j $&k $&t_clock"
    let k = k + 1
  end
  let j = j + 1
end

* class held after capture
meas tran cls_high find v(cls1) at=360n
meas tran cls_low find v(cls0) at=360n
let class_read = (cls_high gt mid) + (cls_low gt mid)
echo "class_read = $&class_read"

* q bits for the post script
linearize q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
set wr_singlescale
set wr_vecnames
wrdata q_bits.txt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
.endc
.end
