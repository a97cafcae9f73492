anktdc sweep at the sweep's own time step, six conversions
.param force=0 stop_first=-100p stop_step=60p conversions=6 max_step=0.5n
.include ../sweep_body.inc
