# anktdc

anktdc is a 5-bit time-to-digital converter macro on IHP SG13G2. It measures the skew from a
rising edge on `start` to a rising edge on `stop` with a 40 ps LSB over a 1.28 ns range, one
conversion every 10 ns, on a 1.08 V to 1.32 V core supply from 0 °C to 105 °C. A tapped line of
31 delay cells is sampled on the stop edge by 31 sense-amplifier flip-flops (SAFFs). After reset,
a PVT corner detector times an RC line against the 100 MHz clock and sets how many of the four
legs of every delay cell conduct (4 slow, 3 typical, 2 fast), so the LSB holds across corners.

The circuit is first-cut transistors (hand-written SPICE on `sg13_lv_nmos` and `sg13_lv_pmos`,
kit standard cells inside the sequencer). Nothing is drawn yet; the model, the code-density
engine and its flow are not built yet. What is open stands in `signoff/pending`.

## Block diagram

```
 start -> [input buffer] -> [start replica] -> [cell 0 | cell 1 .. cell 31 | dummy]   delay line
                                                        |  en3/en3_b, en4/en4_b from the decoder
                                                  [tap buffer] x 33, true and complement
                                                        |
 stop  -> [input buffer] -> [stop tree 1-2-4-8] -> [SAFF 1 .. SAFF 31] --------------> q[30:0]
                                     \-- 32nd leaf -----------------------------------> stop_out
 clk   -> [input buffer] -> [clock gate] -> [RC line] -> taps 24, 29 -> [capture flops]
 rst_n, ovr_en, ovr_code[1:0] -> [sequencer, override mux, leg decoder] --------------> cls[1:0]
```

## Results

All figures are from the schematic (no layout exists yet), simulated in ngspice 45 with the kit's
models. Each names its run; C stands for each corner in turn.

| Figure | Limit | Value | Run |
|---|---|---|---|
| LSB at typical, slow, fast (detector sets the legs) | 36 ps to 44 ps at typical; 30 ps to 54 ps at each corner | 41.05, 50.04, 40.97 ps | `signoff sim signoff/anktdc.toml sweep --corner C` (schematic) |
| LSB at typical, slow, fast, class forced to typical | none (input to the spread goal) | 41.05, 64.60, 27.96 ps | `signoff sim signoff/anktdc.toml sweep_forced --corner C` (schematic) |
| LSB spread with the detector against forced | at most 0.7 | 0.248 | the six sweeps above: (50.04 - 40.97) / (64.60 - 27.96) |
| Endpoint INL at typical, slow, fast | ±1.5 LSB | 0.080, 0.061, 0.054 LSB | `sweep` at each corner (schematic) |
| Code span at typical, slow, fast | 31 codes at typical | 31, 30, 31 | `sweep` at each corner (schematic) |
| Conversions out of order at typical, slow, fast | 0 | 0, 0, 0 | `sweep` at each corner (schematic) |
| Class read back at typical, slow, fast | 1, 2, 0 | 1, 2, 0 | `sweep` at each corner (`class_read`, schematic) |
| Detector class error at typical, slow, fast | 0 | 0, 0, 0 | `signoff sim signoff/anktdc.toml detector --corner C` (schematic) |
| Detector at 1.08 V, 40 mismatch samples a corner | at most 1 class off, no invalid state | 1, 0, 1 class off at most (typical, slow, fast); no invalid state | `detector` at each corner (schematic) |
| Supply power at typical | at most 1.0 mW | 0.471 mW | `signoff sim signoff/anktdc.toml power --corner typical` (schematic) |
| SAFF hold, 10 µs with swapped inputs at 105 °C | 0 flips | 0 at typical, slow, fast | `signoff sim signoff/anktdc.toml saff_hold --corner C` (schematic) |
| Cell delay, 3 legs at typical | 36 ps to 37 ps (design target) | 36.97 ps | `make design BENCH=chain` (schematic, before the final tap buffer) |
| Stop tree leaf skew | 2 ps (design target) | 0.19, 0.36, 0.16 ps (typ, slow, fast) | `make design BENCH=stop_tree` (schematic) |
| Rising against falling tap sampling instant | none | -0.9, -3.6, +1.9 ps (typ, slow, fast) | `make design BENCH=tap_aperture` (schematic) |
| DNL yield at slow, 40 mismatch samples | at least 0.95 with worst \|DNL\| at most 0.6 LSB | 1.0 (40 of 40), worst \|DNL\| 0.096 to 0.255 LSB | `signoff sim signoff/anktdc.toml dnl --corner slow` (schematic) |
The slow LSB, 50.04 ps, meets the every-corner band but not the stretch band of 34 ps to 48 ps.
With the class forced to typical, the fast and slow sweeps each had one conversion out of order;
the forced sweep has no order row, and the figure is printed by the bench. The DNL bench forces the
class through the override pins and builds each sample from two short runs (see `benches/dnl.py`).

## Tools

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3 with numpy and pytest (`make setup` installs them).
- GNU make and patch.
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list.

## Commands

    make sweep      # the acceptance sweep at typical (CORNER=slow or fast for the others)
    make check      # the tests: pytest, then signoff run signoff/anktdc.toml

`make design BENCH=name CORNER=typical|slow|fast [TEMP=] [SEED=]` runs one design bench from
`benches/design/` or `benches/` outside sign-off.

## Layout of the repository

- `cells/`: one block a file, SPICE subcircuits with the reason for each size beside the device.
- `benches/`: the sign-off benches (`sweep`, `sweep_forced`, `power`, `detector`, `dnl`,
  `saff_hold`) and `benches/design/`, the design benches of single blocks.
- `tdcmeas/`: measurements (LSB, INL, DNL, SAFF offsets, order checks) with tests in `tests/`.
- `signoff/`: the configuration, the locked limits and the pending list.
- `doc/`: the review table (`design_review.rst`) and the design notes (`design_notes.md`).
