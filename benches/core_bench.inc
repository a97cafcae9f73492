* whole macro with kit drivers and flip-flop loads
.include ../cells/tdc_core.spice
.include ../cells/tdc_converter.spice
.include ../cells/tdc_det_line.spice
.include flop_input.inc

* Direct Newton fails on this circuit's operating point. With KLU, source stepping failed at most
* points of the supply and temperature box once the sampler column was drawn, and dynamic gmin
* stepping found all but one (sf, 1.08 V, 105 C, where ngspice's transient operating point found
* it), so gmin stepping goes first and source stepping stays as the fallback.
.option noopiter gminsteps=1

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* stimulus through kit drivers on their own supply
* ovr_code is the class forced with force=1, coded as cls (3 slow, 2 typical, 0 fast)
* stop_step slows the stop period, so skew steps from stop_first each conversion
* The first start edge comes 0.1 ns after lead_in, which must end 3 ns before a clock edge.
Vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Vrst rst_src 0 pwl(0 0 5.5n 0 5.55n {vdd})
Vstart start_src 0 pulse(0 {vdd} {lead_in + 0.1n} 50p 50p 4n 10n)
Vstop stop_src 0 pulse(0 {vdd} {lead_in + 0.1n + stop_first} 50p 50p 2n {10n + stop_step})
Vovr_en ovr_en_src 0 {force * vdd}
Vovr1 ovr1_src 0 {force * vdd * floor(ovr_code / 2)}
Vovr0 ovr0_src 0 {force * vdd * (ovr_code - 2 * floor(ovr_code / 2))}
Xdrv_clk clk_pin clk_src vddd 0 sg13g2_buf_4
Xdrv_rst rst_pin rst_src vddd 0 sg13g2_buf_4
Xdrv_start start_pin start_src vddd 0 sg13g2_buf_4
Xdrv_stop stop_pin stop_src vddd 0 sg13g2_buf_4
Xdrv_ovr_en ovr_en_pin ovr_en_src vddd 0 sg13g2_buf_4
Xdrv_ovr1 ovr1_pin ovr1_src vddd 0 sg13g2_buf_4
Xdrv_ovr0 ovr0_pin ovr0_src vddd 0 sg13g2_buf_4

Xcore start_pin stop_pin clk_pin rst_pin ovr_en_pin ovr1_pin ovr0_pin
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ cls1 cls0 stop_out vdd 0 tdc_core

* next stage: engine flip-flop inputs, and the toggle flop on stop_out
Xload0 q0 vddd vss flop_input
Xload1 q1 vddd vss flop_input
Xload2 q2 vddd vss flop_input
Xload3 q3 vddd vss flop_input
Xload4 q4 vddd vss flop_input
Xload5 q5 vddd vss flop_input
Xload6 q6 vddd vss flop_input
Xload7 q7 vddd vss flop_input
Xload8 q8 vddd vss flop_input
Xload9 q9 vddd vss flop_input
Xload10 q10 vddd vss flop_input
Xload11 q11 vddd vss flop_input
Xload12 q12 vddd vss flop_input
Xload13 q13 vddd vss flop_input
Xload14 q14 vddd vss flop_input
Xload15 q15 vddd vss flop_input
Xload16 q16 vddd vss flop_input
Xload17 q17 vddd vss flop_input
Xload18 q18 vddd vss flop_input
Xload19 q19 vddd vss flop_input
Xload20 q20 vddd vss flop_input
Xload21 q21 vddd vss flop_input
Xload22 q22 vddd vss flop_input
Xload23 q23 vddd vss flop_input
Xload24 q24 vddd vss flop_input
Xload25 q25 vddd vss flop_input
Xload26 q26 vddd vss flop_input
Xload27 q27 vddd vss flop_input
Xload28 q28 vddd vss flop_input
Xload29 q29 vddd vss flop_input
Xload30 q30 vddd vss flop_input
Xload_stop stop_out_q stop_out_qn stop_out stop_out_qn rst_pin vddd vss sg13g2_dfrbp_1
Vss vss 0 0

