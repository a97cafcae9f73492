# anktdc

anktdc is a 5-bit time-to-digital converter macro on IHP SG13G2. It measures the skew from a
rising edge on `start` to a rising edge on `stop` with a 40 ps LSB over a 1.28 ns range, one
conversion every 10 ns, on a 1.08 V to 1.32 V core supply from 0 °C to 105 °C. A tapped line of
31 delay cells is sampled on the stop edge by 31 sense-amplifier flip-flops (SAFFs). After reset,
a PVT corner detector times an RC line against the 100 MHz clock and sets how many of the four
legs of every delay cell conduct (4 slow, 3 typical, 2 fast), so the LSB holds across corners.

The circuit is hand-written SPICE on `sg13_lv_nmos` and `sg13_lv_pmos`, with kit standard cells
inside the sequencer. Two blocks are drawn in Magic from the kit's device generators: the delay
line with its tap buffers (`layout/tdc_delay_line.tcl`) and, directly above it, the sampler column
with the SAFFs, the stop input buffer, the stop tree and the stop_out buffer
(`layout/tdc_sampler.tcl`). Every bench that holds either block simulates its extraction.
A real-number model of the macro (`model/tdc_model.sv`) takes its delays from a short
whole-circuit run at each corner, and the code-density engine (`rtl/tdc_cde.sv`) counts codes for
production test and goes through the stock OpenROAD flow. The datasheet is `doc/datasheet.md`.
What is open stands in `signoff/pending`, which `.ci/run` prints before the checks.

## Block diagram

```
                                         drawn sampler column
 stop  -> [input buffer] -> [stop tree 1-2-4-8] -> [dummy | end | SAFF 1 .. SAFF 31 | end] -> q[30:0]
                                     \-- leaf 7 -> [stop_out buffer] ----------------------> stop_out
                                                       ^ t, c straight up on metal2
 start -> [input buffer] -> [start replica] -> [near dummy | unit 0 .. unit 31 | far dummy]   drawn line
                                                 unit = delay cell + tap buffer (t, c)
                                                 en3/en3_b, en4/en4_b from the decoder
 clk   -> [input buffer] -> [clock gate] -> [RC line] -> taps 24, 29 -> [capture flops]
 rst_n, ovr_en, ovr_code[1:0] -> [sequencer, override mux, leg decoder] ------------------> cls[1:0]
```

`tdc_core` holds the detector, the sequencer and `tdc_converter`, which is the signal path from
the start and stop pins to q. The two drawn blocks are the leaves `tdc_delay_line` and
`tdc_sampler`, and the input buffers of start and clk, the start replica and the detector are
still schematics with estimated wire loads.

## Layout

![Sampler column over the delay line](doc/layout_sampler.png)

The picture shows the sampler column placed on the delay line, and below it a close view of the
tree's root over SAFFs 15 to 18.

The line's unit is 11.95 µm by 17.85 µm and is placed 34 times at one pitch in one orientation, so
the line is 406.3 µm long. The four leg columns of the delay cell sit side by side with the tap
buffer beside them. The enables and supplies run along the array on metal3 and metal1, and t and
c leave every unit on metal2 at its top edge. The hop from one unit's output to the next unit's
input is drawn in the top cell, so the near dummy (input tied to vss) drives nothing. Every tap
node carries 8.34 fF of extracted wiring (`doc/layout_delay_line.png` shows the line alone).

The sampler column is 410.8 µm by 23.0 µm and uses the line's coordinates, so slot s sits over
unit s and t and c go straight up into it. A row of 34 identical SAFFs (8.8 µm by 8.7 µm) holds a
load-only dummy over the near dummy, the end SAFF of tap 0, SAFFs 1 to 31 and the end SAFF of the
far dummy. Every SAFF is mirror-symmetric about an axis midway between its t and c entries and is
placed flipped, so t meets its inn side and c its inp side, which sets the drawn SAFF's small
residual offset against the tap buffers' odd/even step. Both latch outputs go up on metal4, and
odd slots take their code bit from qb, even ones from q, at the top edge. The stop tree runs in a 14.3 µm channel above the SAFFs,
with one metal3 track a level, each leaf at the middle of its four slots and each upper level at
the middle of its two loads. The stop input buffer sits at the root and the stop_out buffer over
the far end slot. The extraction puts 0.48 fF of wiring on every SAFF input (inp and inn within
0.003 fF of each other) and about 17.1 fF on each leaf net.

