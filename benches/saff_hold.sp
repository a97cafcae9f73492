anktdc SAFF hold after a 0 decision with swapped inputs
* Stop rises at 1 ns ahead of the start edge, so both SAFFs decide 0.
* The taps switch 100 ps later and everything then stays put for 10 us.
* SAFF 1 sits on a rising tap (odd, inp = t), SAFF 2 on a falling tap (even, inp = c).

.include ../cells/tdc_tap_buffer.spice
.include ../cells/tdc_saff.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* stop clock
Vck ckin 0 pwl(0 0 1n 0 1.02n {vdd})
Xckbuf clk ckin vddd 0 sg13g2_buf_4

* taps through tap buffers
Vrise rin 0 pwl(0 0 1.1n 0 1.12n {vdd})
Vfall fin 0 pwl(0 {vdd} 1.1n {vdd} 1.12n 0)
Xrd tap1 rin vddd 0 sg13g2_buf_4
Xfd tap2 fin vddd 0 sg13g2_buf_4
Xtb1 tap1 t1 c1 vdd 0 tdc_tap_buffer
Xtb2 tap2 t2 c2 vdd 0 tdc_tap_buffer

Xs1 clk t1 c1 q1 qb1 vdd 0 tdc_saff
Xs2 clk c2 t2 q2 qb2 vdd 0 tdc_saff

* q loads, kit flip-flop D inputs
Xf1 fq1 fqb1 0 q1 vdd vdd 0 sg13g2_dfrbp_1
Xf2 fq2 fqb2 0 q2 vdd vdd 0 sg13g2_dfrbp_1

* start from q = 1, so the decision must pull it to 0
.ic v(q1)={vdd} v(q2)={vdd} v(qb1)=0 v(qb2)=0

.option method=gear reltol=1e-4
.tran 1p 10.1u 0 5n

.control
set num_threads=1
save half q1 q2 xs1.sb xs1.rb xs2.sb xs2.rb
run
let mid = v(half)[0]
meas tran qa1 find v(q1) at=1.5n
meas tran qa2 find v(q2) at=1.5n
meas tran qz1 find v(q1) at=10.1u
meas tran qz2 find v(q2) at=10.1u
meas tran low1 max v(xs1.rb) from=1.5n to=10.1u
meas tran low2 max v(xs2.rb) from=1.5n to=10.1u
let decided_zero = (qa1 lt mid) + (qa2 lt mid)
let hold_flips = (qz1 gt mid) + (qz2 gt mid)
let low_node_max = max(low1, low2) * 1000
echo "decided_zero = $&decided_zero"
echo "hold_flips = $&hold_flips"
echo "low_node_max_mv = $&low_node_max"
.endc
.end
