* anktdc analog macro
.subckt tdc_core start stop clk rst_n ovr_en ovr1 ovr0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ cls1 cls0 stop_out vdd vss

* start path
Xbuf_start start start_i vdd vss tdc_inbuf
Xreplica start_i start_r vdd vss tdc_start_replica
Xline start_r tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tapd
+ en3 en3_b en4 en4_b vdd vss tdc_delay_line

* tap buffers
Xtap0 tap0 t0 c0 vdd vss tdc_tap_buffer
Xtap1 tap1 t1 c1 vdd vss tdc_tap_buffer
Xtap2 tap2 t2 c2 vdd vss tdc_tap_buffer
Xtap3 tap3 t3 c3 vdd vss tdc_tap_buffer
Xtap4 tap4 t4 c4 vdd vss tdc_tap_buffer
Xtap5 tap5 t5 c5 vdd vss tdc_tap_buffer
Xtap6 tap6 t6 c6 vdd vss tdc_tap_buffer
Xtap7 tap7 t7 c7 vdd vss tdc_tap_buffer
Xtap8 tap8 t8 c8 vdd vss tdc_tap_buffer
Xtap9 tap9 t9 c9 vdd vss tdc_tap_buffer
Xtap10 tap10 t10 c10 vdd vss tdc_tap_buffer
Xtap11 tap11 t11 c11 vdd vss tdc_tap_buffer
Xtap12 tap12 t12 c12 vdd vss tdc_tap_buffer
Xtap13 tap13 t13 c13 vdd vss tdc_tap_buffer
Xtap14 tap14 t14 c14 vdd vss tdc_tap_buffer
Xtap15 tap15 t15 c15 vdd vss tdc_tap_buffer
Xtap16 tap16 t16 c16 vdd vss tdc_tap_buffer
Xtap17 tap17 t17 c17 vdd vss tdc_tap_buffer
Xtap18 tap18 t18 c18 vdd vss tdc_tap_buffer
Xtap19 tap19 t19 c19 vdd vss tdc_tap_buffer
Xtap20 tap20 t20 c20 vdd vss tdc_tap_buffer
Xtap21 tap21 t21 c21 vdd vss tdc_tap_buffer
Xtap22 tap22 t22 c22 vdd vss tdc_tap_buffer
Xtap23 tap23 t23 c23 vdd vss tdc_tap_buffer
Xtap24 tap24 t24 c24 vdd vss tdc_tap_buffer
Xtap25 tap25 t25 c25 vdd vss tdc_tap_buffer
Xtap26 tap26 t26 c26 vdd vss tdc_tap_buffer
Xtap27 tap27 t27 c27 vdd vss tdc_tap_buffer
Xtap28 tap28 t28 c28 vdd vss tdc_tap_buffer
Xtap29 tap29 t29 c29 vdd vss tdc_tap_buffer
Xtap30 tap30 t30 c30 vdd vss tdc_tap_buffer
Xtap31 tap31 t31 c31 vdd vss tdc_tap_buffer
Xtapd tapd td cd vdd vss tdc_tap_buffer

* stop path
Xbuf_stop stop stop_i vdd vss tdc_inbuf
Xtree stop_i ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stop_out vdd vss tdc_stop_tree
Xarray vdd vss t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 tdc_saff_array

* end loads on tap 0 and the dummy, held in precharge
Xend0 vss t0 c0 end0_q end0_qb vdd vss tdc_saff
Xendd vss td cd endd_q endd_qb vdd vss tdc_saff

* corner detector
Xbuf_clk clk clk_i vdd vss tdc_inbuf
Xdetector launch det24 det29 pre_b vdd vss tdc_det_line
Xsequencer clk_i rst_n det24 det29 ovr_en ovr1 ovr0 launch pre_b cls1 cls0
+ en3 en3_b en4 en4_b vdd vss tdc_sequencer
.ends tdc_core
