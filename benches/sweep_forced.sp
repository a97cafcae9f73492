anktdc class forced to typical, one conversion at mid-scale after the first
* The override holds the class from reset, so the conversions need not wait for the detector.
.param force=1 ovr_code=2 lead_in=12n stop_first=640p stop_step=0 conversions=2 fine_conversions=0 max_step=0.5n
.include sweep_body.inc
