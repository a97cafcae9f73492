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
What is open stands in `signoff/pending`.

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
far dummy. Every SAFF is mirror-symmetric about an axis midway between its t and c entries, takes
t on inp and c on inn, and sends both latch outputs up on metal4; even slots take their code bit
from the other output at the top edge. The stop tree runs in a 14.3 µm channel above the SAFFs,
with one metal3 track a level, each leaf at the middle of its four slots and each upper level at
the middle of its two loads. The stop input buffer sits at the root and the stop_out buffer over
the far end slot. The extraction puts 0.48 fF of wiring on every SAFF input (inp and inn within
0.003 fF of each other) and about 17.1 fF on each leaf net.

## Results

Figures come from ngspice 45 with the kit's models. "Extracted" means the delay line was
simulated from its drawn layout (capacitance only) and every other block from its schematic.
CI means the last clean-clone run of `.ci/run` (`signoff run signoff/anktdc.toml` and
`signoff run signoff/delay_line.toml`), whose per-run figures are in
`build/signoff/NAME/report.json`. C stands for each corner in turn. Sign-off's own table
(`build/signoff/anktdc/spec/table.md`) calls the rows of `signoff/anktdc.toml` "met on the
schematic", but every `sweep`, `sweep_forced`, `power` and `dnl` run simulates Magic's extraction of
the line, `build/signoff/anktdc/netlists/tdc_delay_line.spice`, with the other blocks on their
schematics.

| Figure | Limit | Value | Run |
|---|---|---|---|
| LSB at typical, slow, fast (detector sets the legs) | 36 ps to 44 ps at typical, 30 ps to 54 ps at each corner | 37.57, 47.23, 35.93 ps | CI, `sweep`, accurate conversion (extracted) |
| Time step of that conversion against a 10 ps maximum step | within 0.5 % (design target) | +0.15 %, +0.46 %, +0.10 % | `sweep_short` and `sweep_step` at C (extracted) |
| LSB at typical, slow, fast, class forced to typical | none (input to the spread goal) | 37.82, 60.62, 25.31 ps | CI, `sweep_forced` (extracted, reltol 1e-3) |
| LSB spread with the detector against forced | at most 0.7 | 0.320 | CI, goal `lsb_spread_ratio` (extracted) |
| LSB stretch band at every corner | 34 ps to 48 ps | met at all three corners | CI, `sweep` (extracted) |
| Endpoint INL at typical, slow, fast | ±1.5 LSB | 0.065, 0.071, 0.097 LSB | CI, `sweep`, accurate conversion (extracted) |
| First transition at typical, slow, fast | 0 to 2 LSB (project row) | 1.18, 1.32, 1.20 LSB | CI, `sweep` (extracted) |
| Code span (highest minus lowest code) at typical, slow, fast | 31 codes | 31, 31, 31 | CI, `sweep` (extracted) |
| Conversions out of order at typical, slow, fast | 0 | 0, 0, 0 | CI, `sweep` (extracted) |
| Conversions with q unsettled 1.0 ns after stop | 0 (project row) | 0, 0, 0 | CI, `sweep` (extracted) |
| Line alone, LSB at typical, slow, fast | 30 ps to 54 ps | 37.49, 47.02, 35.93 ps | CI, `signoff/delay_line.toml` bench `line` (extracted) |
| DRC and LVS of the drawn line | zero errors, match | clean, match | CI, `signoff/delay_line.toml` |
| Detector class error at typical, slow, fast | 0 | 0, 0, 0 | CI, `detector` (schematic) |
| Enables settled after the capture edge at typical, slow, fast | before the read at 4.0 cycles (5 ns after capture) | none switch, 2.66 ns (en4), 1.33 ns (en3) | CI, `detector` (schematic) |
| Detector at 1.08 V, 40 mismatch samples a corner | at most 1 class off, no invalid state | 1, 0, 1 class off at most (typical, slow, fast), no invalid state | CI, `detector` (schematic) |
| DNL yield at slow, 40 mismatch samples | at least 0.95 with worst \|DNL\| at most 0.6 LSB | 1.0 (40 of 40), worst \|DNL\| 0.153 to 0.325 LSB | CI, `dnl` (extracted transitions) |
| Supply power at typical | at most 1.0 mW | 0.554 mW | CI, `power` (extracted) |
| SAFF hold, 10 µs with swapped inputs at 105 °C | 0 flips | 0 at typical, slow, fast | CI, `saff_hold` (schematic) |
| Model LSB at typical, slow, fast | within 5 % of the sweep's (goal `model_lsb_error`) | 37.567, 47.233, 35.933 ps, error 0 to the printed digit | CI, `model` (short whole-circuit run, extracted, then the model) |
| Model full-range endpoint INL at typical, slow, fast | recorded | 0.076, 0.081, 0.093 LSB | CI, `model` (model) |
| Stop-tree skew over the 31 SAFF clocks at typical, slow, fast | at most 2 ps (project row `stop_skew`) | 0.40, 0.61, 0.22 ps | CI, `model` (extracted) |
| Engine histogram DNL against the programmed DNL, typical and slow delay sets | at most 0.1 LSB | 0.0586, 0.0628 LSB | CI, `engine` (Icarus) |
| Engine self-check failures | 0 | 0 | CI, `engine` (Icarus) |
| Engine outputs unknown after reset | 0 | 0 | CI, `reset` (Icarus) |
| Engine route violations, OpenROAD flow | 0 | 0 (4,036 cells) | CI, `flow` |
| Engine setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 | 1.154 and 0.286 ns slow, 6.334 and 0.121 ns fast | CI, `flow` |
| Stop tree delay and leaf skew at typical, slow, fast | 2 ps skew (design target) | 206, 325, 141 ps; 0.36, 0.63, 0.22 ps | `make design BENCH=stop_tree CORNER=C` (schematic) |
| Rising against falling tap sampling instant at slow, 4 legs | none | 5.8 ps | `make design BENCH=tap_aperture CORNER=slow` (schematic) |

