# Block benches at two crossing corners

The SAFF, stop tree and tap buffer design benches at slow process, 1.08 V and 0 C (class 2, the
slow class) and at fast process, 1.08 V and 105 C (class 1, the typical class), next to the
whole-circuit crossing sweeps of `doc/crossings.md`. Schematic, no mismatch, MOS corner models
only, each from one run of the command beside it (run on 2026-12-23, the cells as committed with
this file).

| Figure | ss, 1.08 V, 0 C | ff, 1.08 V, 105 C | Bench |
|---|---|---|---|
| SAFF clock to q, falling q (ps) | 329.4 | 184.4 | `saff` |
| SAFF clock to q, rising q (ps) | 228.3 | 122.5 | `saff` |
| SAFF timing offset behind a rising tap (ps) | -70.8 | -47.4 | `saff` |
| SAFF timing offset behind a falling tap (ps) | -67.5 | -42.9 | `saff` |
| Stop tree, clock pin to leaf (ps) | 321.0 | 209.3 | `stop_tree` |
| Stop tree, leaf skew (ps) | 0.63 | 0.67 | `stop_tree` |
| Stop tree, leaf rise time (ps) | 90.0 | 69.4 | `stop_tree` |
| Tap aperture, rising tap (ps) | -40.2 | -18.7 | `tap_aperture` |
| Tap aperture, falling tap (ps) | -37.2 | -23.3 | `tap_aperture` |
| Tap aperture, rising minus falling (ps) | -3.0 | +4.6 | `tap_aperture` |

Commands, from the project's root:

    make design BENCH=saff CORNER=slow PROCESS=ss VDD=1.08 TEMP=0 RUN=ss_1v08_0c
    make design BENCH=saff CORNER=typical PROCESS=ff VDD=1.08 TEMP=105 RUN=ff_1v08_105c

and the same with `BENCH=stop_tree` and `BENCH=tap_aperture`. `CORNER` sets only the class, and
so the legs that conduct. With these commands the tap aperture bench drives its tap from a cell
on 4 legs at the slow point and on 3 at the fast one.

Every SAFF still decides within its clock phase, and the stop tree's skew stays under 1 ps. The
difference between rising and falling taps, 3.0 ps to 4.6 ps here, is a systematic step between
odd and even codes of about 0.1 LSB. The whole-circuit sweeps show such a step after the probed
t/c crossing: the sweep's post script bounds how much later odd SAFFs sample than even ones
(`odd_even_delay_min_ps`, `odd_even_delay_max_ps`), and in 6 of 20 sweeps the lower bound is
above 0 (0.6 ps to 3.1 ps), in none the upper bound below 0. The tap aperture bench times the tap
node rather than the t/c crossing, so it also holds the tap buffer's rise and fall difference, and
its figures are not the same quantity. The step stands on the pending list
(`saff_sampling_spread`).
