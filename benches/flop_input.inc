* q load: the D input stage of the kit's sg13g2_dfrbp_1, clock low as in the engine at rest
* The whole flop is 34 devices, a third of the sweep's transistors. Its D pin sees only this
* stage's gates, so the four devices below load q alike (flop_load design bench).

.subckt flop_input d vdd vss
XN0 db d nx vss sg13_lv_nmos w=0.42u l=0.13u $ kit D device
XN1 nx vdd vss vss sg13_lv_nmos w=0.42u l=0.13u $ kit reset device, reset released
XP1 db d vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ kit D device
XP0 db vdd vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ kit reset pull-up, off
.ends flop_input
