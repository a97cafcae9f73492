tdc_stop_tree leaf arrival and skew with the SAFF array
* Stop rises at 1 ns and 5 ns, the second edge is measured.
* SAFF inputs are static with every bit deciding 1.

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* stop through the input buffer
Vstop sin 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd})
Xsdrv sbuf sin vddd 0 sg13g2_buf_4
Xinbuf sbuf stop vdd 0 tdc_inbuf

Xtree stop ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stop_out vdd 0 tdc_stop_tree

* stop_out load, flip-flop clock and wire
Xfout fo fob stop_out fob vdd vdd 0 sg13g2_dfrbp_1
Cw_out stop_out 0 10f

* SAFF array on static inputs
Vhi hi 0 {vdd}
Vlo lo 0 0
Xarray vdd 0
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi
+ hi lo lo hi hi lo lo hi hi lo lo hi hi lo
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 tdc_saff_array

* q loads, kit flip-flop D inputs
Xf0 fq0 fqb0 0 q0 vdd vdd 0 sg13g2_dfrbp_1
Xf1 fq1 fqb1 0 q1 vdd vdd 0 sg13g2_dfrbp_1
Xf2 fq2 fqb2 0 q2 vdd vdd 0 sg13g2_dfrbp_1
Xf3 fq3 fqb3 0 q3 vdd vdd 0 sg13g2_dfrbp_1
Xf4 fq4 fqb4 0 q4 vdd vdd 0 sg13g2_dfrbp_1
Xf5 fq5 fqb5 0 q5 vdd vdd 0 sg13g2_dfrbp_1
Xf6 fq6 fqb6 0 q6 vdd vdd 0 sg13g2_dfrbp_1
Xf7 fq7 fqb7 0 q7 vdd vdd 0 sg13g2_dfrbp_1
Xf8 fq8 fqb8 0 q8 vdd vdd 0 sg13g2_dfrbp_1
Xf9 fq9 fqb9 0 q9 vdd vdd 0 sg13g2_dfrbp_1
Xf10 fq10 fqb10 0 q10 vdd vdd 0 sg13g2_dfrbp_1
Xf11 fq11 fqb11 0 q11 vdd vdd 0 sg13g2_dfrbp_1
Xf12 fq12 fqb12 0 q12 vdd vdd 0 sg13g2_dfrbp_1
Xf13 fq13 fqb13 0 q13 vdd vdd 0 sg13g2_dfrbp_1
Xf14 fq14 fqb14 0 q14 vdd vdd 0 sg13g2_dfrbp_1
Xf15 fq15 fqb15 0 q15 vdd vdd 0 sg13g2_dfrbp_1
Xf16 fq16 fqb16 0 q16 vdd vdd 0 sg13g2_dfrbp_1
Xf17 fq17 fqb17 0 q17 vdd vdd 0 sg13g2_dfrbp_1
Xf18 fq18 fqb18 0 q18 vdd vdd 0 sg13g2_dfrbp_1
Xf19 fq19 fqb19 0 q19 vdd vdd 0 sg13g2_dfrbp_1
Xf20 fq20 fqb20 0 q20 vdd vdd 0 sg13g2_dfrbp_1
Xf21 fq21 fqb21 0 q21 vdd vdd 0 sg13g2_dfrbp_1
Xf22 fq22 fqb22 0 q22 vdd vdd 0 sg13g2_dfrbp_1
Xf23 fq23 fqb23 0 q23 vdd vdd 0 sg13g2_dfrbp_1
Xf24 fq24 fqb24 0 q24 vdd vdd 0 sg13g2_dfrbp_1
Xf25 fq25 fqb25 0 q25 vdd vdd 0 sg13g2_dfrbp_1
Xf26 fq26 fqb26 0 q26 vdd vdd 0 sg13g2_dfrbp_1
Xf27 fq27 fqb27 0 q27 vdd vdd 0 sg13g2_dfrbp_1
Xf28 fq28 fqb28 0 q28 vdd vdd 0 sg13g2_dfrbp_1
Xf29 fq29 fqb29 0 q29 vdd vdd 0 sg13g2_dfrbp_1
Xf30 fq30 fqb30 0 q30 vdd vdd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4
.tran 1p 6n 0 20p

.control
set num_threads=1
save half stop ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stop_out
let arrival = unitvec(8) * 0
let weight = unitvec(8)
let weight[7] = 3 / 4
run
let mid = v(half)[0]
meas tran tin when v(stop)=$&mid rise=2
foreach k 0 1 2 3 4 5 6 7
  meas tran tleaf when v(ck$k)=$&mid rise=2
  let arrival[$k] = tleaf
end
meas tran tout when v(stop_out)=$&mid rise=2
meas tran leaf_rise trig v(ck0) val=0.2*mid rise=2 targ v(ck0) val=1.8*mid rise=2

* ck7 carries three SAFFs and stop_out, so weight the mean by pins
let leaf_min = (vecmin(arrival) - tin) * 1e12
let leaf_max = (vecmax(arrival) - tin) * 1e12
let leaf_skew = leaf_max - leaf_min
let tree_delay = (mean(arrival * weight) / mean(weight) - tin) * 1e12
let stop_out_delay = (tout - tin) * 1e12
let leaf_rise_time = leaf_rise * 1e12
echo "leaf_min_ps = $&leaf_min"
echo "leaf_max_ps = $&leaf_max"
echo "leaf_skew_ps = $&leaf_skew"
echo "tree_delay_ps = $&tree_delay"
echo "stop_out_delay_ps = $&stop_out_delay"
echo "leaf_rise_ps = $&leaf_rise_time"
print arrival
.endc
.end
