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
Xend0 vss t0 c0 end0_q end0_qb vdd vss tdc_saff

* Every slot takes t on inp and c on inn. Even taps fall when start rises, so their code bit
* is the SR latch's other output.
Xsaff1 ck0 t1 c1 q0 qx0 vdd vss tdc_saff
Xsaff2 ck0 t2 c2 qx1 q1 vdd vss tdc_saff
Xsaff3 ck0 t3 c3 q2 qx2 vdd vss tdc_saff
Xsaff4 ck0 t4 c4 qx3 q3 vdd vss tdc_saff
Xsaff5 ck1 t5 c5 q4 qx4 vdd vss tdc_saff
Xsaff6 ck1 t6 c6 qx5 q5 vdd vss tdc_saff
Xsaff7 ck1 t7 c7 q6 qx6 vdd vss tdc_saff
Xsaff8 ck1 t8 c8 qx7 q7 vdd vss tdc_saff
Xsaff9 ck2 t9 c9 q8 qx8 vdd vss tdc_saff
Xsaff10 ck2 t10 c10 qx9 q9 vdd vss tdc_saff
Xsaff11 ck2 t11 c11 q10 qx10 vdd vss tdc_saff
Xsaff12 ck2 t12 c12 qx11 q11 vdd vss tdc_saff
Xsaff13 ck3 t13 c13 q12 qx12 vdd vss tdc_saff
Xsaff14 ck3 t14 c14 qx13 q13 vdd vss tdc_saff
Xsaff15 ck3 t15 c15 q14 qx14 vdd vss tdc_saff
Xsaff16 ck3 t16 c16 qx15 q15 vdd vss tdc_saff
Xsaff17 ck4 t17 c17 q16 qx16 vdd vss tdc_saff
Xsaff18 ck4 t18 c18 qx17 q17 vdd vss tdc_saff
Xsaff19 ck4 t19 c19 q18 qx18 vdd vss tdc_saff
Xsaff20 ck4 t20 c20 qx19 q19 vdd vss tdc_saff
Xsaff21 ck5 t21 c21 q20 qx20 vdd vss tdc_saff
Xsaff22 ck5 t22 c22 qx21 q21 vdd vss tdc_saff
Xsaff23 ck5 t23 c23 q22 qx22 vdd vss tdc_saff
Xsaff24 ck5 t24 c24 qx23 q23 vdd vss tdc_saff
Xsaff25 ck6 t25 c25 q24 qx24 vdd vss tdc_saff
Xsaff26 ck6 t26 c26 qx25 q25 vdd vss tdc_saff
Xsaff27 ck6 t27 c27 q26 qx26 vdd vss tdc_saff
Xsaff28 ck6 t28 c28 qx27 q27 vdd vss tdc_saff
Xsaff29 ck7 t29 c29 q28 qx28 vdd vss tdc_saff
Xsaff30 ck7 t30 c30 qx29 q29 vdd vss tdc_saff
Xsaff31 ck7 t31 c31 q30 qx30 vdd vss tdc_saff
Xendd vss td cd endd_q endd_qb vdd vss tdc_saff

.ends tdc_sampler
