anktdc sweep's accurate part alone, three conversions
.param force=0 stop_first=-100p stop_step=60p conversions=3 fine_conversions=0 max_step=0.5n
.include ../sweep_body.inc
.option reltol=5e-4 trtol=0.5
