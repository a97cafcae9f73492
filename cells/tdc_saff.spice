* sense-amplifier flip-flop, StrongARM latch and NAND SR latch
* Mirror-symmetric about its inputs. The input wiring is drawn in the sampler column, so a
* bench that places a lone SAFF adds its own wire estimate.

.subckt tdc_saff clk inp inn q qb vdd vss

* tail and input pair
XMN0 tail clk vss vss sg13_lv_nmos w=3u l=0.13u $ fast tail pull-down after the clock
XMN1 dp inp tail vss sg13_lv_nmos w=1u l=0.13u $ about 1.5 fF gate for the tap buffer
XMN2 dn inn tail vss sg13_lv_nmos w=1u l=0.13u $ about 1.5 fF gate for the tap buffer

* Ties dp to dn after a decision. Once the inputs swap with the clock still high, the
* low output would otherwise float on an off input transistor and leak towards a flip.
XMN5 dp vdd dn vss sg13_lv_nmos w=0.15u l=0.5u $ weak, far below the pair during a decision

* regeneration
XMN3 sb rb dp vss sg13_lv_nmos w=1u l=0.13u $ regeneration speed
XMN4 rb sb dn vss sg13_lv_nmos w=1u l=0.13u $ regeneration speed
XMP3 sb rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ restores the losing side
XMP4 rb sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ restores the losing side

* precharge
XMP1 sb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset well inside a clock low
XMP2 rb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset well inside a clock low
XMP5 dp clk vdd vdd sg13_lv_pmos w=0.22u l=0.13u $ clears the last decision
XMP6 dn clk vdd vdd sg13_lv_pmos w=0.22u l=0.13u $ clears the last decision

* SR latch
XMP7 q sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ flip-flop input and wire
XMP8 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ flip-flop input and wire
XMN7 q sb set vss sg13_lv_nmos w=0.6u l=0.13u $ two-stack, light load on sb
XMN8 set qb vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-stack, light load on sb
XMP9 qb rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mirror of the q side
XMP10 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mirror of the q side
XMN9 qb rb reset vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of the q side
XMN10 reset q vss vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of the q side

.ends tdc_saff
