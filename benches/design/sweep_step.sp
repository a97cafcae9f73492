anktdc sweep at a 10 ps maximum time step, six conversions
.param force=0 stop_first=-100p stop_step=60p conversions=6 max_step=10p
.include ../sweep_body.inc
