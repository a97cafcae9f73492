* anktdc tap buffer, complement then true

.subckt tdc_tap_buffer in t c vdd vss

XMN1 c in vss vss sg13_lv_nmos w=0.45u l=0.13u $ third of a leg, light tap load
XMP1 c in vdd vdd sg13_lv_pmos w=0.68u l=0.13u $ 1.5x NMOS
XMN2 t c vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives one SAFF input only
XMP2 t c vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ 1.5x NMOS

Cw_t t vss 0.5f $ wire estimate
Cw_c c vss 0.5f $ wire estimate

.ends tdc_tap_buffer
