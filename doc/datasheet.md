# anktdc datasheet

anktdc is a 5-bit time-to-digital converter macro for IHP SG13G2. It measures the skew from a
rising edge on `start` to a rising edge on `stop` with a 40 ps LSB over a 1.28 ns range, one
conversion every 10 ns, on a 1.08 V to 1.32 V core supply from 0 °C to 105 °C. The start edge runs
down a line of 31 delay cells and the stop edge clocks 31 sense-amplifier flip-flops (SAFFs), one
on each tap, so q holds a thermometer code of how far the edge got. A corner detector times an RC
line against the clock after reset and sets how many of the four legs of every delay cell conduct,
which keeps the LSB near 40 ps from a slow die to a fast one. A synthesised code-density engine,
`tdc_cde`, counts the codes for production test and shifts the histogram out.

Every figure below names the run that made it and says what was simulated. "Extracted" means
the delay line and the sampler column were simulated from their drawn and extracted layouts
(capacitance only) and every other block from its schematic, "schematic" means all blocks from
their schematics, and "model" means the real-number model `tdc_model` in Icarus. "CI" is the
clean-clone run of `.ci/run` at commit 2e95bc1, whose run folders are under
`build/signoff/anktdc/spec/`.

## Pins

The analog macro is the subcircuit `tdc_core`. Every input is a full-swing CMOS signal.

| Pin | Direction | Function |
|---|---|---|
| start | in | A rising edge starts a conversion. High for at least 2.0 ns and low for at least 2.5 ns. |
| stop | in | A rising edge ends it, while start is still high. High and low for at least 1.0 ns each. |
| clk | in | 100 MHz, 50 % ± 1 % duty. Times the detector. |
| rst_n | in | Active low, released synchronously to clk. |
| ovr_en | in, static | 1 forces the class to ovr_code. |
| ovr_code[1:0] | in, static | Forced class, coded as cls. |
| q[30:0] | out | Thermometer code. q[k] is 1 when the start edge had passed tap k+1 at the stop edge. Valid 1.0 ns after stop rises, until the next stop rises, except the bit at the edge of the code, which at slow can still be resolving then when the stop edge lands next to its transition. The engine reads q 20 ns later. The 1.0 ns figure is of the `sweep` bench (CI, extracted) with each q bit loaded by one kit `sg13g2_dfrbp_1` D input; the bench counts bits at the code's edge apart from late conversions. |
| cls[1:0] | out | Detector class: 11 slow, 10 typical, 00 fast. 01 is invalid and drives like typical. Valid, with the legs switched to it, 4.0 clock cycles after reset is released. The class is captured once after reset and held. Reset the macro again after the supply or the die temperature has moved, since a class held from other conditions can take the LSB outside 30 ps to 54 ps. |
| stop_out | out | Buffered stop from the stop tree's 32nd leaf, for the engine. |
| vdd, vss | supply | 1.08 V to 1.32 V core supply. |

The code-density engine is the module `tdc_cde`. It sits beside the macro on the same clock.

| Pin | Direction | Function |
|---|---|---|
| clk | in | The macro's 100 MHz clock. |
| rst_n | in | Active low, asserted asynchronously and released synchronously. Clears the bins, the reject count, code and sdo. |
| q[30:0] | in | The macro's q. It is registered 20 ns to 30 ns after stop_out rises, 20.2 ns to 30.6 ns after stop. |
| stop | in | The macro's stop_out. Each rising edge marks one conversion. |
| count_en | in, static | 1 counts each conversion into its bin. Synchronised by two flip-flops. A conversion counts if count_en is high at the first clk edge after its stop_out rises. |
| shift_en | in, static | 1 with count_en at 0 shifts the bins out on sdo, one bit a clock. Synchronised by two flip-flops. Held high for the start bit and all 528 bits that follow. |
| sdo | out | 0 until shifting starts, then one start bit at 1, then bins 0 to 31 and the reject count, 16 bits each, most significant bit first. |
| code[4:0] | out | Binary code of the last counted conversion. It changes 30 ns to 40 ns after stop_out rises, 30.2 ns to 40.6 ns after that conversion's stop. Rejects leave it unchanged. |

The class is captured 3.5 cycles after release, but the legs follow later: en4 settles 2.66 ns
after the capture edge at slow and en3 1.33 ns after it at fast (`detector`, CI, schematic), so
cls and the legs are given together at 4.0 cycles. The engine's windows for q and code[4:0] follow
from its clock and the macro's stop_out delay, which runs from 207.9 ps at fast to 494.3 ps at
slow (`model`, CI, extracted). The engine bench's slow delay set keeps 540.3 ps, the line-only
figure, which covers it. The engine sees a conversion at the first clk edge after
stop_out rises, registers q two clocks later and updates code[4:0] on the clock after that.

