* detector RC stage, non-inverting

.subckt tdc_det_stage in out pre_b vdd vss

* input inverter
XMN1 drive in vss vss sg13_lv_nmos w=0.3u l=0.13u $ well below the resistor
XMP1 drive in vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ small load on the previous stage

* RC node
XMR rc vdd drive vss sg13_lv_nmos w=0.15u l=0.2u $ always on, long for tau2
XMC vss rc vss vss sg13_lv_nmos w=0.54u l=0.5u $ gate capacitor, trimmed to 184 ps
XMP2 rc pre_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ precharge, minimum load on rc

* output inverter
XMN2 out rc vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on rc
XMP3 out rc vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ rising output is the timed edge

Cw_rc rc vss 1f $ wire estimate
Cw_out out vss 1f $ wire estimate

.ends tdc_det_stage
