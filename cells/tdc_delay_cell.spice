* anktdc current-starved delay cell

.subckt tdc_delay_cell in out en3 en3_b en4 en4_b vdd vss

* pull-down legs, input device at the output
* We keep the enable at the rail. Moving it to the output isolates an off leg, but every on leg
* then charges its own inner node, and 2 and 4 legs scale the delay worse than with this order.
XMN1 out in nx1 vss sg13_lv_nmos w=1.56u l=0.13u ng=2 $ 38 ps with 3 legs on the extracted line
XMN2 out in nx2 vss sg13_lv_nmos w=1.56u l=0.13u ng=2 $ equal leg
XMN3 out in nx3 vss sg13_lv_nmos w=1.56u l=0.13u ng=2 $ equal leg
XMN4 out in nx4 vss sg13_lv_nmos w=1.56u l=0.13u ng=2 $ equal leg
XEN1 nx1 vdd vss vss sg13_lv_nmos w=8.74u l=0.13u ng=2 $ 5.6x input, static gate
XEN2 nx2 vdd vss vss sg13_lv_nmos w=8.74u l=0.13u ng=2 $ 5.6x input, static gate
XEN3 nx3 en3 vss vss sg13_lv_nmos w=8.74u l=0.13u ng=2 $ 5.6x input, static gate
XEN4 nx4 en4 vss vss sg13_lv_nmos w=8.74u l=0.13u ng=2 $ 5.6x input, static gate

* pull-up legs
XMP1 out in px1 vdd sg13_lv_pmos w=2.36u l=0.13u ng=2 $ 1.5x NMOS, rise matches fall
XMP2 out in px2 vdd sg13_lv_pmos w=2.36u l=0.13u ng=2 $ equal leg
XMP3 out in px3 vdd sg13_lv_pmos w=2.36u l=0.13u ng=2 $ equal leg
XMP4 out in px4 vdd sg13_lv_pmos w=2.36u l=0.13u ng=2 $ equal leg
XEP1 px1 vss vdd vdd sg13_lv_pmos w=13.22u l=0.13u ng=2 $ 5.6x input, static gate
XEP2 px2 vss vdd vdd sg13_lv_pmos w=13.22u l=0.13u ng=2 $ 5.6x input, static gate
XEP3 px3 en3_b vdd vdd sg13_lv_pmos w=13.22u l=0.13u ng=2 $ 5.6x input, static gate
XEP4 px4 en4_b vdd vdd sg13_lv_pmos w=13.22u l=0.13u ng=2 $ 5.6x input, static gate

.ends tdc_delay_cell
