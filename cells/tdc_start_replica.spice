* anktdc start replica, stands for the stop tree less one cell and one tap buffer

.subckt tdc_start_replica in out vdd vss

* Retune the delay with the first stage width, or add an inverter pair ahead of it.
XMN1 mid in vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 $ delay trim stage
XMP1 mid in vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 $ 1.5x NMOS
XMN2 out mid vss vss sg13_lv_nmos w=4.44u l=0.13u ng=4 $ fanout 3, drives cell 0 (about 18 fF)
XMP2 out mid vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=4 $ 1.5x NMOS

Cw_mid mid vss 1f $ wire estimate
Cw_out out vss 2f $ wire estimate

.ends tdc_start_replica