## Transfer curve

![Transfer curve](transfer.png)

The code against stop-minus-start skew at the three named corners, from the 32 steps of the
`sweep` bench in CI (whole circuit, extracted, the detector setting the legs). The first
transition in the table is tap 1's probed crossing less the sampling delay fitted over all 31
SAFFs, and lies between 1.17 and 1.35 LSB at the three corners. SAFF 1 is odd and samples earlier
than that fitted delay by part of the odd/even sampling step (on the pending list as
`saff_sampling_spread`), so code 1 itself begins earlier than the table gives. Code 0 is still
seen at every corner of the sweep, and a tester window from -0.1 ns holds code 1 whole.

| Corner | Process, supply, temperature | Class (cls) | Legs on | LSB | First transition (tap 1 probed, less the fitted sampling delay) | Codes seen |
|---|---|---|---|---|---|---|
| typical | tt, 1.20 V, 27 °C | 1 (10) | 3 | 37.57 ps | 1.33 LSB | 0 to 31 |
| slow | ss, 1.08 V, 105 °C | 2 (11) | 4 | 47.27 ps | 1.17 LSB | 0 to 31 |
| fast | ff, 1.32 V, 0 °C | 0 (00) | 2 | 35.93 ps | 1.35 LSB | 0 to 31 |

With the class forced to typical the same circuit gives 37.95, 60.75 and 25.34 ps at typical, slow and fast
(`sweep_forced`, CI, extracted), so the detector takes the worst-to-best spread to 0.320 of what
it is without it, where the specification asks for at most 0.7.

## Linearity

![DNL and INL at slow](dnl_slow.png)

DNL and INL of codes 1 to 30 at the slow corner over the `dnl` bench's 40 mismatch samples in CI.
Each sample's transitions are probed on the macro (extracted) and its SAFF timing offsets are read
on a staircase of a second drawn sampler column (extracted) with the same mismatch statistics. All 40 samples hold the specification's 0.6 LSB, with the worst |DNL| of a sample between 0.093 and 0.306 LSB.
These figures are of the probed crossings and the staircase offsets, in which odd and even SAFFs
are symmetric: they leave out the odd/even sampling step (pending as `saff_sampling_spread`), so
the DNL of the codes themselves is larger, with codes alternating wide and narrow.

![Model INL](inl_model.png)

The model's full-range endpoint INL at the three corners, from the `model` bench in CI. It stays within 0.07 LSB at typical and slow and reaches 0.112 LSB at fast, with the odd/even pattern of the rising and falling cells.

| Figure | typical | slow | fast | Run |
|---|---|---|---|---|
| Endpoint INL, whole circuit | 0.059 LSB | 0.079 LSB | 0.097 LSB | `sweep`, CI, extracted |
| Endpoint INL, model over the full range | 0.055 LSB | 0.068 LSB | 0.112 LSB | `model`, CI, model |
| LSB, model | 37.567 ps | 47.267 ps | 35.967 ps | `model`, CI, model |
| LSB, model over the whole circuit, less 1 | 0 | 0 | +0.0009 | goal `model_lsb_error`, CI |

