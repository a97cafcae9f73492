anktdc acceptance sweep
.param force=0 stop_first=-100p stop_step=60p conversions=32 max_step=0.5n
.include sweep_body.inc

* Tighter truncation control than the other benches, because at reltol 1e-3 the extracted line
* read 1.1 % to 2.2 % slower than at a 10 ps maximum step; these settings read within 0.5 % of it
* at every corner. This line overrides the sign-off options.
.option reltol=5e-4 trtol=0.5
