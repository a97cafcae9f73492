* whole macro with kit drivers and flip-flop loads
.include ../cells/tdc_core.spice
.include ../cells/tdc_delay_line.spice
.include ../cells/tdc_saff_array.spice
.include ../cells/tdc_det_line.spice

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}

* stimulus through kit drivers on their own supply
* stop_step slows the stop period, so skew steps from stop_first each conversion
Vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Vrst rst_src 0 pwl(0 0 5.5n 0 5.55n {vdd})
Vstart start_src 0 pulse(0 {vdd} 52.1n 50p 50p 4n 10n)
Vstop stop_src 0 pulse(0 {vdd} {52.1n + stop_first} 50p 50p 2n {10n + stop_step})
Vovr_en ovr_en_src 0 {force * vdd}
Vovr1 ovr1_src 0 {force * vdd}
Xdrv_clk clk_pin clk_src vddd 0 sg13g2_buf_4
Xdrv_rst rst_pin rst_src vddd 0 sg13g2_buf_4
Xdrv_start start_pin start_src vddd 0 sg13g2_buf_4
Xdrv_stop stop_pin stop_src vddd 0 sg13g2_buf_4
Xdrv_ovr_en ovr_en_pin ovr_en_src vddd 0 sg13g2_buf_4
Xdrv_ovr1 ovr1_pin ovr1_src vddd 0 sg13g2_buf_4

Xcore start_pin stop_pin clk_pin rst_pin ovr_en_pin ovr1_pin 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ cls1 cls0 stop_out vdd 0 tdc_core

* next stage: engine flip-flops
Xload0 load0_q load0_qn vss q0 vddd vddd vss sg13g2_dfrbp_1
Xload1 load1_q load1_qn vss q1 vddd vddd vss sg13g2_dfrbp_1
Xload2 load2_q load2_qn vss q2 vddd vddd vss sg13g2_dfrbp_1
Xload3 load3_q load3_qn vss q3 vddd vddd vss sg13g2_dfrbp_1
Xload4 load4_q load4_qn vss q4 vddd vddd vss sg13g2_dfrbp_1
Xload5 load5_q load5_qn vss q5 vddd vddd vss sg13g2_dfrbp_1
Xload6 load6_q load6_qn vss q6 vddd vddd vss sg13g2_dfrbp_1
Xload7 load7_q load7_qn vss q7 vddd vddd vss sg13g2_dfrbp_1
Xload8 load8_q load8_qn vss q8 vddd vddd vss sg13g2_dfrbp_1
Xload9 load9_q load9_qn vss q9 vddd vddd vss sg13g2_dfrbp_1
Xload10 load10_q load10_qn vss q10 vddd vddd vss sg13g2_dfrbp_1
Xload11 load11_q load11_qn vss q11 vddd vddd vss sg13g2_dfrbp_1
Xload12 load12_q load12_qn vss q12 vddd vddd vss sg13g2_dfrbp_1
Xload13 load13_q load13_qn vss q13 vddd vddd vss sg13g2_dfrbp_1
Xload14 load14_q load14_qn vss q14 vddd vddd vss sg13g2_dfrbp_1
Xload15 load15_q load15_qn vss q15 vddd vddd vss sg13g2_dfrbp_1
Xload16 load16_q load16_qn vss q16 vddd vddd vss sg13g2_dfrbp_1
Xload17 load17_q load17_qn vss q17 vddd vddd vss sg13g2_dfrbp_1
Xload18 load18_q load18_qn vss q18 vddd vddd vss sg13g2_dfrbp_1
Xload19 load19_q load19_qn vss q19 vddd vddd vss sg13g2_dfrbp_1
Xload20 load20_q load20_qn vss q20 vddd vddd vss sg13g2_dfrbp_1
Xload21 load21_q load21_qn vss q21 vddd vddd vss sg13g2_dfrbp_1
Xload22 load22_q load22_qn vss q22 vddd vddd vss sg13g2_dfrbp_1
Xload23 load23_q load23_qn vss q23 vddd vddd vss sg13g2_dfrbp_1
Xload24 load24_q load24_qn vss q24 vddd vddd vss sg13g2_dfrbp_1
Xload25 load25_q load25_qn vss q25 vddd vddd vss sg13g2_dfrbp_1
Xload26 load26_q load26_qn vss q26 vddd vddd vss sg13g2_dfrbp_1
Xload27 load27_q load27_qn vss q27 vddd vddd vss sg13g2_dfrbp_1
Xload28 load28_q load28_qn vss q28 vddd vddd vss sg13g2_dfrbp_1
Xload29 load29_q load29_qn vss q29 vddd vddd vss sg13g2_dfrbp_1
Xload30 load30_q load30_qn vss q30 vddd vddd vss sg13g2_dfrbp_1
Xload_stop stop_out_q stop_out_qn stop_out vss vddd vddd vss sg13g2_dfrbp_1
Vss vss 0 0