Both INL rows are of probed crossings (the whole circuit's tap-buffer crossings less each SAFF's
clock arrival, and the model's delays) and leave out the odd/even sampling step of the SAFFs, so
the INL of the codes themselves is larger. The step stands on the pending list as
`saff_sampling_spread`.

## Across the supply and temperature range

The detector's class and the whole sweep at each crossing of the supply and temperature range,
and at five dies next to a class threshold, each one `signoff sim` run with no mismatch (extracted
line, with the SAFFs and stop tree still on their schematics: these runs were not repeated with
the sampler column drawn). The full table with its commands is `doc/crossings.md`, made by `benches/crossings.py`
outside CI.

| Process, supply, temperature | Class | LSB (ps) | First transition (LSB, tap 1 probed, less the fitted sampling delay) |
|---|---|---|---|
| ss, 1.08 V, 0 C | 2 | 47.90 | 1.461 |
| ss, 1.32 V, 0 C | 1 | 37.06 | 1.299 |
| ff, 1.08 V, 105 C | 1 | 38.01 | 1.137 |
| ff, 1.32 V, 105 C | 0 | 38.87 | 1.232 |
| tt, 1.32 V, 0 C | 0 | 43.73 | 1.258 |
| tt, 1.32 V, 105 C | 0 | 46.36 | 1.268 |
| tt, 1.08 V, 0 C | 2 | 37.72 | 1.256 |
| tt, 1.08 V, 105 C | 2 | 37.44 | 0.931 |
| sf, 1.08 V, 105 C | 2 | 36.74 | 1.181 |
| fs, 1.08 V, 105 C | 2 | 38.43 | 0.869 |
| sf, 1.32 V, 0 C | 0 | 43.21 | 1.384 |
| fs, 1.32 V, 0 C | 0 | 44.26 | 1.193 |
| ss, 1.32 V, 60 C | 1 | 38.14 | 1.314 |
| sf, 1.20 V, 60 C | 1 | 37.45 | 1.365 |
| sf, 1.32 V, 60 C | 0 | 44.64 | 1.305 |
| tt, 1.26 V, 0 C | 0 | 48.25 | 1.29 |
| ff, 1.14 V, 60 C | 0 | 48.81 | 1.165 |

Of the points in this table, the largest LSB is 48.81 ps (ff, 1.14 V, 60 °C, class 0) and the
smallest 36.74 ps (sf, 1.08 V, 105 °C, class 2), both inside the specification's 30 ps to 54 ps.
The table leaves out ss, 1.32 V, 105 °C, where the detector reads slow (11) at the top supply, so
the line runs four legs there and the sweep gives 31.03 ps (`signoff sim signoff/anktdc.toml sweep --corner slow --at vdd=1.32 --samples 0 -j 1`, run outside CI on the design files of 2e95bc1, extracted line and sampler): inside 30 ps to 54 ps, but
below the stretch band's 34 ps. It also leaves out dies just past a class threshold, whose LSBs
lie outside the table's range. The detector rows
are of this circuit. Most sweep rows were run before the tap buffer's first PMOS was resized and
before the sweep was split into loose codes and an accurate conversion, and they have not been
rerun since.

## Power

The macro draws 0.557 mW from its supply at typical, converting every 10 ns at mid-scale (640 ps),
with the class captured and the detector idle (`power`, CI, extracted). The specification allows
1.0 mW.

## Code-density test

The tester measures each code's width with the engine. It places stop at random from -0.1 ns to
1.8 ns after start, so every code of a good die from the fastest to a slow one at the 54 ps bound
is inside the window, and it counts how often each code comes up. A code's share of the events
over the mean share of codes 1 to 30 is its width in LSB, so DNL_k = H_k / mean(H_1..H_30) - 1.

1. Hold rst_n low for at least five clock cycles and release it 1 ns after a rising clk edge. The
   class is valid 4.0 cycles later, and the bench waits 12.
2. Raise count_en at least five cycles before the first stop that should count.
3. Run start at 100 MHz and place stop from -0.1 ns to 1.8 ns after each start edge it belongs to,
   high for 2 ns, with stop edges at least 40 ns apart, so q is settled when the engine registers
   it. Send 65,536 events. At a 38 ps LSB each code then gets about 1,300 events, which leaves a
   DNL error of about 0.03 LSB rms a code.
4. Wait at least 20 ns (two clocks) after the last stop, then lower count_en and raise shift_en.
   The last conversion counts only if count_en is still high at the first clk edge after its
   stop_out, which comes up to 10.6 ns after stop, so a count_en lowered sooner can lose it. The
   engine finishes an increment in flight before it shifts, so shift_en may rise at any phase of
   clk.
5. Sample sdo once a clock. It stays 0 until the start bit, which comes 2 or 3 clocks after
   shift_en rises, and then sends 528 bits: bins 0 to 31 and the reject count, 16 bits each, most
   significant bit first. Keep shift_en high until the last of them has been sampled. A full
   read-out leaves every bin at zero.
6. Lower shift_en, and sdo goes back to 0.

A read-out paused by lowering shift_en is lost. The chain goes on shifting for the clocks that
shift_en takes to pass its synchroniser, and when shift_en rises again a new start bit is sent
ahead of whatever the chain then holds, so bits are missing and the bins no longer hold their
counts. Reset the engine and count again.

A code whose q[0] is 0 while another bit is 1 comes from a stop after start fell, with the falling
edge still in the line. The engine counts it in the reject count, not in a bin. Bins and the reject
count saturate at 65,535.

The `engine` bench runs the engine around the macro model in Icarus with two delay sets that it
writes itself: a typical one (37.6 ps LSB, first transition at 1.2 LSB, stop_out 310 ps after
stop) and one at the slow bound (54 ps LSB, first transition at 2 LSB, so code 31 starts at
1.728 ns, and the macro's slowest stop_out delay of 540.3 ps), each with a known DNL of up to about
±0.3 LSB. With 65,536 events a set, the histogram's DNL lies within 0.0586 and 0.0628 LSB of the
programmed one (the specification allows 0.1 LSB). After every counted event the bench reads
code[4:0] at 30.2 ns, where it must still hold the previous code, and at 40.6 ns, where it must
hold the new one. Ten read-outs a set start with the last event in flight, count_en falling
1.3 ns to 34.6 ns after its stop. The bench accepts that event as lost only where count_en fell by
the first clk edge after its stop_out, which was so in two read-outs of each set. Events across
the whole start period, these read-outs and a bin and the reject count driven past full scale gave
0 failures. These figures come from `signoff sim signoff/anktdc.toml engine` on the bench as it
stands (Icarus).

The `reset` bench resets the engine in four ways and then counts ten events into bin 7 and reads
them out. With rst_n falling from 1 or from an unknown level, or low from time zero with one stop
pulse during reset, no output is unknown after reset and all ten events are counted (figures
`unknown_outputs` 0 and `events_missed` 0, `signoff sim signoff/anktdc.toml reset`, Icarus).

An rst_n that is low from time zero has no falling edge in RTL simulation, so the flip-flop that
stop toggles for each conversion is never reset. It stays unknown, toggles from unknown to
unknown, and the engine counts none of the events (case `no_edge` of the `reset` bench, 0 of 10).
Silicon is not affected, because the reset acts on its level. In simulation, drive rst_n low from
an unknown or high level, or pulse stop once while rst_n is low.

The engine goes through the stock OpenROAD flow on `sg13g2_stdcell` at 100 MHz (`flow`, CI, timed on
the routed netlist with the flow's own extracted wiring). It
has 4,036 cells, 575 of them flip-flops, and routes with 0 violations. Timed with late
paths 5 % slower and early paths 5 % faster, its worst setup and hold slacks are 1.154 ns and 0.286 ns at the
slow Liberty corner (1.08 V, 125 °C) and 6.334 ns and 0.121 ns at the fast one (1.32 V, -40 °C).

## Model

`model/tdc_model.sv` is a real-number SystemVerilog model of `tdc_core` for logic benches. Tap k
switches rise_k after the start pin rises and again fall_k after it falls, and SAFF k samples its
tap offset_k after its clock, which comes arrival_k after the stop pin. So transition k in
stop-minus-start skew is T_k = rise_k - arrival_k - offset_k, and a stop after start fell, with the
falling edge still in the line, gives a reject code. The class is typical during reset and the
corner's from 4.0 cycles after release, when the legs have settled, or ovr_code under ovr_en.
Another class than the file's scales the part of each delay that the legs switch by the leg ratio
(1.420 for 2 legs and 0.779 for 4 against 3, from the CI sweeps) and holds the rest, which is the
start pin to the line's input (input buffer and start replica) plus the mean tap buffer delay. The
file gives that unswitched part for the rising, falling and first edges.

With the class forced to typical, the model's first transition lies -0.020 LSB from that of
`sweep_forced` at fast and +0.008 LSB at slow, where scaling from tap 1 gave +0.648 and -0.427 LSB
and holding only the input buffer and start replica gave -0.601 LSB at fast. These come from the
`model` bench as it stands, run on the netlists of the CI at 652e94d, against that CI's
`sweep_forced` runs (extracted line, then the model), compared by
`python3 -m tdcmeas.model MODEL_RUN FORCED_RUN`.

The `model` bench writes the parameters at each corner from a short whole-circuit run (extracted
line) with the class forced to the corner's: three conversions 10 ns apart, the first two at the
sweep's loose settings and the last at its accurate ones. The delays come from the last, whose
stop comes after tap 31 as in the sweep's accurate conversion, and the first gives the model's
first-edge delays, for a start edge after a long idle. The SAFF's sampling delay is the dnl bench's
nominal one, so the model leaves out the step between odd and even SAFFs (on the pending list as
`saff_sampling_spread`). The model then runs in Icarus with stop stepped by 1 ps over the range.

| Figure | typical | slow | fast |
|---|---|---|---|
| LSB from the model's staircase | 37.567 ps | 47.267 ps | 35.967 ps |
| LSB of the whole circuit (`sweep`) | 37.567 ps | 47.267 ps | 35.933 ps |
| LSB of the first edge after idle, from the short run | 38.712 ps | 47.420 ps | 37.421 ps |
| First transition, model | 1.384 LSB | 1.375 LSB | 1.390 LSB |
| Stop-tree skew over the 31 SAFFs | 0.81 ps | 1.46 ps | 0.56 ps |
| SAFF clock to q | 144.2 ps | 238.2 ps | 94.2 ps |
| stop pin to stop_out | 308.3 ps | 494.3 ps | 207.9 ps |

All from the `model` bench in CI (whole circuit with the extracted line and sampler, then the model). The
model's LSB and the sweep's agree to the printed 0.001 ps at typical and slow and within
0.034 ps at fast, so the goal `model_lsb_error` (within 5 %) reads 0.0009. Both take their transitions on a 1 ps grid, which rounds
the LSB to 1/30 ps. The stop-tree skew is held to 2 ps by a project row.
