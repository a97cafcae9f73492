* SAFF column, one per tap 1 to 31
* The supplies come first: ngspice reads instance tokens past the 100th as parameters, and
* would turn a port named vdd into the parameter vdd.

.subckt tdc_saff_array vdd vss
+ t1 c1 t2 c2 t3 c3 t4 c4 t5 c5 t6 c6 t7 c7 t8 c8
+ t9 c9 t10 c10 t11 c11 t12 c12 t13 c13 t14 c14 t15 c15 t16 c16
+ t17 c17 t18 c18 t19 c19 t20 c20 t21 c21 t22 c22 t23 c23 t24 c24
+ t25 c25 t26 c26 t27 c27 t28 c28 t29 c29 t30 c30 t31 c31
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30

* Odd taps rise when start rises and even taps fall, so even taps swap t and c
* to make every bit read 1 once the edge has passed.
Xsaff1 ck0 t1 c1 q0 qb0 vdd vss tdc_saff
Xsaff2 ck0 c2 t2 q1 qb1 vdd vss tdc_saff
Xsaff3 ck0 t3 c3 q2 qb2 vdd vss tdc_saff
Xsaff4 ck0 c4 t4 q3 qb3 vdd vss tdc_saff
Xsaff5 ck1 t5 c5 q4 qb4 vdd vss tdc_saff
Xsaff6 ck1 c6 t6 q5 qb5 vdd vss tdc_saff
Xsaff7 ck1 t7 c7 q6 qb6 vdd vss tdc_saff
Xsaff8 ck1 c8 t8 q7 qb7 vdd vss tdc_saff
Xsaff9 ck2 t9 c9 q8 qb8 vdd vss tdc_saff
Xsaff10 ck2 c10 t10 q9 qb9 vdd vss tdc_saff
Xsaff11 ck2 t11 c11 q10 qb10 vdd vss tdc_saff
Xsaff12 ck2 c12 t12 q11 qb11 vdd vss tdc_saff
Xsaff13 ck3 t13 c13 q12 qb12 vdd vss tdc_saff
Xsaff14 ck3 c14 t14 q13 qb13 vdd vss tdc_saff
Xsaff15 ck3 t15 c15 q14 qb14 vdd vss tdc_saff
Xsaff16 ck3 c16 t16 q15 qb15 vdd vss tdc_saff
Xsaff17 ck4 t17 c17 q16 qb16 vdd vss tdc_saff
Xsaff18 ck4 c18 t18 q17 qb17 vdd vss tdc_saff
Xsaff19 ck4 t19 c19 q18 qb18 vdd vss tdc_saff
Xsaff20 ck4 c20 t20 q19 qb19 vdd vss tdc_saff
Xsaff21 ck5 t21 c21 q20 qb20 vdd vss tdc_saff
Xsaff22 ck5 c22 t22 q21 qb21 vdd vss tdc_saff
Xsaff23 ck5 t23 c23 q22 qb22 vdd vss tdc_saff
Xsaff24 ck5 c24 t24 q23 qb23 vdd vss tdc_saff
Xsaff25 ck6 t25 c25 q24 qb24 vdd vss tdc_saff
Xsaff26 ck6 c26 t26 q25 qb25 vdd vss tdc_saff
Xsaff27 ck6 t27 c27 q26 qb26 vdd vss tdc_saff
Xsaff28 ck6 c28 t28 q27 qb27 vdd vss tdc_saff
Xsaff29 ck7 t29 c29 q28 qb28 vdd vss tdc_saff
Xsaff30 ck7 c30 t30 q29 qb29 vdd vss tdc_saff
Xsaff31 ck7 t31 c31 q30 qb30 vdd vss tdc_saff

.ends tdc_saff_array
