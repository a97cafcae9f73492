inverter smoke test
X1 out in vdd 0 sg13g2_inv_1
Vdd vdd 0 {vdd}
Bhalf half 0 V={vdd/2}
Vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
C1 out 0 5f
.option method=gear reltol=1e-4
.tran 1p 8n
.control
set num_threads=1
save in out half
run
let mid = v(half)[0]
meas tran tpd trig v(in) val=$&mid rise=1 targ v(out) val=$&mid fall=1
let tp = tpd*1e12
echo "smoke_tp_ps = $&tp"
.endc
.end
