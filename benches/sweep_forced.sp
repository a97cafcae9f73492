anktdc acceptance sweep, class forced to typical
.param force=1 stop_first=-100p stop_step=60p
.include sweep_body.inc
