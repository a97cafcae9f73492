anktdc input capacitance of the kit flip-flop D pin that loads each q output
* A 50 ps ramp drives D of sg13g2_dfrbp_1 with its clock held low, as in the sweep's loads.
* flop_d_cap_ff is the charge drawn over a full swing divided by the swing, averaged over rise and fall.

Vdd vdd 0 {vdd}
Vd d 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
Xff q qn 0 d vdd vdd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4
.tran 1p 5n

.control
set num_threads=1
run
meas tran q_rise integ i(Vd) from=0.9n to=2.5n
meas tran q_fall integ i(Vd) from=2.9n to=4.5n
let supply = v(vdd)[0]
let c_ff = (q_fall - q_rise) / (2 * supply) * 1e15
echo "flop_d_cap_ff = $&c_ff"
.endc
.end
