anktdc supply power at mid-scale
.param force=0 ovr_code=2 lead_in=52n stop_first=640p stop_step=0
.include core_bench.inc

.tran 0.5n 72.5n

.control
set num_threads=1
save vdd#branch half
run

* The first conversion after capture draws about 3 % more than the ones after it, which agree
* within 0.05 %, so the figure is the second conversion's, core supply only.
let mid = v(half)[0]
meas tran charge integ vdd#branch from=62n to=72n
let supply_mw = -charge * mid * 2 / 10n * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end
