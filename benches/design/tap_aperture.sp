anktdc tap buffer and SAFF, sampling instant of rising and falling taps
* A tap driven by a delay cell and loaded by the next cell feeds a tap buffer and a SAFF,
* wired as the array wires odd (rising) and even (falling) taps. Each control loop run moves the
* two tap edges by dr and df ps against the SAFF clock; a bisection finds where each bit flips.
* aperture_rise_ps / aperture_fall_ps: tap mid-rail crossing minus clock mid-rail crossing at the
* flip. odd_even_ps is their difference, which shows as DNL of alternate codes.

.param dr=0 df=0 tck=1.5n

Vdd vdd 0 {vdd}
Bhalf half 0 V={vdd/2}
* legs from the corner's class: 2 at class 0, 3 at class 1, 4 at class 2
Ven3 en3 0 {vdd * min(expected_class, 1)}
Ven3_b en3_b 0 {vdd * (1 - min(expected_class, 1))}
Ven4 en4 0 {vdd * max(expected_class - 1, 0)}
Ven4_b en4_b 0 {vdd * (1 - max(expected_class - 1, 0))}

* clock: a first decision at 0.3 ns clears q, the measured one rises at tck
Vck ck 0 pwl(0 0 0.3n 0 0.33n {vdd} 0.8n {vdd} 0.83n 0 {tck} 0 {tck+30p} {vdd})

* rising tap: the cell input falls; falling tap: the cell input rises
Vinr inr 0 pwl(0 {vdd} {tck+dr*1p-30p} {vdd} {tck+dr*1p} 0)
Vinf inf 0 pwl(0 0 {tck+df*1p-30p} 0 {tck+df*1p} {vdd})
Xcellr inr tapr en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xnextr tapr loadr en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xcellf inf tapf en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xnextf tapf loadf en3 en3_b en4 en4_b vdd 0 tdc_delay_cell
Xbufr tapr tr cr vdd 0 tdc_tap_buffer
Xbuff tapf tf cf vdd 0 tdc_tap_buffer
* as in the array: odd taps inp = t, even taps inp = c
Xsaffr ck tr cr qr qbr vdd 0 tdc_saff
Xsafff ck cf tf qf qbf vdd 0 tdc_saff

.option method=gear reltol=1e-4
.tran 2p 2.4n

.control
set num_threads=1
save ck tapr tapf tr cr tf cf qr qf half
let lor = -150
let hir = 150
let lof = -150
let hif = 150
let iter = 0
while iter lt 10
  let mr = (lor + hir) / 2
  let mf = (lof + hif) / 2
  alterparam dr = $&mr
  alterparam df = $&mf
  reset
  run
  let mid = v(half)[0]
  meas tran qr_end find v(qr) at=2.35n
  meas tran qf_end find v(qf) at=2.35n
  * q = 1: the edge passed before the sampling instant, so it may move later
  if qr_end gt mid
    let lor = mr
  else
    let hir = mr
  end
  if qf_end gt mid
    let lof = mf
  else
    let hif = mf
  end
  let iter = iter + 1
end
* figures at the last passing delay of each
let mr = lor
let mf = lof
alterparam dr = $&mr
alterparam df = $&mf
reset
run
let mid = v(half)[0]
meas tran t_ck when v(ck)=$&mid rise=2
meas tran t_tapr when v(tapr)=$&mid rise=1
meas tran t_tapf when v(tapf)=$&mid fall=1
meas tran t_xr when v(tr)=v(cr) cross=1 from=1n
meas tran t_xf when v(tf)=v(cf) cross=1 from=1n
meas tran v_xr find v(tr) when v(tr)=v(cr) cross=1 from=1n
meas tran v_xf find v(tf) when v(tf)=v(cf) cross=1 from=1n
let ap_r = (t_tapr - t_ck) * 1e12
let ap_f = (t_tapf - t_ck) * 1e12
let split = ap_r - ap_f
let buf_r = (t_xr - t_tapr) * 1e12
let buf_f = (t_xf - t_tapf) * 1e12
echo "aperture_rise_ps = $&ap_r"
echo "aperture_fall_ps = $&ap_f"
echo "odd_even_ps = $&split"
echo "buffer_rise_ps = $&buf_r"
echo "buffer_fall_ps = $&buf_f"
echo "cross_rise_v = $&v_xr"
echo "cross_fall_v = $&v_xf"
.endc
.end
