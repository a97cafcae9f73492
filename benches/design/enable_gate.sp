anktdc gate capacitance of one delay unit's enable transistors, as extracted
* Each enable transistor extracts as two fingers with the layout's diffusion areas. Inner node,
* source and body sit at the rail, as on an idle line. The figure is the charge drawn over a full
* swing divided by the swing, averaged over rise and fall.

Vdd vdd 0 {vdd}

* NMOS enable (en3, en4), gate rising from vss
Vgate_n gate_n 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0)
XEN_a inner_n gate_n 0 0 sg13_lv_nmos w=4.37u l=0.13u ad=0.8303p pd=4.75u as=1.4858p ps=9.42u $ extracted finger, shared inner drain
XEN_b 0 gate_n inner_n 0 sg13_lv_nmos w=4.37u l=0.13u ad=1.4858p pd=9.42u as=0.8303p ps=4.75u $ extracted finger, outer source
Vinner_n inner_n 0 0

* PMOS enable (en3_b, en4_b), gate falling from vdd
Vgate_p gate_p 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 3n 0 3.2n {vdd})
XEP_a inner_p gate_p vdd vdd sg13_lv_pmos w=6.61u l=0.13u ad=1.2559p pd=6.99u as=2.2474p ps=13.9u $ extracted finger, shared inner drain
XEP_b vdd gate_p inner_p vdd sg13_lv_pmos w=6.61u l=0.13u ad=2.2474p pd=13.9u as=1.2559p ps=6.99u $ extracted finger, outer source
Vinner_p inner_p vdd 0

.option method=gear reltol=1e-4
.tran 1p 5n

.control
set num_threads=1
run
let supply = v(vdd)[0]

meas tran qn_on integ i(Vgate_n) from=0.9n to=2.5n
meas tran qn_off integ i(Vgate_n) from=2.9n to=4.5n
let nmos_unit_ff = (qn_off - qn_on) / (2 * supply) * 1e15
let nmos_line_ff = 34 * nmos_unit_ff
echo "nmos_unit_ff = $&nmos_unit_ff"
echo "nmos_line_ff = $&nmos_line_ff"

meas tran qp_on integ i(Vgate_p) from=0.9n to=2.5n
meas tran qp_off integ i(Vgate_p) from=2.9n to=4.5n
let pmos_unit_ff = (qp_on - qp_off) / (2 * supply) * 1e15
let pmos_line_ff = 34 * pmos_unit_ff
echo "pmos_unit_ff = $&pmos_unit_ff"
echo "pmos_line_ff = $&pmos_line_ff"
.endc
.end
