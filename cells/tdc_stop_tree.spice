* stop distribution: input buffer, 1-2-4-8 inverter tree and stop_out buffer
* The wiring is drawn in the sampler column, so the nets carry no estimate here.

.subckt tdc_stop_tree stop ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 stop_out vdd vss

* input buffer at the root, sized as tdc_inbuf so that the start and stop paths track
XMNi1 si stop vss vss sg13_lv_nmos w=0.74u l=0.13u $ inv_1 size, under 4 fF input
XMPi1 si stop vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ inv_1 size
XMNi2 s0 si vss vss sg13_lv_nmos w=2.22u l=0.13u ng=2 $ fanout 3 into level 1
XMPi2 s0 si vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2 $ fanout 3

* level 1
XMN1 s1 s0 vss vss sg13_lv_nmos w=4u l=0.13u $ 190 um wire and two level-2 inputs
XMP1 s1 s0 vdd vdd sg13_lv_pmos w=8u l=0.13u $ 2x NMOS, equal edges

* level 2
XMN2a s2a s1 vss vss sg13_lv_nmos w=3.6u l=0.13u $ 95 um wire and two level-3 inputs
XMP2a s2a s1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges
XMN2b s2b s1 vss vss sg13_lv_nmos w=3.6u l=0.13u $ 95 um wire and two level-3 inputs
XMP2b s2b s1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u $ 2x NMOS, equal edges

* level 3
XMN3a s3a s2a vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3a s3a s2a vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
XMN3b s3b s2a vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3b s3b s2a vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
XMN3c s3c s2b vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3c s3c s2b vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges
XMN3d s3d s2b vss vss sg13_lv_nmos w=3u l=0.13u $ 48 um wire and two leaf inputs
XMP3d s3d s2b vdd vdd sg13_lv_pmos w=6u l=0.13u $ 2x NMOS, equal edges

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

* stop_out buffer, first stage loads ck7 like one SAFF clock
* Its input sits in the tree channel, without the drop and clock wiring of a SAFF (2.6 fF in the
* extraction), so its gate makes up for them: sized as a SAFF's clock pin, leaf 7 ran 3.5 ps early at slow.
XMN5 so ck7 vss vss sg13_lv_nmos w=2.25u l=0.13u $ with XMP5, a SAFF clock pin's gate and wiring
XMP5 so ck7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ 2x NMOS, equal edges
XMN6 stop_out so vss vss sg13_lv_nmos w=1u l=0.13u $ flip-flop clock and 10 fF of wire
XMP6 stop_out so vdd vdd sg13_lv_pmos w=2u l=0.13u $ flip-flop clock and 10 fF of wire

.ends tdc_stop_tree
