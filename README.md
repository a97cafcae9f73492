# anktdc

anktdc is a 5-bit time-to-digital converter macro on IHP SG13G2. It measures the skew from a
rising edge on `start` to a rising edge on `stop` with a 40 ps LSB over a 1.28 ns range, one
conversion every 10 ns, on a 1.08 V to 1.32 V core supply from 0 °C to 105 °C. A tapped line of
31 delay cells is sampled on the stop edge by 31 sense-amplifier flip-flops (SAFFs). After reset,
a PVT corner detector times an RC line against the 100 MHz clock and sets how many of the four
legs of every delay cell conduct (4 slow, 3 typical, 2 fast), so the LSB holds across corners.

The circuit is hand-written SPICE on `sg13_lv_nmos` and `sg13_lv_pmos`, with kit standard cells
inside the sequencer. The delay line with its tap buffers is drawn (`layout/tdc_delay_line.tcl`,
Magic from the kit's device generators) and every bench of the macro simulates its extraction.
The model, the code-density engine and its flow are not built yet. What is open stands in
`signoff/pending`.

## Block diagram

```
 start -> [input buffer] -> [start replica] -> [near dummy | unit 0 .. unit 31 | far dummy]   drawn line
                                                 unit = delay cell + tap buffer (t, c)
                                                 en3/en3_b, en4/en4_b from the decoder
 stop  -> [input buffer] -> [stop tree 1-2-4-8] -> [SAFF 1 .. SAFF 31] -------------------> q[30:0]
                                     \-- 32nd leaf ---------------------------------------> stop_out
 clk   -> [input buffer] -> [clock gate] -> [RC line] -> taps 24, 29 -> [capture flops]
 rst_n, ovr_en, ovr_code[1:0] -> [sequencer, override mux, leg decoder] ------------------> cls[1:0]
```

`tdc_core` holds the detector, the sequencer and `tdc_converter`, which is the signal path from
the start and stop pins to q.

## Layout

![Delay line layout](doc/layout_delay_line.png)

The unit is 11.95 µm by 17.85 µm and is placed 34 times at one pitch in one orientation, so the
line is 406.3 µm long. The four leg columns of the delay cell sit side by side with the tap
buffer beside them. The enables and supplies run along the array on metal3 and metal1, and t and
c leave every unit on metal2 at its top edge. The hop from one unit's output to the next unit's
input is drawn in the top cell, so the near dummy (input tied to vss) drives nothing. Every tap
node carries 8.34 fF of extracted wiring.

## Results

Figures come from ngspice 45 with the kit's models. "Extracted" means the delay line was
simulated from its drawn layout (capacitance only) and every other block from its schematic.
CI means the clean-clone run of `.ci/run` on this revision (`signoff run signoff/anktdc.toml` and
`signoff run signoff/delay_line.toml`), whose per-run figures are in
`build/signoff/NAME/report.json`. C stands for each corner in turn.

RESULTS_TABLE

CI took CI_WALL minutes of wall time and CI_CPU CPU minutes on 8 cores (printed by `.ci/run`).

## Tools

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Magic, Netgen and KLayout for the layout and its checks.
- Python 3 with numpy and pytest (`make setup` installs them).
- GNU make and patch.
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list.

## Commands

    make sweep      # the acceptance sweep at typical (CORNER=slow or fast for the others)
    make check      # the tests: layout, pytest, then signoff run on both configurations

`make layout` draws the line into `build/layout/`, and `make layout-plot` redraws the picture
above. `make design BENCH=name CORNER=typical|slow|fast [PROCESS=] [VDD=] [TEMP=] [SEED=] [RUN=]`
runs one design bench from `benches/design/` on the schematic, outside sign-off. The crossing runs
outside CI are made by `benches/crossings.py` on the corners of `benches/crossings.toml`.

## Layout of the repository

- `cells/`: one block a file, SPICE subcircuits with the reason for each size beside the device.
- `layout/`: the Magic script of the delay line and its plot script.
- `benches/`: the sign-off benches (`sweep`, `sweep_forced`, `power`, `detector`, `dnl`,
  `saff_hold`, `line`), the crossing configuration and `benches/design/`, the design benches.
- `tdcmeas/`: measurements (LSB, INL, DNL, SAFF offsets, order and q-valid checks) with tests in
  `tests/`.
- `signoff/`: the two configurations, the locked limits and the pending list.
- `doc/`: the review table (`design_review.rst`), the design notes (`design_notes.md`) and the
  crossing table (`crossings.md`).
