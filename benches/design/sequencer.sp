detector sequencer, reset class, launch window and override

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* clock and reset, release 0.3 ns after edge E0 at 5 ns
Vclk clk_src 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
Vrst rst_src 0 pwl(0 0 5.3n 0 5.32n {vdd})

* override 10 from 65.3 ns, 11 from 75.3 ns
Vovr_en ovr_en_src 0 pwl(0 0 65.3n 0 65.32n {vdd})
Vovr1 ovr1_src 0 pwl(0 0 65.3n 0 65.32n {vdd})
Vovr0 ovr0_src 0 pwl(0 0 75.3n 0 75.32n {vdd})
Xdrv_clk clk_pin clk_src vddd 0 sg13g2_buf_4
Xdrv_rst rst_n rst_src vddd 0 sg13g2_buf_4
Xdrv_ovr_en ovr_en ovr_en_src vddd 0 sg13g2_buf_4
Xdrv_ovr1 ovr1 ovr1_src vddd 0 sg13g2_buf_4
Xdrv_ovr0 ovr0 ovr0_src vddd 0 sg13g2_buf_4

* clock input buffer
Xclk_in clk_pin clk vdd 0 tdc_inbuf

* detector
Xsequencer clk rst_n tap24 tap29 ovr_en ovr1 ovr0 launch pre_b cls1 cls0 en3 en3_b en4 en4_b vdd 0 tdc_sequencer
Xline launch tap24 tap29 pre_b vdd 0 tdc_det_line

* loads
Cload_en3 en3 0 100f $ delay line enable load estimate
Cload_en3_b en3_b 0 100f $ delay line enable load estimate
Cload_en4 en4 0 100f $ delay line enable load estimate
Cload_en4_b en4_b 0 100f $ delay line enable load estimate
Xload_cls1 load1 load1_n clk cls1 rst_n vdd 0 sg13g2_dfrbp_1
Xload_cls0 load0 load0_n clk cls0 rst_n vdd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4
.tran 10p 86n 0 200p
.control
set num_threads=1
save clk launch pre_b xsequencer.capture_clk cls1 cls0 en3 en3_b en4 en4_b half
run

let mid = v(half)[0]

* class held at typical before capture
meas tran reset_cls1 find v(cls1) at=25.3n
meas tran reset_cls0 find v(cls0) at=25.3n
let reset_class = 2*(reset_cls1 gt mid) + (reset_cls0 gt mid)
echo "reset_code = $&reset_class"

* launch pulse and capture window
meas tran launch_rise when v(launch)=$&mid rise=1
meas tran launch_fall when v(launch)=$&mid fall=1
meas tran capture_rise when v(xsequencer.capture_clk)=$&mid rise=1
meas tran clk_rise when v(clk)=$&mid rise=4
meas tran clk_fall when v(clk)=$&mid fall=4
meas tran launch_after max v(launch) from=46n to=86n
meas tran capture_after max v(xsequencer.capture_clk) from=46n to=86n
meas tran pre_off when v(pre_b)=$&mid rise=1
meas tran pre_on when v(pre_b)=$&mid fall=1
let launch_width_ns = (launch_fall - launch_rise)*1e9
let window_ns = (capture_rise - launch_rise)*1e9
let clk_high_ns = (clk_fall - clk_rise)*1e9
let launch_delay_ps = (launch_rise - clk_rise)*1e12
let capture_delay_ps = (capture_rise - clk_fall)*1e12
let precharge_off_ns = pre_off*1e9
let precharge_on_ns = pre_on*1e9
echo "launch_width_ns = $&launch_width_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "window_ns = $&window_ns"
echo "launch_delay_ps = $&launch_delay_ps"
echo "capture_delay_ps = $&capture_delay_ps"
echo "precharge_off_ns = $&precharge_off_ns"
echo "precharge_on_ns = $&precharge_on_ns"
let launch_after_mv = launch_after*1e3
let capture_after_mv = capture_after*1e3
echo "launch_after_mv = $&launch_after_mv"
echo "capture_after_mv = $&capture_after_mv"

* override 10, then 11
meas tran forced_en3 find v(en3) at=75n
meas tran forced_en4 find v(en4) at=75n
meas tran forced_en3_b find v(en3_b) at=75n
meas tran forced_en4_b find v(en4_b) at=75n
meas tran slow_en4 find v(en4) at=85.3n
let override_en3 = forced_en3 gt mid
let override_en4 = forced_en4 gt mid
let override_en3_b = forced_en3_b gt mid
let override_en4_b = forced_en4_b gt mid
let override_slow_en4 = slow_en4 gt mid
echo "override_en3 = $&override_en3"
echo "override_en4 = $&override_en4"
echo "override_en3_b = $&override_en3_b"
echo "override_en4_b = $&override_en4_b"
echo "override_slow_en4 = $&override_slow_en4"
.endc
.end
