anktdc sweep's accurate part after one loose conversion, at the sweep's own accurate stops
.param force=0 ovr_code=2 lead_in=52n stop_first=1.76n stop_step=60p conversions=1 fine_conversions=2 max_step=0.5n
.include ../sweep_body.inc
