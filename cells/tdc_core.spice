* anktdc analog macro

.subckt tdc_core start stop clk rst_n ovr_en ovr1 ovr0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ cls1 cls0 stop_out vdd vss

Xconv start stop en3 en3_b en4 en4_b
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ stop_out vdd vss tdc_converter

* corner detector
Xbuf_clk clk clk_i vdd vss tdc_inbuf
Xdetector launch det24 det29 pre_b vdd vss tdc_det_line
Xsequencer clk_i rst_n det24 det29 ovr_en ovr1 ovr0 launch pre_b cls1 cls0
+ en3 en3_b en4 en4_b vdd vss tdc_sequencer
.ends tdc_core
