anktdc sweep at the acceptance sweep's own settings, six conversions
.param force=0 stop_first=-100p stop_step=60p conversions=6 max_step=0.5n
.include ../sweep_body.inc
.option reltol=5e-4 trtol=0.5
