anktdc sweep's accurate part at a 10 ps maximum time step, three conversions
.param force=0 stop_first=-100p stop_step=60p conversions=3 fine_conversions=0 max_step=10p
.include ../sweep_body.inc
