anktdc delay chain with tap loads, input buffer and start replica

* supplies
Vdd_line vdd_line 0 {vdd}
Vdd_in vdd_in 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* leg enables, 3 legs unless altered
.param on3=1 on4=0
Ven3 en3 0 {on3*vdd}
Ven3_b en3_b 0 {(1-on3)*vdd}
Ven4 en4 0 {on4*vdd}
Ven4_b en4_b 0 {(1-on4)*vdd}

* start, two conversions 10 ns apart
Vsrc src 0 pwl(0 0 1n 0 1.02n {vdd} 4n {vdd} 4.02n 0 11n 0 11.02n {vdd})
Xdrv start src vddd 0 sg13g2_buf_4
Xinbuf start start_buf vdd_in 0 tdc_inbuf
Xreplica start_buf line_in vdd_in 0 tdc_start_replica

* line with its tap buffers, SAFF input loads
Xline line_in
+ t_tap0 c_tap0 t_tap1 c_tap1 t_tap2 c_tap2 t_tap3 c_tap3 t_tap4 c_tap4 t_tap5 c_tap5 t_tap6 c_tap6 t_tap7 c_tap7
+ t_tap8 c_tap8 t_tap9 c_tap9 t_tap10 c_tap10 t_tap11 c_tap11 t_tap12 c_tap12 t_tap13 c_tap13 t_tap14 c_tap14 t_tap15 c_tap15
+ t_tap16 c_tap16 t_tap17 c_tap17 t_tap18 c_tap18 t_tap19 c_tap19 t_tap20 c_tap20 t_tap21 c_tap21 t_tap22 c_tap22 t_tap23 c_tap23
+ t_tap24 c_tap24 t_tap25 c_tap25 t_tap26 c_tap26 t_tap27 c_tap27 t_tap28 c_tap28 t_tap29 c_tap29 t_tap30 c_tap30 t_tap31 c_tap31
+ t_tapd c_tapd en3 en3_b en4 en4_b vdd_line 0 tdc_delay_line
Csaff_t_tap0 t_tap0 0 1.5f
Csaff_c_tap0 c_tap0 0 1.5f
Csaff_t_tap1 t_tap1 0 1.5f
Csaff_c_tap1 c_tap1 0 1.5f
Csaff_t_tap2 t_tap2 0 1.5f
Csaff_c_tap2 c_tap2 0 1.5f
Csaff_t_tap3 t_tap3 0 1.5f
Csaff_c_tap3 c_tap3 0 1.5f
Csaff_t_tap4 t_tap4 0 1.5f
Csaff_c_tap4 c_tap4 0 1.5f
Csaff_t_tap5 t_tap5 0 1.5f
Csaff_c_tap5 c_tap5 0 1.5f
Csaff_t_tap6 t_tap6 0 1.5f
Csaff_c_tap6 c_tap6 0 1.5f
Csaff_t_tap7 t_tap7 0 1.5f
Csaff_c_tap7 c_tap7 0 1.5f
Csaff_t_tap8 t_tap8 0 1.5f
Csaff_c_tap8 c_tap8 0 1.5f
Csaff_t_tap9 t_tap9 0 1.5f
Csaff_c_tap9 c_tap9 0 1.5f
Csaff_t_tap10 t_tap10 0 1.5f
Csaff_c_tap10 c_tap10 0 1.5f
Csaff_t_tap11 t_tap11 0 1.5f
Csaff_c_tap11 c_tap11 0 1.5f
Csaff_t_tap12 t_tap12 0 1.5f
Csaff_c_tap12 c_tap12 0 1.5f
Csaff_t_tap13 t_tap13 0 1.5f
Csaff_c_tap13 c_tap13 0 1.5f
Csaff_t_tap14 t_tap14 0 1.5f
Csaff_c_tap14 c_tap14 0 1.5f
Csaff_t_tap15 t_tap15 0 1.5f
Csaff_c_tap15 c_tap15 0 1.5f
Csaff_t_tap16 t_tap16 0 1.5f
Csaff_c_tap16 c_tap16 0 1.5f
Csaff_t_tap17 t_tap17 0 1.5f
Csaff_c_tap17 c_tap17 0 1.5f
Csaff_t_tap18 t_tap18 0 1.5f
Csaff_c_tap18 c_tap18 0 1.5f
Csaff_t_tap19 t_tap19 0 1.5f
Csaff_c_tap19 c_tap19 0 1.5f
Csaff_t_tap20 t_tap20 0 1.5f
Csaff_c_tap20 c_tap20 0 1.5f
Csaff_t_tap21 t_tap21 0 1.5f
Csaff_c_tap21 c_tap21 0 1.5f
Csaff_t_tap22 t_tap22 0 1.5f
Csaff_c_tap22 c_tap22 0 1.5f
Csaff_t_tap23 t_tap23 0 1.5f
Csaff_c_tap23 c_tap23 0 1.5f
Csaff_t_tap24 t_tap24 0 1.5f
Csaff_c_tap24 c_tap24 0 1.5f
Csaff_t_tap25 t_tap25 0 1.5f
Csaff_c_tap25 c_tap25 0 1.5f
Csaff_t_tap26 t_tap26 0 1.5f
Csaff_c_tap26 c_tap26 0 1.5f
Csaff_t_tap27 t_tap27 0 1.5f
Csaff_c_tap27 c_tap27 0 1.5f
Csaff_t_tap28 t_tap28 0 1.5f
Csaff_c_tap28 c_tap28 0 1.5f
Csaff_t_tap29 t_tap29 0 1.5f
Csaff_c_tap29 c_tap29 0 1.5f
Csaff_t_tap30 t_tap30 0 1.5f
Csaff_c_tap30 c_tap30 0 1.5f
Csaff_t_tap31 t_tap31 0 1.5f
Csaff_c_tap31 c_tap31 0 1.5f
Csaff_t_tapd t_tapd 0 1.5f
Csaff_c_tapd c_tapd 0 1.5f

