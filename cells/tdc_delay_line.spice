* anktdc delay line: near dummy, cell 0 to cell 31, far dummy, each a unit with its tap buffer

.subckt tdc_delay_line in
+ t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7
+ t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15
+ t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23
+ t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
+ td cd en3 en3_b en4 en4_b vdd vss

* near dummy, input tied off, outputs open
Xnear vss tapn tn cn en3 en3_b en4 en4_b vdd vss tdc_delay_unit

* cell 0 to cell 31
Xunit0 in tap0 t0 c0 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit1 tap0 tap1 t1 c1 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit2 tap1 tap2 t2 c2 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit3 tap2 tap3 t3 c3 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit4 tap3 tap4 t4 c4 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit5 tap4 tap5 t5 c5 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit6 tap5 tap6 t6 c6 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit7 tap6 tap7 t7 c7 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit8 tap7 tap8 t8 c8 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit9 tap8 tap9 t9 c9 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit10 tap9 tap10 t10 c10 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit11 tap10 tap11 t11 c11 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit12 tap11 tap12 t12 c12 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit13 tap12 tap13 t13 c13 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit14 tap13 tap14 t14 c14 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit15 tap14 tap15 t15 c15 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit16 tap15 tap16 t16 c16 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit17 tap16 tap17 t17 c17 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit18 tap17 tap18 t18 c18 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit19 tap18 tap19 t19 c19 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit20 tap19 tap20 t20 c20 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit21 tap20 tap21 t21 c21 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit22 tap21 tap22 t22 c22 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit23 tap22 tap23 t23 c23 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit24 tap23 tap24 t24 c24 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit25 tap24 tap25 t25 c25 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit26 tap25 tap26 t26 c26 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit27 tap26 tap27 t27 c27 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit28 tap27 tap28 t28 c28 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit29 tap28 tap29 t29 c29 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit30 tap29 tap30 t30 c30 en3 en3_b en4 en4_b vdd vss tdc_delay_unit
Xunit31 tap30 tap31 t31 c31 en3 en3_b en4 en4_b vdd vss tdc_delay_unit

* far dummy, the load of cell 31
Xfar tap31 tapd td cd en3 en3_b en4 en4_b vdd vss tdc_delay_unit

.ends tdc_delay_line