The sweep reads its codes from 32 steps at reltol 1e-3 and trtol 1, which read the line about 1 %
slow but give codes that agree with their own conversion's probes. Its LSB and INL come from one
more conversion in the same transient at reltol 5e-4 and trtol 0.5, whose stop comes after tap 31.
That part (`sweep_short`, one loose conversion and two accurate ones at the same stops) reads
within 0.5 % of a 10 ps maximum step (`sweep_step`) at each corner: 37.538 against 37.480 ps at
typical (+0.15 %), 47.218 against 47.003 ps at slow (+0.46 %) and 35.907 against 35.870 ps at fast
(+0.10 %), extracted, run with `signoff sim benches/crossings.toml sweep_short --corner C` and the
same for `sweep_step`. The forced-class run keeps the loose settings, which read about 1 % slow
and only feed the spread goal. The detector bench runs at reltol 1e-3 and trtol 1 and takes a
chgtol of 2 fC from just before the precharge lets go of the RC line until tap 29 has crossed at
slow. It reads tap 29 at 5.309, 8.783 and 3.621 ns at typical, slow and fast, +0.22 %, +0.39 % and
+0.03 % against a 10 ps maximum step (schematic). The detector's class and the whole sweep at
every crossing of the supply and temperature range, and at five dies next to a class threshold,
are in `doc/crossings.md` (extracted, made by `benches/crossings.py` outside CI). Its detector rows are of this state. Its
sweep at ss 1.32 V 60 C was run with the sweep's accurate conversions after idle, before they
moved after the 32 steps, and the other sweep rows before the tap buffer's first PMOS was resized
and the sweep was split. Detector and sweep give the same class at every point.
The SAFF, stop tree and tap buffer benches at two of those corners are in
`doc/crossings_blocks.md` (schematic).

The table's figures are from the clean-clone CI at commit 652e94d on an 8-core EPYC host, alone
on the machine (the commits after it change documents only); a clean-clone CI at 319517b an hour
and a half before gave every figure the same. Both ended SIGNOFF PASS on `signoff/anktdc.toml` and
`signoff/delay_line.toml`, with the four planted faults caught (the capture edge on `detector`, a
stop-tree leaf on `model`, a leg's enable gate on the wrong track in the drawn line, caught by LVS,
and bin saturation on `engine`). At 652e94d `.ci/run` printed 1863 s of wall time and 11530 s of
CPU time (192 CPU minutes), at 319517b 1364 s and 8225 s (137 CPU minutes). Summed from the run
folders, each run's time from its deck or command to its last file (the flow's from its own CPU
count, since it runs on two cores):

| Bench | Runs | CPU minutes at 652e94d | at 319517b |
|---|---|---|---|
| `sweep` | 3 | 65.2 | 48.4 |
| `dnl` | 40 | 45.0 | 33.5 |
| `detector` | 123 | 43.7 | 28.3 |
| `flow` | 1 | 8.1 | 5.8 |
| `model` | 3 | 7.4 | 5.1 |
| planted stop-tree leaf fault (`model`) | 3 | 6.4 | 4.8 |
| `sweep_forced` | 3 | 4.7 | 3.4 |
| `line` | 3 | 3.8 | 2.4 |
| `power` | 1 | 2.8 | 1.9 |
| `engine` | 1 | 1.4 | 0.9 |
| planted saturation fault (`engine`) | 1 | 1.2 | 0.9 |
| planted capture-edge fault (`detector`) | 3 | 1.2 | 0.7 |
| `saff_hold` | 3 | 0.3 | 0.2 |
| `reset` | 1 | under 0.1 | under 0.1 |

The host's speed under full load drifts. Between the two runs only Python that writes the same
files changed, yet every bench took about 1.4 times as long in the second. 192 CPU minutes is over
the architecture's budget of about 150, and on a 2-core machine of the slower kind it comes to
about 154 minutes against the 120 allowed, so the time stays on the pending list (`ci_time`). The
sweep prints bounds on how much later odd SAFFs sample than even ones (`odd_even_delay_min_ps`,
`odd_even_delay_max_ps`). At the three named corners both runs read -1.12 to 16.10, -4.40 to 10.10
and 1.90 to 10.30 ps (extracted).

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