* input capacitance probe, ideal ramp into a second buffer
Vprobe probe 0 pwl(0 0 1n 0 1.02n {vdd})
Xinbuf_probe probe probe_out vdd_in 0 tdc_inbuf
Xreplica_probe probe_out probe_rep vdd_in 0 tdc_start_replica

.option method=gear reltol=1e-4
.tran 5p 15.5n

.control
set num_threads=1
save start start_buf line_in half c_tap1 t_tap1
+ xline.tap0 xline.tap1 xline.tap2 xline.tap3 xline.tap4 xline.tap5 xline.tap6 xline.tap7 xline.tap8 xline.tap9 xline.tap10 xline.tap11 xline.tap12 xline.tap13 xline.tap14 xline.tap15 xline.tap16 xline.tap17 xline.tap18 xline.tap19 xline.tap20 xline.tap21 xline.tap22 xline.tap23 xline.tap24 xline.tap25 xline.tap26 xline.tap27 xline.tap28 xline.tap29 xline.tap30 xline.tap31
+ i(Vdd_line) i(Vdd_in) i(Vprobe)

* 2 legs
alterparam on3=0
alterparam on4=0
reset
run
let mid = v(half)[0]
let supply = v(half)[0]*2
meas tran t0 when v(xline.tap0)=$&mid cross=3
meas tran t1 when v(xline.tap1)=$&mid cross=3
meas tran t2 when v(xline.tap2)=$&mid cross=3
meas tran t3 when v(xline.tap3)=$&mid cross=3
meas tran t4 when v(xline.tap4)=$&mid cross=3
meas tran t5 when v(xline.tap5)=$&mid cross=3
meas tran t6 when v(xline.tap6)=$&mid cross=3
meas tran t7 when v(xline.tap7)=$&mid cross=3
meas tran t8 when v(xline.tap8)=$&mid cross=3
meas tran t9 when v(xline.tap9)=$&mid cross=3
meas tran t10 when v(xline.tap10)=$&mid cross=3
meas tran t11 when v(xline.tap11)=$&mid cross=3
meas tran t12 when v(xline.tap12)=$&mid cross=3
meas tran t13 when v(xline.tap13)=$&mid cross=3
meas tran t14 when v(xline.tap14)=$&mid cross=3
meas tran t15 when v(xline.tap15)=$&mid cross=3
meas tran t16 when v(xline.tap16)=$&mid cross=3
meas tran t17 when v(xline.tap17)=$&mid cross=3
meas tran t18 when v(xline.tap18)=$&mid cross=3
meas tran t19 when v(xline.tap19)=$&mid cross=3
meas tran t20 when v(xline.tap20)=$&mid cross=3
meas tran t21 when v(xline.tap21)=$&mid cross=3
meas tran t22 when v(xline.tap22)=$&mid cross=3
meas tran t23 when v(xline.tap23)=$&mid cross=3
meas tran t24 when v(xline.tap24)=$&mid cross=3
meas tran t25 when v(xline.tap25)=$&mid cross=3
meas tran t26 when v(xline.tap26)=$&mid cross=3
meas tran t27 when v(xline.tap27)=$&mid cross=3
meas tran t28 when v(xline.tap28)=$&mid cross=3
meas tran t29 when v(xline.tap29)=$&mid cross=3
meas tran t30 when v(xline.tap30)=$&mid cross=3
meas tran t31 when v(xline.tap31)=$&mid cross=3
meas tran t1f when v(xline.tap1)=$&mid cross=1
meas tran t31f when v(xline.tap31)=$&mid cross=1
let line = (t31 - t1)*1e12
let cell = line/30
let rise = (t1 - t0 + t3 - t2 + t5 - t4 + t7 - t6 + t9 - t8 + t11 - t10 + t13 - t12 + t15 - t14 + t17 - t16 + t19 - t18 + t21 - t20 + t23 - t22 + t25 - t24 + t27 - t26 + t29 - t28 + t31 - t30)/16e-12
let fall = (t2 - t1 + t4 - t3 + t6 - t5 + t8 - t7 + t10 - t9 + t12 - t11 + t14 - t13 + t16 - t15 + t18 - t17 + t20 - t19 + t22 - t21 + t24 - t23 + t26 - t25 + t28 - t27 + t30 - t29)/15e-12
let first = (t31f - t1f)*1e12
meas tran q_line integ i(Vdd_line) from=1n to=11n
let line_uw = -q_line*supply/10e-9*1e6
echo "cell_ps_legs2 = $&cell"
echo "cell_rise_ps_legs2 = $&rise"
echo "cell_fall_ps_legs2 = $&fall"
echo "line_ps_legs2 = $&line"
echo "line_first_ps_legs2 = $&first"
echo "line_uw_legs2 = $&line_uw"

