anktdc tap buffer, t/c crossing level and delay on rising and falling taps
* A tap driven by a delay cell and loaded by the next cell feeds a tap buffer and a SAFF, wired as
* the array wires odd (rising) and even (falling) taps. The SAFF clocks stay low, so the crossing
* is read in precharge, free of the latch's kickback.

.param tedge=0.6n

Vdd vdd 0 {vdd}
Bhalf half 0 V={vdd/2}
Vck_low ck_low 0 0

* legs from the corner's class: 2 at class 0, 3 at class 1, 4 at class 2
Ven3 en3 0 {vdd * min(expected_class, 1)}
Ven3_b en3_b 0 {vdd * (1 - min(expected_class, 1))}
Ven4 en4 0 {vdd * max(expected_class - 1, 0)}
Ven4_b en4_b 0 {vdd * (1 - max(expected_class - 1, 0))}

* rising tap: the cell input falls; falling tap: the cell input rises
Vinr inr 0 pwl(0 {vdd} {tedge-30p} {vdd} {tedge} 0)
Vinf inf 0 pwl(0 0 {tedge-30p} 0 {tedge} {vdd})
Xcellr inr tapr en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xnextr tapr loadr en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xcellf inf tapf en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xnextf tapf loadf en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xbufr tapr tr cr vdd 0 tdc_tap_buffer
Xbuff tapf tf cf vdd 0 tdc_tap_buffer

* as in the array: odd taps inp = t, even taps inp = c
Xsaffr ck_low tr cr qr qbr vdd 0 tdc_saff
Xsafff ck_low cf tf qf qbf vdd 0 tdc_saff

.option method=gear reltol=1e-4
.tran 1p 1.2n

.control
set num_threads=1
save tapr tapf tr cr tf cf half
run
let mid = v(half)[0]

* crossing instants and levels
meas tran t_tapr when v(tapr)=$&mid rise=1
meas tran t_tapf when v(tapf)=$&mid fall=1
meas tran t_xr when v(tr)=v(cr) cross=1 from=0.4n
meas tran t_xf when v(tf)=v(cf) cross=1 from=0.4n
meas tran v_xr find v(tr) when v(tr)=v(cr) cross=1 from=0.4n
meas tran v_xf find v(tf) when v(tf)=v(cf) cross=1 from=0.4n

let level_difference = (v_xr - v_xf) * 1e3
let delay_rise = (t_xr - t_tapr) * 1e12
let delay_fall = (t_xf - t_tapf) * 1e12
let delay_difference = delay_rise - delay_fall
echo "crossing_level_rise_v = $&v_xr"
echo "crossing_level_fall_v = $&v_xf"
echo "crossing_level_difference_mv = $&level_difference"
echo "crossing_delay_rise_ps = $&delay_rise"
echo "crossing_delay_fall_ps = $&delay_fall"
echo "crossing_delay_difference_ps = $&delay_difference"
.endc
.end
