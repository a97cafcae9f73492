anktdc sweep's accurate part after one loose conversion, at a 10 ps maximum time step
.param force=0 ovr_code=2 lead_in=52n stop_first=1.76n stop_step=60p conversions=1 fine_conversions=2 max_step=10p
.include ../sweep_body.inc
