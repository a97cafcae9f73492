* anktdc tap buffer: true and complement each leave through an equal output inverter; the
* complement's first stage is an always-on transmission gate instead of an inverter, so both
* outputs switch with the same edge shape and t and c cross at one level on both tap edges

.subckt tdc_tap_buffer in t c vdd vss

XMN1 x in vss vss sg13_lv_nmos w=0.6u l=0.13u $ half a leg; rising and falling taps reach the crossing 1.7 ps apart
XMP1 x in vdd vdd sg13_lv_pmos w=0.59u l=0.13u $ t/c cross at equal levels on rising and falling taps at typical
XMN2 t x vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives one SAFF input only
XMP2 t x vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ 1.5x NMOS
XMN3 y vdd in vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, delay of the first inverter
XMP3 y vss in vdd sg13_lv_pmos w=0.45u l=0.13u $ pass gate, passes the high level
XMN4 c y vss vss sg13_lv_nmos w=0.6u l=0.13u $ equal to the t inverter
XMP4 c y vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ equal to the t inverter

.ends tdc_tap_buffer
