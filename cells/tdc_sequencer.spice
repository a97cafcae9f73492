* detector sequencer, capture flops, class override and leg decoder

.subckt tdc_sequencer clk rst_n tap24 tap29 ovr_en ovr1 ovr0 launch pre_b cls1 cls0 en3 en3_b en4 en4_b vdd vss

* rising-edge count after reset
Xcount1 step1 step1_n clk vdd rst_n vdd vss sg13g2_dfrbp_1
Xcount2 step2 step2_n clk step1 rst_n vdd vss sg13g2_dfrbp_1
Xcount3 step3 step3_n clk step2 rst_n vdd vss sg13g2_dfrbp_1
Xcount4 step4 step4_n clk step3 rst_n vdd vss sg13g2_dfrbp_1

* precharge off from edge 2 to edge 4
Xprecharge pre_b step2_n step4 vdd vss sg13g2_nor2_1

* launch on the high phase of edge 3
Xlaunch_enable launch_en step2_n step3 vdd vss sg13g2_nor2_1
Xlaunch_gate launch clk launch_en vdd vss sg13g2_lgcp_1

* launch load copies the two capture clock pins
* The dummies load the launch gate like the flop clock pins, so the capture
* inverter is the only skew left (about 12 ps late at typical).
Xlaunch_load1 dummy1 launch vdd vss sg13g2_inv_1
Xlaunch_load2 dummy2 launch vdd vss sg13g2_inv_1

* capture on the falling edge of the same cycle
* The capture clock passes an inverter and a copy of the launch gate, so its
* delay tracks the launch delay. The gate also keeps later edges off the flops.
Xcapture_enable capture_en step3_n step4 vdd vss sg13g2_nor2_1
Xclock_invert clk_b clk vdd vss sg13g2_inv_2
Xcapture_gate capture_clk clk_b capture_en vdd vss sg13g2_lgcp_1

* capture flops, reset to typical
* Both use the set-reset scan flop so the taps see equal loads and setup. Tap 24
* is set on reset and tap 29 cleared, which reads as class 10.
Xcapture24 seen24 raw0 capture_clk tap24 vdd vss vss rst_n vdd vss sg13g2_sdfbbp_1
Xcapture29 seen29 raw1 capture_clk tap29 rst_n vss vss vdd vdd vss sg13g2_sdfbbp_1

Cw_launch launch vss 2f $ wire estimate
Cw_capture capture_clk vss 2f $ wire estimate

* override
Xoverride1 cls1 raw1 ovr1 ovr_en vdd vss sg13g2_mux2_1
Xoverride0 cls0 raw0 ovr0 ovr_en vdd vss sg13g2_mux2_1

* leg decoder
* Each complement is buffered from the decoder node, not inverted from its true enable, so it
* does not wait for the true rail's slow edge. Chained inv_2 left en4_b 2.5 ns short of settled
* at the 4.0-cycle read at slow.
Xdecode3 neither cls1 cls0 vdd vss sg13g2_nor2_1
Xdrive3 en3 neither vdd vss sg13g2_inv_4 $ 0.6 pF of line wiring and NMOS enable gates
Xdrive3_b en3_b neither vdd vss sg13g2_buf_4 $ 0.7 pF of line wiring and PMOS enable gates
Xdecode4 both_n cls1 cls0 vdd vss sg13g2_nand2_1
Xdrive4 en4 both_n vdd vss sg13g2_inv_4 $ 0.7 pF of line wiring and NMOS enable gates
Xdrive4_b en4_b both_n vdd vss sg13g2_buf_4 $ 0.8 pF of line wiring and PMOS enable gates

.ends tdc_sequencer
