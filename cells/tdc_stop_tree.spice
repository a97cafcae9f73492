* stop distribution, 1-2-4-8 inverter tree and stop_out buffer
* Wire estimates are for a SAFF column at the drawn line's 11.95 um pitch, about 380 um long.

.subckt tdc_stop_tree in ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stop_out vdd vss

* level 1
XMN1 s1 in vss vss sg13_lv_nmos w=4u l=0.13u $ 190 um wire and two level-2 inputs
XMP1 s1 in vdd vdd sg13_lv_pmos w=8u l=0.13u $ 2x NMOS, equal edges
Cw_s1 s1 vss 38f $ wire estimate

* level 2
XMN2a s2a s1 vss vss sg13_lv_nmos w=3.6u l=0.13u $ 95 um wire and two level-3 inputs
XMP2a s2a s1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN2b s2b s1 vss vss sg13_lv_nmos w=3.6u l=0.13u $ 95 um wire and two level-3 inputs
XMP2b s2b s1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
Cw_s2a s2a vss 19f $ wire estimate
Cw_s2b s2b vss 19f $ wire estimate

* level 3
XMN3a s3a s2a vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3a s3a s2a vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
XMN3b s3b s2a vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3b s3b s2a vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
XMN3c s3c s2b vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3c s3c s2b vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
XMN3d s3d s2b vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3d s3d s2b vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
Cw_s3a s3a vss 9.5f $ wire estimate
Cw_s3b s3b vss 9.5f $ wire estimate
Cw_s3c s3c vss 9.5f $ wire estimate
Cw_s3d s3d vss 9.5f $ wire estimate

* leaves, four SAFF clocks each
XMN4_0 ck0 s3a vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_0 ck0 s3a vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_1 ck1 s3a vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_1 ck1 s3a vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_2 ck2 s3b vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_2 ck2 s3b vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_3 ck3 s3b vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_3 ck3 s3b vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_4 ck4 s3c vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_4 ck4 s3c vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_5 ck5 s3c vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_5 ck5 s3c vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_6 ck6 s3d vss vss sg13_lv_nmos w=3.6u l=0.13u $ four 7.7 fF SAFF clocks, sharp edge
XMP4_6 ck6 s3d vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN4_7 ck7 s3d vss vss sg13_lv_nmos w=3.6u l=0.13u $ three SAFF clocks and stop_out, sharp edge
XMP4_7 ck7 s3d vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
Cw_ck0 ck0 vss 9f $ wire estimate
Cw_ck1 ck1 vss 9f $ wire estimate
Cw_ck2 ck2 vss 9f $ wire estimate
Cw_ck3 ck3 vss 9f $ wire estimate
Cw_ck4 ck4 vss 9f $ wire estimate
Cw_ck5 ck5 vss 9f $ wire estimate
Cw_ck6 ck6 vss 9f $ wire estimate
Cw_ck7 ck7 vss 9f $ wire estimate

* stop_out buffer, first stage loads ck7 like one SAFF clock
XMN5 so ck7 vss vss sg13_lv_nmos w=1.35u l=0.13u $ with XMP5, the 4.04 um of gate of a SAFF clock pin
XMP5 so ck7 vdd vdd sg13_lv_pmos w=2.7u l=0.13u $ 2x NMOS, equal edges
XMN6 stop_out so vss vss sg13_lv_nmos w=1u l=0.13u $ flip-flop clock and 10 fF of wire
XMP6 stop_out so vdd vdd sg13_lv_pmos w=2u l=0.13u $ flip-flop clock and 10 fF of wire

.ends tdc_stop_tree