* 3 legs
alterparam on3=1
alterparam on4=0
reset
run
let mid = v(half)[0]
let supply = v(half)[0]*2
meas tran t0 when v(xline.tap0)=$&mid cross=3
meas tran t1 when v(xline.tap1)=$&mid cross=3
meas tran t2 when v(xline.tap2)=$&mid cross=3
meas tran t3 when v(xline.tap3)=$&mid cross=3
meas tran t4 when v(xline.tap4)=$&mid cross=3
meas tran t5 when v(xline.tap5)=$&mid cross=3
meas tran t6 when v(xline.tap6)=$&mid cross=3
meas tran t7 when v(xline.tap7)=$&mid cross=3
meas tran t8 when v(xline.tap8)=$&mid cross=3
meas tran t9 when v(xline.tap9)=$&mid cross=3
meas tran t10 when v(xline.tap10)=$&mid cross=3
meas tran t11 when v(xline.tap11)=$&mid cross=3
meas tran t12 when v(xline.tap12)=$&mid cross=3
meas tran t13 when v(xline.tap13)=$&mid cross=3
meas tran t14 when v(xline.tap14)=$&mid cross=3
meas tran t15 when v(xline.tap15)=$&mid cross=3
meas tran t16 when v(xline.tap16)=$&mid cross=3
meas tran t17 when v(xline.tap17)=$&mid cross=3
meas tran t18 when v(xline.tap18)=$&mid cross=3
meas tran t19 when v(xline.tap19)=$&mid cross=3
meas tran t20 when v(xline.tap20)=$&mid cross=3
meas tran t21 when v(xline.tap21)=$&mid cross=3
meas tran t22 when v(xline.tap22)=$&mid cross=3
meas tran t23 when v(xline.tap23)=$&mid cross=3
meas tran t24 when v(xline.tap24)=$&mid cross=3
meas tran t25 when v(xline.tap25)=$&mid cross=3
meas tran t26 when v(xline.tap26)=$&mid cross=3
meas tran t27 when v(xline.tap27)=$&mid cross=3
meas tran t28 when v(xline.tap28)=$&mid cross=3
meas tran t29 when v(xline.tap29)=$&mid cross=3
meas tran t30 when v(xline.tap30)=$&mid cross=3
meas tran t31 when v(xline.tap31)=$&mid cross=3
meas tran t1f when v(xline.tap1)=$&mid cross=1
meas tran t31f when v(xline.tap31)=$&mid cross=1
let line = (t31 - t1)*1e12
let cell = line/30
let rise = (t1 - t0 + t3 - t2 + t5 - t4 + t7 - t6 + t9 - t8 + t11 - t10 + t13 - t12 + t15 - t14 + t17 - t16 + t19 - t18 + t21 - t20 + t23 - t22 + t25 - t24 + t27 - t26 + t29 - t28 + t31 - t30)/16e-12
let fall = (t2 - t1 + t4 - t3 + t6 - t5 + t8 - t7 + t10 - t9 + t12 - t11 + t14 - t13 + t16 - t15 + t18 - t17 + t20 - t19 + t22 - t21 + t24 - t23 + t26 - t25 + t28 - t27 + t30 - t29)/15e-12
let first = (t31f - t1f)*1e12
meas tran q_line integ i(Vdd_line) from=1n to=11n
let line_uw = -q_line*supply/10e-9*1e6
echo "cell_ps_legs3 = $&cell"
echo "cell_rise_ps_legs3 = $&rise"
echo "cell_fall_ps_legs3 = $&fall"
echo "line_ps_legs3 = $&line"
echo "line_first_ps_legs3 = $&first"
echo "line_uw_legs3 = $&line_uw"

