anktdc class forced to typical, one conversion at mid-scale after the first
.param force=1 stop_first=640p stop_step=0 conversions=2 fine_conversions=0 max_step=0.5n
.include sweep_body.inc
