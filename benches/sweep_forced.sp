anktdc class forced to typical, a few conversions at mid-scale
.param force=1 stop_first=640p stop_step=0 conversions=4 max_step=0.5n
.include sweep_body.inc
