anktdc acceptance sweep
.param force=0 ovr_code=2 lead_in=52n stop_first=-100p stop_step=60p conversions=32 fine_conversions=1 max_step=0.5n
.include sweep_body.inc
