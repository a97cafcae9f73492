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
* The sampler column is drawn apart from the line, so its input wiring is an estimate here.
.subckt saff_load clk inp inn vdd vss
Xsaff clk inp inn q qb vdd vss tdc_saff
Cw_inp inp vss 0.48f $ sampler input wiring, as extracted
Cw_inn inn vss 0.48f $ sampler input wiring, as extracted
.ends saff_load

Xload0 ck_low t0 c0 vdd 0 saff_load
Xload1 ck_low t1 c1 vdd 0 saff_load
Xload2 ck_low t2 c2 vdd 0 saff_load
Xload3 ck_low t3 c3 vdd 0 saff_load
Xload4 ck_low t4 c4 vdd 0 saff_load
Xload5 ck_low t5 c5 vdd 0 saff_load
Xload6 ck_low t6 c6 vdd 0 saff_load
Xload7 ck_low t7 c7 vdd 0 saff_load
Xload8 ck_low t8 c8 vdd 0 saff_load
Xload9 ck_low t9 c9 vdd 0 saff_load
Xload10 ck_low t10 c10 vdd 0 saff_load
Xload11 ck_low t11 c11 vdd 0 saff_load
Xload12 ck_low t12 c12 vdd 0 saff_load
Xload13 ck_low t13 c13 vdd 0 saff_load
Xload14 ck_low t14 c14 vdd 0 saff_load
Xload15 ck_low t15 c15 vdd 0 saff_load
Xload16 ck_low t16 c16 vdd 0 saff_load
Xload17 ck_low t17 c17 vdd 0 saff_load
Xload18 ck_low t18 c18 vdd 0 saff_load
Xload19 ck_low t19 c19 vdd 0 saff_load
Xload20 ck_low t20 c20 vdd 0 saff_load
Xload21 ck_low t21 c21 vdd 0 saff_load
Xload22 ck_low t22 c22 vdd 0 saff_load
Xload23 ck_low t23 c23 vdd 0 saff_load
Xload24 ck_low t24 c24 vdd 0 saff_load
Xload25 ck_low t25 c25 vdd 0 saff_load
Xload26 ck_low t26 c26 vdd 0 saff_load
Xload27 ck_low t27 c27 vdd 0 saff_load
Xload28 ck_low t28 c28 vdd 0 saff_load
Xload29 ck_low t29 c29 vdd 0 saff_load
Xload30 ck_low t30 c30 vdd 0 saff_load
Xload31 ck_low t31 c31 vdd 0 saff_load
Xloadd ck_low td cd vdd 0 saff_load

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
