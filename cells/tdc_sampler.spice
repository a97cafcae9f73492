* anktdc sampler column: the stop tree and a SAFF over every line unit, drawn as one block
* The supplies come first, because ngspice reads instance tokens past the 100th as parameters.

.subckt tdc_sampler vdd vss stop stop_out
+ t0 c0 t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7
+ t8 c8 t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15
+ t16 c16 t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23
+ t24 c24 t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
+ td cd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30

Xtree stop ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stop_out vdd vss tdc_stop_tree

* load-only dummy over the near dummy unit, and the end SAFFs of tap 0 and the far dummy,
* all held in precharge
Xedge vss vss vss edge_q edge_qb vdd vss tdc_saff
Xend0 vss c0 t0 end0_qb end0_q vdd vss tdc_saff

* Every slot takes c on inp and t on inn, and odd taps, which rise when start rises, take their
* code bit from the SR latch's qb. The drawn SAFF makes the inp side decide about 0.7 ps early,
* and this way round that opposes the tap buffers' own odd/even step instead of adding to it.
Xsaff1 ck0 c1 t1 qx0 q0 vdd vss tdc_saff
Xsaff2 ck0 c2 t2 q1 qx1 vdd vss tdc_saff
Xsaff3 ck0 c3 t3 qx2 q2 vdd vss tdc_saff
Xsaff4 ck0 c4 t4 q3 qx3 vdd vss tdc_saff
Xsaff5 ck1 c5 t5 qx4 q4 vdd vss tdc_saff
Xsaff6 ck1 c6 t6 q5 qx5 vdd vss tdc_saff
Xsaff7 ck1 c7 t7 qx6 q6 vdd vss tdc_saff
Xsaff8 ck1 c8 t8 q7 qx7 vdd vss tdc_saff
Xsaff9 ck2 c9 t9 qx8 q8 vdd vss tdc_saff
Xsaff10 ck2 c10 t10 q9 qx9 vdd vss tdc_saff
Xsaff11 ck2 c11 t11 qx10 q10 vdd vss tdc_saff
Xsaff12 ck2 c12 t12 q11 qx11 vdd vss tdc_saff
Xsaff13 ck3 c13 t13 qx12 q12 vdd vss tdc_saff
Xsaff14 ck3 c14 t14 q13 qx13 vdd vss tdc_saff
Xsaff15 ck3 c15 t15 qx14 q14 vdd vss tdc_saff
Xsaff16 ck3 c16 t16 q15 qx15 vdd vss tdc_saff
Xsaff17 ck4 c17 t17 qx16 q16 vdd vss tdc_saff
Xsaff18 ck4 c18 t18 q17 qx17 vdd vss tdc_saff
Xsaff19 ck4 c19 t19 qx18 q18 vdd vss tdc_saff
Xsaff20 ck4 c20 t20 q19 qx19 vdd vss tdc_saff
Xsaff21 ck5 c21 t21 qx20 q20 vdd vss tdc_saff
Xsaff22 ck5 c22 t22 q21 qx21 vdd vss tdc_saff
Xsaff23 ck5 c23 t23 qx22 q22 vdd vss tdc_saff
Xsaff24 ck5 c24 t24 q23 qx23 vdd vss tdc_saff
Xsaff25 ck6 c25 t25 qx24 q24 vdd vss tdc_saff
Xsaff26 ck6 c26 t26 q25 qx25 vdd vss tdc_saff
Xsaff27 ck6 c27 t27 qx26 q26 vdd vss tdc_saff
Xsaff28 ck6 c28 t28 q27 qx27 vdd vss tdc_saff
Xsaff29 ck7 c29 t29 qx28 q28 vdd vss tdc_saff
Xsaff30 ck7 c30 t30 q29 qx29 vdd vss tdc_saff
Xsaff31 ck7 c31 t31 qx30 q30 vdd vss tdc_saff
Xendd vss cd td endd_qb endd_q vdd vss tdc_saff

.ends tdc_sampler
