* anktdc start replica, stands for the stop tree and SAFF sampling delay less one cell

.subckt tdc_start_replica in out vdd vss

* Retune the delay with the second stage width. The first stage is minimum size and the
* second a fanout-4.4 load on it, which puts the first transition near 1.2 LSB at every corner
* with the drawn stop tree and SAFFs.
XMNa a in vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, light load on the input buffer
XMPa a in vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ 1.5x NMOS
XMNb b a vss vss sg13_lv_nmos w=0.8u l=0.13u $ delay trim for the drawn tree
XMPb b a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 1.5x NMOS
XMN1 mid b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 $ plain inverter, tracks the tree
XMP1 mid b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 $ 1.5x NMOS
XMN2 out mid vss vss sg13_lv_nmos w=4.44u l=0.13u ng=4 $ fanout 3, drives cell 0 (about 18 fF)
XMP2 out mid vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=4 $ 1.5x NMOS

Cw_a a vss 1f $ wire estimate
Cw_b b vss 1f $ wire estimate
Cw_mid mid vss 1f $ wire estimate
Cw_out out vss 2f $ wire estimate

.ends tdc_start_replica
