* anktdc input buffer for start, stop and clk

.subckt tdc_inbuf in out vdd vss

XMN1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u $ inv_1 size, under 4 fF input
XMP1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ inv_1 size
XMN2 out mid vss vss sg13_lv_nmos w=2.22u l=0.13u ng=2 $ fanout 3, drives tree or replica
XMP2 out mid vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2 $ fanout 3

Cw_mid mid vss 0.5f $ wire estimate
Cw_out out vss 2f $ wire estimate

.ends tdc_inbuf
