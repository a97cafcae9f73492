* anktdc delay line, cell 0 to cell 31 and a dummy

.subckt tdc_delay_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tapd en3 en3_b en4 en4_b vdd vss

* cells
Xcell0 in tap0 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell1 tap0 tap1 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell2 tap1 tap2 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell3 tap2 tap3 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell4 tap3 tap4 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell5 tap4 tap5 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell6 tap5 tap6 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell7 tap6 tap7 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell8 tap7 tap8 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell9 tap8 tap9 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell10 tap9 tap10 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell11 tap10 tap11 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell12 tap11 tap12 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell13 tap12 tap13 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell14 tap13 tap14 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell15 tap14 tap15 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell16 tap15 tap16 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell17 tap16 tap17 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell18 tap17 tap18 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell19 tap18 tap19 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell20 tap19 tap20 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell21 tap20 tap21 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell22 tap21 tap22 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell23 tap22 tap23 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell24 tap23 tap24 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell25 tap24 tap25 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell26 tap25 tap26 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell27 tap26 tap27 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell28 tap27 tap28 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell29 tap28 tap29 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell30 tap29 tap30 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xcell31 tap30 tap31 en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xdummy tap31 tapd en3 en3_b en4 en4_b vdd vss tdc_delay_cell

* wire estimates, cell hop and tap buffer stub
Cw_tap0 tap0 vss 2f $ wire estimate
Cw_tap1 tap1 vss 2f $ wire estimate
Cw_tap2 tap2 vss 2f $ wire estimate
Cw_tap3 tap3 vss 2f $ wire estimate
Cw_tap4 tap4 vss 2f $ wire estimate
Cw_tap5 tap5 vss 2f $ wire estimate
Cw_tap6 tap6 vss 2f $ wire estimate
Cw_tap7 tap7 vss 2f $ wire estimate
Cw_tap8 tap8 vss 2f $ wire estimate
Cw_tap9 tap9 vss 2f $ wire estimate
Cw_tap10 tap10 vss 2f $ wire estimate
Cw_tap11 tap11 vss 2f $ wire estimate
Cw_tap12 tap12 vss 2f $ wire estimate
Cw_tap13 tap13 vss 2f $ wire estimate
Cw_tap14 tap14 vss 2f $ wire estimate
Cw_tap15 tap15 vss 2f $ wire estimate
Cw_tap16 tap16 vss 2f $ wire estimate
Cw_tap17 tap17 vss 2f $ wire estimate
Cw_tap18 tap18 vss 2f $ wire estimate
Cw_tap19 tap19 vss 2f $ wire estimate
Cw_tap20 tap20 vss 2f $ wire estimate
Cw_tap21 tap21 vss 2f $ wire estimate
Cw_tap22 tap22 vss 2f $ wire estimate
Cw_tap23 tap23 vss 2f $ wire estimate
Cw_tap24 tap24 vss 2f $ wire estimate
Cw_tap25 tap25 vss 2f $ wire estimate
Cw_tap26 tap26 vss 2f $ wire estimate
Cw_tap27 tap27 vss 2f $ wire estimate
Cw_tap28 tap28 vss 2f $ wire estimate
Cw_tap29 tap29 vss 2f $ wire estimate
Cw_tap30 tap30 vss 2f $ wire estimate
Cw_tap31 tap31 vss 2f $ wire estimate
Cw_tapd tapd vss 2f $ wire estimate

.ends tdc_delay_line