* 4 legs
alterparam on3=1
alterparam on4=1
reset
run
let mid = v(half)[0]
let supply = v(half)[0]*2
meas tran t0 when v(xline.tap0)=$&mid cross=3
meas tran t1 when v(xline.tap1)=$&mid cross=3
meas tran t2 when v(xline.tap2)=$&mid cross=3
meas tran t3 when v(xline.tap3)=$&mid cross=3
meas tran t4 when v(xline.tap4)=$&mid cross=3
meas tran t5 when v(xline.tap5)=$&mid cross=3
meas tran t6 when v(xline.tap6)=$&mid cross=3
meas tran t7 when v(xline.tap7)=$&mid cross=3
meas tran t8 when v(xline.tap8)=$&mid cross=3
meas tran t9 when v(xline.tap9)=$&mid cross=3
meas tran t10 when v(xline.tap10)=$&mid cross=3
meas tran t11 when v(xline.tap11)=$&mid cross=3
meas tran t12 when v(xline.tap12)=$&mid cross=3
meas tran t13 when v(xline.tap13)=$&mid cross=3
meas tran t14 when v(xline.tap14)=$&mid cross=3
meas tran t15 when v(xline.tap15)=$&mid cross=3
meas tran t16 when v(xline.tap16)=$&mid cross=3
meas tran t17 when v(xline.tap17)=$&mid cross=3
meas tran t18 when v(xline.tap18)=$&mid cross=3
meas tran t19 when v(xline.tap19)=$&mid cross=3
meas tran t20 when v(xline.tap20)=$&mid cross=3
meas tran t21 when v(xline.tap21)=$&mid cross=3
meas tran t22 when v(xline.tap22)=$&mid cross=3
meas tran t23 when v(xline.tap23)=$&mid cross=3
meas tran t24 when v(xline.tap24)=$&mid cross=3
meas tran t25 when v(xline.tap25)=$&mid cross=3
meas tran t26 when v(xline.tap26)=$&mid cross=3
meas tran t27 when v(xline.tap27)=$&mid cross=3
meas tran t28 when v(xline.tap28)=$&mid cross=3
meas tran t29 when v(xline.tap29)=$&mid cross=3
meas tran t30 when v(xline.tap30)=$&mid cross=3
meas tran t31 when v(xline.tap31)=$&mid cross=3
meas tran t1f when v(xline.tap1)=$&mid cross=1
meas tran t31f when v(xline.tap31)=$&mid cross=1
let line = (t31 - t1)*1e12
let cell = line/30
let rise = (t1 - t0 + t3 - t2 + t5 - t4 + t7 - t6 + t9 - t8 + t11 - t10 + t13 - t12 + t15 - t14 + t17 - t16 + t19 - t18 + t21 - t20 + t23 - t22 + t25 - t24 + t27 - t26 + t29 - t28 + t31 - t30)/16e-12
let fall = (t2 - t1 + t4 - t3 + t6 - t5 + t8 - t7 + t10 - t9 + t12 - t11 + t14 - t13 + t16 - t15 + t18 - t17 + t20 - t19 + t22 - t21 + t24 - t23 + t26 - t25 + t28 - t27 + t30 - t29)/15e-12
let first = (t31f - t1f)*1e12
meas tran q_line integ i(Vdd_line) from=1n to=11n
let line_uw = -q_line*supply/10e-9*1e6
echo "cell_ps_legs4 = $&cell"
echo "cell_rise_ps_legs4 = $&rise"
echo "cell_fall_ps_legs4 = $&fall"
echo "line_ps_legs4 = $&line"
echo "line_first_ps_legs4 = $&first"
echo "line_uw_legs4 = $&line_uw"