## Results

Figures come from ngspice 45 with the kit's models. "Extracted" means the delay line and the
sampler column were simulated from their drawn layouts (capacitance only) and every other block
from its schematic. "Before" is the clean-clone CI of b277fc9 on the same 8-core EPYC host, with
only the line drawn and the SAFFs and stop tree on their schematics with estimated wiring. CI means
the clean-clone run of `.ci/run` at 2e95bc1 (`signoff run` on `signoff/anktdc.toml`,
`signoff/delay_line.toml` and `signoff/sampler.toml`), whose per-run figures are in
`build/signoff/NAME/report.json`. The sweep, sweep_forced, power, model and detector figures
below are the same in the clean-clone CI at 447f8eb, which differs only in the dnl staircase's
ends and the replica fault. Sign-off's own table calls the rows of `signoff/anktdc.toml` "met on
the schematic", but every run of those rows simulates Magic's extraction of both drawn blocks
(`build/signoff/anktdc/netlists/`).

| Figure | Limit | Before (one drawn block) | CI, two drawn blocks (extracted) | Run |
|---|---|---|---|---|
| LSB at typical, slow, fast (detector sets the legs) | 36 ps to 44 ps at typical, 30 ps to 54 ps at each corner | 37.567, 47.233, 35.933 ps | 37.567, 47.267, 35.933 ps | `sweep`, accurate conversion |
| LSB at typical, slow, fast, class forced to typical | none (input to the spread goal) | 37.823, 60.623, 25.307 ps | 37.953, 60.750, 25.340 ps | `sweep_forced` (reltol 1e-3) |
| LSB spread with the detector against forced | at most 0.7 | 0.320 | 0.320 | goal `lsb_spread_ratio` |
| LSB stretch band at every corner | 34 ps to 48 ps | met at the three named corners | met at the three named corners; missed at ss, 1.32 V, 105 °C, where the detector reads slow (11) at the top supply and the LSB is 31.03 ps (`signoff sim signoff/anktdc.toml sweep --corner slow --at vdd=1.32 --samples 0 -j 1`, run outside CI on the design files of 2e95bc1, extracted line and sampler) | `sweep` |
| Endpoint INL at typical, slow, fast, of the probed crossings (leaves out the odd/even sampling step, so the codes' own INL is larger) | ±1.5 LSB | 0.065, 0.071, 0.097 LSB | 0.059, 0.079, 0.097 LSB | `sweep`, accurate conversion |
| First transition at typical, slow, fast: tap 1's probed crossing less the sampling delay fitted over all SAFFs (code 1 itself begins earlier by part of the odd/even sampling step) | 0 to 2 LSB (project row) | 1.176, 1.316, 1.195 LSB | 1.333, 1.170, 1.352 LSB | `sweep` |
| Code span, conversions out of order, q unsettled at 1.0 ns, bits at the code's edge apart | 31, 0, 0 | 31, 0, 0 at every corner | 31, 0, 0 at every corner | `sweep` |
| Odd minus even SAFF sampling delay, bounds | none | -1.12..16.10, -4.40..10.10, 1.90..10.30 ps | -0.20..8.00, -5.10..6.80, -0.80..8.20 ps | `sweep` |
| Supply power at typical | at most 1.0 mW | 0.554 mW | 0.557 mW | `power` |
| Stop arrival spread over the 31 SAFF clocks, whole circuit | at most 2 ps (project row `stop_skew`) | 0.40, 0.61, 0.22 ps | 0.81, 1.46, 0.56 ps | `model` |
| Stop arrival spread, column alone from a kit driver | at most 2 ps (project row `stop_spread`) | | 0.83, 1.49, 0.50 ps | `signoff/sampler.toml` bench `sampler` |
| Each slot's systematic time offset, no mismatch (largest from the mean) | under 1 ps (design target) | | 0.76, 0.91, 0.61 ps; odd minus even 0.86, 0.31, 0.74 ps | `sampler`, 0.5 ps staircase |
| Extracted wiring on inp and inn, SAFF 1 and SAFF 2 | within 0.05 fF (design target) | 0.5 fF each (estimate) | t1 0.482, c1 0.481, t2 0.479, c2 0.481 fF (c on inp, t on inn) | `sampler` |
| First transition of the model | 0 to 2 LSB (project row `model_first_transition`) | 1.278, 1.376, 1.280 LSB | 1.384, 1.375, 1.390 LSB | `model` |
| stop pin to stop_out | none | 342.1, 540.3, 234.0 ps | 308.3, 494.3, 207.9 ps | `model` |
| Model LSB and full-range INL | LSB within 5 % of the sweep's (goal `model_lsb_error`) | 37.567, 47.233, 35.933 ps; 0.076, 0.081, 0.093 LSB | 37.567, 47.267, 35.967 ps; 0.055, 0.068, 0.112 LSB | `model` (model) |
| Line alone, LSB at typical, slow, fast | 30 ps to 54 ps | 37.49, 47.02, 35.93 ps | 37.49, 47.02, 35.93 ps | `signoff/delay_line.toml` bench `line` |
| DRC and LVS of the drawn line and sampler column | zero errors, match | line clean, match | both clean, match (sampler 718 devices, 101 ports) | `delay_line`, `sampler` |
| Detector class error at typical, slow, fast | 0 | 0, 0, 0 | 0, 0, 0 | `detector` (schematic) |
| Tap 29 after launch at typical, slow, fast | none | 5.309, 8.783, 3.621 ns | 5.309, 8.787, 3.621 ns | `detector` (schematic) |
| Detector at 1.08 V, 40 mismatch samples a corner | at most 1 class off, no invalid state | met | met | `detector` (schematic) |
| DNL yield at slow, 40 mismatch samples, of the probed crossings (leaves out the odd/even sampling step, so the codes' own DNL is larger) | at least 0.95 with worst \|DNL\| at most 0.6 LSB | 40 of 40, worst 0.153 to 0.325 LSB | 40 of 40, worst 0.093 to 0.306 LSB, mean offset sigma 1.68 ps, no threshold on the coarse steps | `dnl` (extracted) |
| SAFF hold, 10 µs with swapped inputs at 105 °C | 0 flips | 0 | 0 | `saff_hold` (schematic lone SAFF) |
| Engine histogram DNL error, typical and slow sets | at most 0.1 LSB | 0.0586, 0.0628 LSB | 0.0586, 0.0628 LSB | `engine` (Icarus) |
| Engine failures, unknown outputs after reset | 0, 0 | 0, 0 | 0, 0 | `engine`, `reset` (Icarus) |
| Engine route violations, slack at slow and fast with 5 % derate | 0, at least 0 | 0; 1.154/0.286, 6.334/0.121 ns | 0; 1.154/0.286, 6.334/0.121 ns | `flow` |

The planted faults are all caught in CI: the capture edge on `detector`, the start replica's trim
PMOS at 0.3 um length on `model_first_transition`, leaf 5's PMOS drawn at the NMOS width in the
sampler script on `stop_skew`, bin saturation on `engine`, a leg's enable gate on the wrong track
in the line by LVS, and SAFF 13's clock drop on the level-3 track in the sampler by LVS.

The sweep reads its codes from 32 steps at reltol 1e-3 and trtol 1 and its LSB and INL from one
more conversion in the same transient at reltol 5e-4 and trtol 0.5, which read within 0.5 % of a
10 ps maximum step at each corner when it was checked with the line drawn (`sweep_short` against
`sweep_step` in `benches/crossings.toml`: +0.15 %, +0.46 % and +0.10 %). That check was not rerun
with the sampler drawn. The odd/even sampling step of the tap buffers stands on the pending list.
Because of it, which conversion lands next to which transition matters: with an earlier trim of
the start replica, one conversion at slow read a code below its probes (design notes).

The crossing table (`doc/crossings.md`) still holds the runs made with only the line drawn. Its 17
sweep points and tt 1.14 V 45 C were not rerun on the final decks in this change, and stand on the
pending list. Operating-point runs of the committed whole-circuit deck at all 21 points found a
point at each (design notes).

The clean-clone CI at 2e95bc1 ended SIGNOFF PASS on all three configurations with every planted
fault caught, and `.ci/run` printed 1294 s of wall time and 8034 s user + 75 s sys = 8108 s of CPU
(135.1 CPU minutes). The same host ran the CI of b277fc9 in a clean clone earlier the same
evening: 7803 s for `.ci/run` (the lock check failed there, since the two new locked files were
missing, so make stopped after `signoff/anktdc.toml`) plus 169 s for `signoff/delay_line.toml` run
after it in the same clone, 7972 s (132.9 CPU minutes) in all. CI's CPU time grew by 1.7 %. Summed
from the run folders (each run's first to last file time):

| Bench | Runs | CPU minutes before (b277fc9) | after (2e95bc1) |
|---|---|---|---|
| `sweep` | 3 | 47.0 | 44.4 |
| `dnl` | 40 | 32.0 | 35.3 |
| `detector` | 123 | 30.1 | 23.8 |
| `model` | 3 | 4.7 | 4.9 |
| stop-leaf fault (`model`) | 3 | 4.3 | 4.7 |
| replica fault (`model`) | 3 | | 4.7 |
| `sweep_forced` | 3 | 3.3 | 3.3 |
| `flow` (folder time, runs on two cores) | 1 | 3.0 | 3.0 |
| `line` | 3 | 2.5 | 2.3 |
| `sampler` | 3 | | 2.2 |
| `power` | 1 | 1.8 | 1.9 |
| `engine`, saturation fault, capture fault, `saff_hold`, `reset` | 9 | 2.1 | 2.2 |

At about 135 CPU minutes a 2-core machine of the slower kind (1.6 times) would take about
108 minutes, against the 120 allowed, and the architecture's 30-minute aim is not met, so
`ci_time` stays on the pending list.

## Tools

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Magic, Netgen and KLayout for the layout and its checks.
- Icarus Verilog 13 for the model and engine benches, and Yosys with `read_slang` and
  OpenROAD-flow-scripts (`$FLOW_HOME`, platform `ihp-sg13g2`) for the engine's flow.
- Python 3 with numpy, pytest and matplotlib (`make setup` installs them).
- GNU make and patch.
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list.

## Commands

    make sweep      # the acceptance sweep at typical (CORNER=slow or fast for the others)
    make check      # the tests: layouts, pytest, then signoff run on the three configurations

Both start from a fresh clone: `make sweep` installs the Python packages and draws both blocks
before its run (17 CPU minutes at typical on the EPYC host from a fresh clone at 319517b, with
LSB 37.567 ps), and `make check` is what `.ci/run` calls.

`make layout` draws the line and the sampler column into `build/layout/`, and `make layout-plot`
and `make layout-plot-sampler` redraw the two pictures. `make flow` takes the engine through the OpenROAD flow into `build/flow/`, and
`make plots RUNS=build/signoff/anktdc` redraws the datasheet's plots from a sign-off run. `make design BENCH=name CORNER=typical|slow|fast [PROCESS=] [VDD=] [TEMP=] [SEED=] [RUN=]`
runs one design bench from `benches/design/` on the schematic, outside sign-off. The crossing runs
outside CI are made by `benches/crossings.py` on the corners of `benches/crossings.toml`.

## Layout of the repository

- `cells/`: one block a file, SPICE subcircuits with the reason for each size beside the device.
- `layout/`: the Magic scripts of the delay line and the sampler column, and the plot script.
- `benches/`: the sign-off benches (`sweep`, `sweep_forced`, `power`, `detector`, `dnl`,
  `saff_hold`, `line`, `model`, `engine`, `reset`, `sampler`), the crossing configuration and
  `benches/design/`, the design benches.
- `model/`: the real-number model of the macro. `rtl/`: the code-density engine. `flow/`: its
  OpenROAD flow settings and the `flow` bench.
- `tdcmeas/`: measurements (LSB, INL, DNL, SAFF offsets, order and q-valid checks) with tests in
  `tests/`.
- `signoff/`: the three configurations (`anktdc`, `delay_line`, `sampler`), the locked limits and
  the pending list.
- `doc/`: the datasheet (`datasheet.md`) with its plots, made by `doc/plots/make_plots.py`, the
  review table (`design_review.rst`), the design notes (`design_notes.md`) and the crossing table
  (`crossings.md`).
