detector RC line, tap delays from a logic edge

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* drivers
Vpre pre_src 0 pwl(0 0 1n 0 1.05n {vdd})
Vlaunch launch_src 0 pwl(0 0 3n 0 3.05n {vdd} 9n {vdd} 9.05n 0)
Xdrv_pre pre_b pre_src vddd 0 sg13g2_buf_4
Xdrv_launch launch launch_src vddd 0 sg13g2_buf_4

Xline launch tap24 tap29 pre_b vdd 0 tdc_det_line
* capture flop inputs, clock held low
Xcap24 q24 q24_n clk_off tap24 vdd 0 0 vdd vdd 0 sg13g2_sdfbbp_1
Xcap29 q29 q29_n clk_off tap29 vdd 0 0 vdd vdd 0 sg13g2_sdfbbp_1
Vclk_off clk_off 0 0

.option method=gear reltol=1e-4
.tran 10p 12n 0 50p
.control
set num_threads=1
save launch tap24 tap29 half xline.node1 xline.xstage1.rc
run
let mid = v(half)[0]
meas tran t24 trig v(launch) val=$&mid rise=1 targ v(tap24) val=$&mid rise=1
meas tran t29 trig v(launch) val=$&mid rise=1 targ v(tap29) val=$&mid rise=1
meas tran t1 trig v(launch) val=$&mid rise=1 targ v(xline.node1) val=$&mid rise=1
let tap24_ns = t24*1e9
let tap29_ns = t29*1e9
let tau2_ps = (t29-t24)/5*1e12
let stage1_ps = t1*1e12
echo "tap24_ns = $&tap24_ns"
echo "tap29_ns = $&tap29_ns"
echo "tau2_ps = $&tau2_ps"
echo "stage1_ps = $&stage1_ps"
.endc
.end