* start path, last run
meas tran t_start when v(start)=$&mid rise=2
meas tran t_buf when v(start_buf)=$&mid rise=2
meas tran t_rep when v(line_in)=$&mid rise=2
meas tran t_start_f when v(start)=$&mid fall=1
meas tran t_buf_f when v(start_buf)=$&mid fall=1
meas tran t_rep_f when v(line_in)=$&mid fall=1
meas tran t_c1 when v(c_tap1)=$&mid fall=2
meas tran t_t1 when v(t_tap1)=$&mid rise=2
meas tran q_probe integ i(Vprobe) from=0.9n to=1.6n
meas tran q_in integ i(Vdd_in) from=1n to=11n
let inbuf = (t_buf - t_start)*1e12
let inbuf_fall = (t_buf_f - t_start_f)*1e12
let replica = (t_rep - t_buf)*1e12
let replica_fall = (t_rep_f - t_buf_f)*1e12
let tapbuf_c = (t_c1 - t1)*1e12
let tapbuf_t = (t_t1 - t1)*1e12
let cin = -q_probe/supply*1e15
let in_uw = -q_in*supply/10e-9*1e6
echo "inbuf_ps = $&inbuf"
echo "inbuf_fall_ps = $&inbuf_fall"
echo "inbuf_cin_ff = $&cin"
echo "replica_ps = $&replica"
echo "replica_fall_ps = $&replica_fall"
echo "tap_buffer_c_ps = $&tapbuf_c"
echo "tap_buffer_t_ps = $&tapbuf_t"
echo "start_path_uw = $&in_uw"
.endc

.end
