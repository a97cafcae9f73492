anktdc supply power at mid-scale
.param force=0 stop_first=640p stop_step=0
.include core_bench.inc

.tran 0.5n 152.5n

.control
set num_threads=1
save vdd#branch half
run

* ten conversions after capture, core supply only
let mid = v(half)[0]
meas tran charge integ vdd#branch from=52n to=152n
let supply_mw = -charge * mid * 2 / 100n * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end
