* anktdc delay unit: one delay cell and its tap buffer, the drawn repeat of the line

.subckt tdc_delay_unit in out t c en3 en3_b en4 en4_b vdd vss
Xcell in out en3 en3_b en4 en4_b vdd vss tdc_delay_cell
Xtap out t c vdd vss tdc_tap_buffer
.ends tdc_delay_unit
