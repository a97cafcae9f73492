anktdc delay line alone, from the start replica, SAFF loads in precharge
.include ../cells/tdc_inbuf.spice
.include ../cells/tdc_start_replica.spice
.include ../cells/tdc_saff.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}
Vck_low ck_low 0 0

* legs from the corner's class: en3 for typical and slow, en4 for slow
Ven3 en3 0 {vdd * min(expected_class, 1)}
Ven3_b en3_b 0 {vdd * (1 - min(expected_class, 1))}
Ven4 en4 0 {vdd * max(expected_class - 1, 0)}
Ven4_b en4_b 0 {vdd * (1 - max(expected_class - 1, 0))}

* two start edges 10 ns apart; the second is timed, clear of the first edge after idle
Vstart start_src 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
Xdrv start_pin start_src vddd 0 sg13g2_buf_4
Xbuf start_pin start_i vdd 0 tdc_inbuf
Xreplica start_i start_r vdd 0 tdc_start_replica

Xline start_r
+ t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7
+ t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15
+ t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23
+ t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
+ td cd en3 en3_b en4 en4_b vdd 0 tdc_delay_line

* SAFF inputs on every tap, clocks low
Xload0 ck_low t0 c0 q0 qb0 vdd 0 tdc_saff
Xload1 ck_low t1 c1 q1 qb1 vdd 0 tdc_saff
Xload2 ck_low t2 c2 q2 qb2 vdd 0 tdc_saff
Xload3 ck_low t3 c3 q3 qb3 vdd 0 tdc_saff
Xload4 ck_low t4 c4 q4 qb4 vdd 0 tdc_saff
Xload5 ck_low t5 c5 q5 qb5 vdd 0 tdc_saff
Xload6 ck_low t6 c6 q6 qb6 vdd 0 tdc_saff
Xload7 ck_low t7 c7 q7 qb7 vdd 0 tdc_saff
Xload8 ck_low t8 c8 q8 qb8 vdd 0 tdc_saff
Xload9 ck_low t9 c9 q9 qb9 vdd 0 tdc_saff
Xload10 ck_low t10 c10 q10 qb10 vdd 0 tdc_saff
Xload11 ck_low t11 c11 q11 qb11 vdd 0 tdc_saff
Xload12 ck_low t12 c12 q12 qb12 vdd 0 tdc_saff
Xload13 ck_low t13 c13 q13 qb13 vdd 0 tdc_saff
Xload14 ck_low t14 c14 q14 qb14 vdd 0 tdc_saff
Xload15 ck_low t15 c15 q15 qb15 vdd 0 tdc_saff
Xload16 ck_low t16 c16 q16 qb16 vdd 0 tdc_saff
Xload17 ck_low t17 c17 q17 qb17 vdd 0 tdc_saff
Xload18 ck_low t18 c18 q18 qb18 vdd 0 tdc_saff
Xload19 ck_low t19 c19 q19 qb19 vdd 0 tdc_saff
Xload20 ck_low t20 c20 q20 qb20 vdd 0 tdc_saff
Xload21 ck_low t21 c21 q21 qb21 vdd 0 tdc_saff
Xload22 ck_low t22 c22 q22 qb22 vdd 0 tdc_saff
Xload23 ck_low t23 c23 q23 qb23 vdd 0 tdc_saff
Xload24 ck_low t24 c24 q24 qb24 vdd 0 tdc_saff
Xload25 ck_low t25 c25 q25 qb25 vdd 0 tdc_saff
Xload26 ck_low t26 c26 q26 qb26 vdd 0 tdc_saff
Xload27 ck_low t27 c27 q27 qb27 vdd 0 tdc_saff
Xload28 ck_low t28 c28 q28 qb28 vdd 0 tdc_saff
Xload29 ck_low t29 c29 q29 qb29 vdd 0 tdc_saff
Xload30 ck_low t30 c30 q30 qb30 vdd 0 tdc_saff
Xload31 ck_low t31 c31 q31 qb31 vdd 0 tdc_saff
Xloadd ck_low td cd qd qbd vdd 0 tdc_saff

.option method=trap reltol=1e-3 trtol=1
.tran 10p 14n
.control
set num_threads=1
save start_pin half t1 c1 t31 c31
run
let mid = v(half)[0]
meas tran t_start when v(start_pin)=$&mid rise=2
meas tran t_first when v(t1)=v(c1) cross=1 from=$&t_start
meas tran t_last when v(t31)=v(c31) cross=1 from=$&t_start
let lsb_ps = (t_last - t_first) / 30 * 1e12
let tap1_ps = (t_first - t_start) * 1e12
echo "lsb_ps = $&lsb_ps"
echo "tap1_ps = $&tap1_ps"
.endc
.end
