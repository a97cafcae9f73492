detector class after reset, line with sequencer and leg decoder

* the detector line is a composite of tdc_det_stage, not a leaf block
.include ../cells/tdc_det_line.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Bhalf half 0 V={vdd/2}
Bexpected expected 0 V={expected_class}

* clock and reset, release 0.3 ns after edge E0 at 5 ns
* The high time is duty times the 10 ns period between the 50 % points of the
* 20 ps edges. The detector's window is the high phase, so duty moves the class.
.param duty=0.5
Vclk clk_src 0 pulse(0 {vdd} 5n 20p 20p {duty*1e-8 - 2e-11} 10n)
Vrst rst_src 0 pwl(0 0 5.3n 0 5.32n {vdd})
Vovr_en ovr_en_src 0 0
Vovr1 ovr1_src 0 0
Vovr0 ovr0_src 0 0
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

* enable loads of the drawn line
* Extracted wiring plus the gate charge of 68 enable fingers at the fast corner, where it is largest
* (benches/design/enable_gate.sp). The rails run side by side in pairs, so that part stays between them.
Cload_en3 en3 0 583f $ 50 fF wiring, 533 fF NMOS gates
Cload_en4 en4 0 661f $ 129 fF wiring, 533 fF NMOS gates
Cload_en3_b en3_b 0 743f $ 55 fF wiring, 688 fF PMOS gates
Cload_en4_b en4_b 0 821f $ 134 fF wiring, 688 fF PMOS gates
Ccouple_en en3 en4 92f $ extracted, the two NMOS enable rails side by side
Ccouple_en_b en3_b en4_b 92f $ extracted, the two PMOS enable rails side by side

* class pins into flops
Xload_cls1 load1 load1_n clk cls1 rst_n vdd 0 sg13g2_dfrbp_1
Xload_cls0 load0 load0_n clk cls0 rst_n vdd 0 sg13g2_dfrbp_1

* Direct Newton fails on this circuit's operating point and dynamic gmin stepping takes about
* a fifth of the run; source stepping finds a point in fewer iterations.
* Each device of an RC stage holds a few femtocoulombs, below the default chgtol of 10 fC, so the
* truncation check judged them by chgtol and tap 29 read 2.5 % to 3.1 % late against a 10 ps step.
* A 2 fC chgtol keeps it within 0.5 % at the named corners. It is needed while the precharge lets
* go of the line after edge 2, since that charge sets where the RC nodes start, and again from just
* before launch until tap 29 has crossed and the class has been captured. Loose settings over the
* precharge release read tap 29 0.9 % early at fast.
* The counting edges and the idle line in between run at reltol 5e-3, which saves about a tenth of
* the Newton iterations. With reltol 1e-2 and trtol 7 there, one mismatch run stopped on a time step
* too small, and trtol 7 after the window stopped two, so edge 4 keeps the deck's settings.
* The capture gate's latch leaves the operating point undecided in some mismatch samples and
* settles just before edge 0 reaches it. Reset and edge 0 keep the deck's settings, so it settles
* as before.
* Sparse, not KLU: with KLU, source stepping failed on a mismatch sample's operating point and
* only the transient fallback found one. KLU after dynamic gmin stepping converged on every run
* but took as long.
.option method=trap reltol=1e-3 trtol=1 noopiter gminsteps=0 sparse
.tran 10p 51.5n 0 500p
.control
set num_threads=1
save cls1 cls0 launch tap24 tap29 half expected xsequencer.capture_clk en3 en3_b en4 en4_b

* reset and edge 0
stop when time > 5.5n
run
delete all

* counting edges 1 and 2
option reltol=5e-3
stop when time > 24.5n
resume
delete all

* precharge release
option reltol=1e-3 chgtol=2e-15
stop when time > 26.5n
resume
delete all

* idle line until launch
option reltol=5e-3 chgtol=1e-14
stop when time > 34.5n
resume
delete all

* launch, capture and tap 29
let mid = v(half)[0]
option reltol=1e-3 chgtol=2e-15
stop when time > 41.5n when v(tap29) > $&mid
stop when time > 44.5n
resume
delete all

* edge 4 and the held class
option chgtol=1e-14
resume

let mid = v(half)[0]
let expect = v(expected)[0]

* tap delays from the launch edge
meas tran t24 trig v(launch) val=$&mid rise=1 targ v(tap24) val=$&mid rise=1
meas tran t29 trig v(launch) val=$&mid rise=1 targ v(tap29) val=$&mid rise=1
let tap24_ns = t24*1e9
let tap29_ns = t29*1e9

* class read 4.0 cycles after release and again after edge 4's falling edge
* The capture clock is gated off from edge 4 on, so a class that still holds
* past that capture edge is held until reset.
meas tran c1_early find v(cls1) at=45.3n
meas tran c0_early find v(cls0) at=45.3n
meas tran c1_late find v(cls1) at=51.3n
meas tran c0_late find v(cls0) at=51.3n
let bit1_early = c1_early gt mid
let bit0_early = c0_early gt mid
let bit1_late = c1_late gt mid
let bit0_late = c0_late gt mid
let class_read = bit1_early + bit0_early
let error_early = abs(class_read - expect)
let error_late = abs(bit1_late + bit0_late - expect)
let class_error = max(error_early, error_late)
let invalid = max(bit0_early * (1 - bit1_early), bit0_late * (1 - bit1_late))

echo "class_error = $&class_error"
echo "invalid = $&invalid"
echo "class_read = $&class_read"
echo "tap24_ns = $&tap24_ns"
echo "tap29_ns = $&tap29_ns"

* enable settling after the class decision
* A leg has switched when its enable and the complement both swing by over half the supply. It has
* settled when the later of the two last passes 90 % of its swing, counted from the capture clock
* edge. A leg that stays put prints -1, so no limit on a settle time can pass it.
meas tran decision when v(xsequencer.capture_clk)=$&mid rise=1
foreach leg 3 4
  meas tran true_begin find v(en{$leg}) at=$&decision
  meas tran true_end find v(en{$leg}) at=51.3n
  meas tran complement_begin find v(en{$leg}_b) at=$&decision
  meas tran complement_end find v(en{$leg}_b) at=51.3n
  let settle_ns = -1
  let switched = (abs(true_end - true_begin) gt mid) * (abs(complement_end - complement_begin) gt mid)
  if switched
    let level = true_begin + 0.9 * (true_end - true_begin)
    meas tran true_settled when v(en{$leg})=$&level cross=last
    let level = complement_begin + 0.9 * (complement_end - complement_begin)
    meas tran complement_settled when v(en{$leg}_b)=$&level cross=last
    let settle_ns = (max(true_settled, complement_settled) - decision) * 1e9
  end
  echo "en{$leg}_settle_ns = $&settle_ns"
end
.endc
.end
