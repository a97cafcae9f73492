# Design notes

Each design failure met while building the macro, with its cause and fix. Figures come from ngspice
with the kit's models. The design benches under `benches/design/` run on the schematic with
`make design BENCH=name CORNER=corner`. Where a note says extracted, the delay line was simulated
from its drawn layout (`make layout`, capacitance only) and every other block from its schematic.

## Delay line

- **Single-finger legs were too slow.** With ng=1 the input and enable devices of a leg could not
  reach 36 ps to 37 ps a cell at typical with three legs. Cause: drain and gate area of one long
  finger on the output. Fix: two fingers (ng=2) on every leg device (`chain`).
- **Line power 205 µW at typical.** Cause: input devices sized above what the delay needed. Fix:
  input NMOS 1.25 µm and PMOS 1.88 µm, which gives 36.97 ps a cell and 186 µW for the line (`chain`,
  typical).
- **Enable near input width (first suggested remedy for off-leg charge) did not help.** Cause: the
  off leg's inner node shares charge with the output whatever its width; narrow enables only add
  series resistance to the on legs. Enables at about the input width, or moved to the output side,
  gave 36 ps to 37 ps only with larger inputs and scaled the delay worse between 2 and 4 legs. Fix:
  keep the plan's order (input at the output, enable 5.6 times wider at the rail) and carry the
  off-leg charge in the budget: the 2-leg to 3-leg delay ratio fell from 1.465 to 1.384 as the
  enable ratio rose from 3 to 8 (`chain`, typical).
- **A 2-leg run at slow was cut short.** Cause: the bench's stop time assumed typical delays.
  Fix: the chain bench runs 15.5 ns, long enough for 4 legs at slow.
- **First edge after idle is slower.** The first edge after a long idle runs 2.8 % to 5.8 % slower
  than later ones, because off-leg inner nodes drift to the rail. Not a failure of a row, but the
  sweep measures the first conversion after capture, and the figure is kept here so that the model
  carries it.

## Start replica and tap buffers

- **Replica of four inverters took 139 ps.** Cause: too many stages for the tree delay less one cell
  and one tap buffer. Fix: two inverters, 68 ps at typical (`chain`).
- **Tap buffer too slow** for the first cut. Fix: upsized both inverters.
- **Rising and falling taps sampled 33 ps apart (about 0.8 LSB of alternating DNL).** The true
  output came through two inverters and the complement through one, so t lagged c by an inverter:
  on rising taps t and c crossed at 0.22 V and on falling taps at 0.82 V. The StrongARM input pair
  weighs the two edges differently at those common modes, so the bit flipped 0.6 ps after the clock
  on a rising tap and 32.7 ps before it on a falling tap (`tap_aperture`, typical). A transmission
  gate in the complement path after a single inverter brought both crossings near mid-rail, but the
  complement edge then came through a pass gate and the true one through an inverter, and the split
  stayed 25 ps to 32 ps. Fix: both outputs leave through equal output inverters; the true path's
  first stage is an inverter and the complement path's first stage an always-on transmission gate.
  The split is now -0.9 ps at typical, -3.6 ps at slow and +1.9 ps at fast (`tap_aperture`).
- **The tap buffer's first-stage PMOS crossed t and c at unequal levels.** XMP1 stayed at 0.68 µm
  when XMN1 grew to 0.6 µm. It pulls x up on every falling tap, so t fell early there and t and c
  crossed lower on falling taps than on rising ones: 0.797 V against 0.732 V at typical, 0.735 V
  against 0.662 V at ss 1.08 V 0 C and 0.706 V against 0.599 V at ff 1.08 V 105 C, with the SAFFs
  in precharge (`tap_crossing`, schematic). A wider PMOS widens the gap, so equal levels need a
  narrower one. Fix: XMP1 and the layout's `p1` at 0.59 µm, which crosses at 0.808 V and 0.805 V at
  typical, 0.746 V and 0.733 V at ss 1.08 V 0 C and 0.716 V and 0.664 V at ff 1.08 V 105 C. No
  single width levels all three (0.586 µm, 0.574 µm and about 0.51 µm would). The extracted line
  alone then reads 37.49 ps, 47.02 ps and 35.92 ps at typical, slow and fast (`line`, against
  37.59, 47.12 and 36.03 ps). Equal levels do not remove the odd/even sampling step.
  `tap_aperture` reads an odd-minus-even sampling instant of 3.47 ps, 2.22 ps and 8.00 ps at
  typical, ss 1.08 V 0 C and ff 1.08 V 105 C after the change, against 0.28 ps, -3.03 ps and
  4.23 ps before, and referred to the t/c crossing, as the sweep probes it, odd SAFFs still sample
  4.2 ps to 5.2 ps later than even ones (2.7 ps to 4.3 ps before). So the crossing level is not
  what makes the step, and it stays on the pending list.

## SAFF and stop tree

- **A SAFF lost its decision while stop stayed high after the inputs swapped.** At fast, 105 °C,
  the low output floated on an off input transistor and leaked up until the latch flipped. Fix: an
  always-on NMOS (0.15 µm / 0.5 µm) between the input-pair drains, so the low side stays tied to the
  conducting side; no flip in 10 µs at any corner (`saff_hold`).
- **The kit's NAND2 SR latch was too slow at slow.** Fix: our own 0.6 µm NAND latch inside the SAFF.
- **Stop tree delay 253 ps at typical.** Fix: upsized the tree stages: 205.5 ps typical, 325 ps slow,
  140.9 ps fast, leaf skew 0.19 ps, 0.36 ps and 0.16 ps (`stop_tree`).
- **q is valid later than 0.5 ns after stop at slow.** Tree delay (325 ps) plus clock-to-q (310 ps)
  is 635 ps at slow (`stop_tree`, `saff`, schematic). Fix: the port table promises q 1.0 ns after
  stop, which the project row `q_valid` checks on every sweep (0 late conversions at each corner in
  the last CI, extracted).
- **The stop_out buffer loaded leaf ck7 lighter than a SAFF clock pin.** Its input was 3.0 µm of
  gate against the 4.04 µm of a SAFF clock pin, so ck7 carried about 2 fF less than the other
  leaves. Fix: 1.35 µm / 2.7 µm. Leaf skew at typical went from 0.51 ps to 0.37 ps and stop_out
  from 283 ps to 280 ps after stop (`stop_tree`, schematic).

## Detector and sequencer

- **RC stage too slow (1.16 ns).** Fix: resistor 0.15 µm / 0.2 µm and capacitor 0.54 µm / 0.5 µm,
  184 ps a stage at typical (`det_line`).
- **Capture window 36 ps long.** The capture clock passed an inverter and a clock gate while the
  launch gate drove only the line. Fix: two inverter loads on the launch net copy the capture flops'
  clock pins, so the capture inverter is the only skew left (about 12 ps late at typical).
- **The detector bench read the RC line 2.5 % to 3.1 % slow.** Against a 10 ps maximum step at the
  same reltol (`detector`, schematic), tap 29 read 5.431 ns against 5.297 ns at typical, 9.021 ns against 8.749 ns at slow
  and 3.714 ns against 3.620 ns at fast, and at typical process, 1.32 V and 105 C 4.931 ns against
  4.799 ns, where the bench read class 1 and the whole sweep class 0. A shorter maximum step did
  not help (100 ps and 50 ps read +2.6 % and +3.7 % at typical), and reltol 5e-4 with trtol 0.5
  still read +0.59 % and +0.88 % at typical and slow. Each device of an RC stage holds a few
  femtocoulombs, below ngspice's default chgtol of 10 fC, so the truncation check measured their
  charge against chgtol rather than against its own size. Fix: chgtol 2 fC in the detector deck,
  which reads +0.24 %, +0.44 % and +0.04 % at typical, slow and fast and +0.24 % at tt 1.32 V
  105 C, for about 1.6 times the iterations of a run (4,940 against 3,012 at typical). The
  crossing table's 17 detector points then all give the sweep's class (`doc/crossings.md`).
- **The complement enables settled after the class was read.** With the enables loaded by the
  line's extracted wiring (142 fF to 226 fF, 92 fF of it between the rails of a pair) and the
  gate charge of 68 enable fingers (533 fF NMOS, 688 fF PMOS at fast, `enable_gate`), en4_b reached
  90 % of its swing 7.37 ns after the capture edge at slow, 2.5 ns after the read at 4.0 cycles.
  It was inverted from en4 by an `sg13g2_inv_2`, so its edge began only after en4's slow one.
  Fix: each complement is buffered from the decoder node (`sg13g2_buf_4`) and each true enable
  driven by an `sg13g2_inv_4`. The legs then settle 2.66 ns after capture at slow (en4) and
  1.33 ns at fast (en3) (`detector`, schematic), before the read.

## Benches

- **`>` inside a .control expression is a redirect.** `let x = (a > b)` wrote to a file and left the
  figure unset. Fix: `gt` and `lt` in every control block.
- **The whole-circuit sweep did not finish in 25 minutes.** At reltol 1e-4 a 72 ns run took 260 s
  of CPU; device evaluation (the PSP model) takes over 80 % of the time. A plain reltol of 1e-3
  shifted the LSB by 6 % (38.4 ps to 40.8 ps) through loose truncation-error control. Fix: reltol
  1e-3 with trtol 1, which kept the LSB within 0.2 ps of the reltol 1e-4 run at 15 % less time.
- **The SAFF array had no supply in the whole circuit.** Its 103-port instance put vdd past the
  100th token, where ngspice reads parameters, so the port became the parameter `vdd` and the
  SAFFs sat on a floating node: every q stayed near 0 V and the sweep's codes were all 0. Fix: the
  array takes its supplies first.
- **The sweep's order check flagged 18 good conversions.** A SAFF samples its inputs a fixed time
  after its clock pin (about 40 ps to 70 ps), which the probes of tap crossing and clock pin do not
  see. Fix: the post script fits that sampling delay to the codes and prints it. The probes of the
  first conversion also read 3 % to 6 % slow against later ones (the first edge after idle), so
  every conversion is now probed on its own.
- **The detector bench failed at every corner under sign-off.** It used the detector line, a
  composite of `tdc_det_stage` that is not a leaf block, without including it; the design bench had
  passed because `make design` includes every cell. Sign-off stopped on an unknown subcircuit, so
  the detector rows failed and the planted capture-edge fault could catch nothing. Fix: the bench
  includes the line's file. `signoff sim signoff/anktdc.toml detector --corner fast --samples 0`
  then read class 0 (schematic), and the fault patch read class error 1 at typical.
- **The dnl bench failed on its first run to the end.** Two causes, each fixed: the kit buffer
  that drives its sources was not in the netlist that sign-off writes for a command bench (now
  named in the bench's cells), and one kit buffer on the clocks of 31 SAFFs rose over about
  400 ps at slow, peaked near 0.9 V and fired none of them (the clock is now a source with 40 ps
  edges). The run is split in two, the macro for one conversion and the 31 offset SAFFs.
- **A static offset staircase does not measure this SAFF at slow.** With both inputs held near
  mid-supply, a SAFF at slow took longer than 0.5 ns of clock high to decide 42 mV. With 1 ns of
  clock high, 22 of 40 mismatch samples stopped on a SAFF threshold outside -45 mV to +75 mV; the
  input offset had a sigma of 17 mV about +13 mV (1213 SAFFs), and with the window widened to
  -85 mV to +115 mV, 9 of 40 still stopped, on about one SAFF a sample that read the same at every
  level. In the macro a SAFF's inputs swap rail to rail at the tap's slope, so a static level is
  not its operating point. Fix: the offset SAFFs now see their inputs swap as a tap's do, at the
  sample's mean probed slope, crossing 1 ps earlier each step, and each SAFF's threshold is a
  timing offset that moves its transition directly. With no mismatch the SAFFs turn over when the
  inputs cross 34, 46.5 and 24 ps after the clock's mid-point at typical, slow and fast (5 ps
  steps), and the staircase is centred there. 40 of 40 samples then passed at slow, 88 CPU s a
  sample with eight runs sharing the cores (`signoff sim signoff/anktdc.toml dnl --corner slow`). A SAFF still deciding at the step of its own threshold is read as that step;
  a q between levels anywhere else fails the sample.
- **The dnl bench's transitions moved by up to 12 ps with a 68 ps maximum step.** Against a 10 ps
  maximum step at trap, reltol 1e-3, trtol 1, tap 31 arrived 11.7 ps late (0.27 ps a cell) for a
  10 % saving (the bench's transitions deck run by hand at slow with no mismatch, schematic). The
  bench keeps the 10 ps step. The sweep bench still runs with ngspice's default maximum step; it
  has not been checked against a 10 ps step in this way.
- **The first clean-clone CI run of this change failed on the pending list alone.** Rows held on
  the schematic (`lsb_*/schematic`, `dnl_yield/schematic`) and the model's stretch rows had
  nothing failing under them: without a `layout` key a row is simply measured on the schematic,
  and a stretch row gates nothing. Fix: the rows are gone; the `layout` and `model` keys of the
  pending list say what they hold, and the slow stretch miss stands as `lsb_stretch_slow`.

- **The line bench's SAFF loads were clocked by an undriven net.** Their clock pins sat on `vss`,
  which no source drove, so the operating point put them at 0.555 V, half clocked, and converged
  only by ngspice's transient fallback. Fix: the clocks are tied low by their own source. At
  typical the operating point then converges by gmin stepping and the line reads 37.585 ps, the
  last CI's 37.58 ps (`line`, extracted, before the tap buffer was resized).
- **KLU failed two operating points.** The sign-off options and the design benches' header add
  `klu`. Each bench was run once at one corner with and without it and printed the same figures:
  `line` at typical 37.5853 ps both (extracted), `saff_hold` at 105 C the same three figures
  (schematic), `sweep_forced` at typical 37.827 ps and 38.587 ps both and `power` at typical
  0.554143 mW both (extracted), and `detector` (schematic) at slow
  tap 29 8.78755 ns against 8.78926 ns (0.02 %) with the same class and an en4 settle time 0.01 %
  apart. The dnl bench's two decks at slow (no mismatch, extracted transitions) printed the same
  taps within 6 ppm and an input ramp of 69.960 ps both. The whole sweep at typical (extracted)
  printed every figure and code the same,
  but for the first accurate conversion's LSB, 38.290 ps against 38.287 ps. Each KLU run took less
  CPU (one run each, not side by side): power 162 s against 191 s, `sweep_forced` 145 s against
  156 s. In the clean-clone CI with KLU everywhere, though, source stepping failed on two mismatch
  samples: the detector at typical process and 1.08 V (sample 17), which then converged only by
  ngspice's transient fallback, and the dnl bench's transitions deck at slow (sample 11), which
  found no operating point at all and failed the dnl row. With Sparse both decks converge by
  source stepping and read the same class and taps. The singular matrix shows at internal nodes of
  the PSP devices during the stepping. Fix: the detector and dnl decks select Sparse in their own
  option lines. The whole-circuit decks without mismatch keep KLU.
- **Looser tolerances in the detector bench stopped runs and moved tap 29.** To cut the bench's
  CPU time we ran the parts of the transient that only step the counter at looser settings. With
  reltol 1e-2 and trtol 7 over edges 1 and 2 and the idle line before launch, one of the 120
  mismatch runs (slow, sample 5) stopped on a time step too small at 15.6 ns in the clock driver.
  The `resume` after it started the transient again from the operating point, so the run printed
  a class error of 2e-12 from mixed vectors. Loose settings over the precharge release as well read
  tap 29 at 3.588 ns at fast, 0.88 % early against a 10 ps maximum step, because the charge left on
  each RC node when the precharge lets go sets where the line starts. After the window, reltol
  5e-3 with a 100 fC chgtol stopped the typical and fast corners at about 45.5 ns in the reset
  driver. Fix: the deck keeps its own settings up to 5.5 ns and over edge 4, runs edges 1 and 2 and
  the idle line at reltol 5e-3, and holds the 2 fC chgtol over the precharge release (24.5 ns to
  26.5 ns) and from 34.5 ns until tap 29 has crossed, not before 41.5 ns and not after 44.5 ns. Run
  side by side with the old deck at every corner and sample of the CI (123 runs, schematic), every
  run gave the same class error, class read and invalid flag, the settle times agreed within
  0.06 % and tap 29 within 0.11 %, and the new deck took 0.910 of the Newton iterations and 0.929
  of the CPU time (1,389 s against 1,495 s). Tap 29 reads 5.309, 8.787 and 3.621 ns at typical,
  slow and fast, +0.24 %, +0.43 % and +0.05 % against a 10 ps maximum step. The 20 corners of the
  supply and temperature box (tt, ss, ff, sf and fs at 1.08 V and 1.32 V, 0 C and 105 C) and the
  planted capture-edge fault at the named corners gave the old deck's classes, and every run found
  its operating point by source stepping.
- **The capture gate's latch starts undecided.** The clock is low at the operating point, so the
  capture gate's latch is closed, and in some mismatch samples source stepping leaves it between
  the rails. In five of the 120 mismatch runs (slow samples 11, 18, 24 and 32, typical sample 11)
  capture_clk then rises once between 4.0 ns and 5.2 ns, during reset, and the settle figure counts
  from that edge, so it reads 37 ns to 39 ns (`detector`, schematic). The class is not affected,
  since both capture flops are held in reset until the release at 5.3 ns, but the typical sample's
  edge comes only 0.1 ns before it. Looser settings from time zero moved that edge, which is why
  the first 5.5 ns of the bench keep the deck's settings. The bench and its figures are otherwise
  left as they were.
- **The sweep's codes did not need its tight time step.** At reltol 1e-3 and trtol 1 the line reads
  about 1 % slow, but every code still agrees with the probes of its own conversion. The sweep now
  runs its 32 steps at those settings for the codes, the order check, the first transition, q valid
  and the odd/even bounds, and then a second transient of three conversions at reltol 5e-4 and
  trtol 0.5 in the same deck, whose conversions after the first give `lsb_ps` and `inl_lsb`. Side by
  side at typical the whole sweep took 1,633 CPU s against 2,485 s before (0.66), and read
  37.548 ps against 37.665 ps, the new figure with the resized tap buffer. The accurate transient
  alone (`sweep_short`) reads within 0.5 % of a 10 ps maximum step (`sweep_step`) at each corner:
  37.548 ps against 37.517 ps at typical (+0.08 %), 47.253 ps against 47.057 ps at slow (+0.42 %)
  and 35.842 ps against 35.937 ps at fast (-0.26 %), extracted. The forced-class run keeps the loose
  settings and one conversion after the first, since it only feeds the spread goal. The accurate
  part has since moved after the 32 steps, in the same transient (below).
- **The power run was five times longer than its figure needed.** In one run of the ten-conversion
  bench at typical (`power`, extracted), the first conversion after capture drew 0.5736 mW and the next ones 0.5553 mW,
  within 0.02 % of each other, against 0.5572 mW over all ten. Fix: two conversions, and the figure
  is the second's (0.5541 mW with the resized tap buffer and stop_out buffer). One run each on the
  same host, not side by side, took 156 s against 459 s.
- **The dnl bench's offsets deck clocked its SAFFs from an ideal edge.** All 31 SAFFs sat on one
  source with 40 ps edges and read two shared ideal inputs, where in the macro a tree leaf drives
  four SAFF clocks and each SAFF sits behind its own tap buffer. Fix: a copy of the stop input
  buffer and tree clocks them, four a leaf, and each reads its inputs through its own copy of the
  tap buffer's output inverters, made from the cell file and loaded with the line's extracted
  wiring (1.50 fF on t, 1.45 fF on c, 0.21 fF between them). Each step's lead is measured at the
  SAFF's own pins against its own leaf clock. At slow the leaf rises in about 97 ps, and with no
  mismatch the SAFFs now turn over at 0.18 ps to 0.26 ps of lead (1.7 ps on leaf ck7, within one
  2 ps step), where every SAFF read -3.00 ps before (`dnl` at slow, extracted transitions). Over
  40 mismatch samples the mean offset sigma
  went from 1.14 ps to 2.22 ps and the worst abs(DNL) from 0.096 to 0.244 LSB to 0.116 to 0.363 LSB,
  still 40 of 40 within 0.6 LSB, for 1.31 times the CPU. With the tap buffer and stop_out buffer
  resized, the clean-clone CI read 40 of 40, worst abs(DNL) 0.162 to 0.388 LSB and a mean offset
  sigma of 2.25 ps. The copies' output edge is faster than the
  macro's (57 ps against 68 ps at slow), and odd and even SAFFs stay symmetric in this deck, so the
  odd/even step is still left out. The fast corner's centring constants are derived from one
  nominal run and have not been checked by a second.

## Drawn line and corners

- **The stop tree design bench was miswired.** It still passed the supplies last after the SAFF
  array took them first, so at ss the operating point failed and at tt and ff it printed a leaf
  skew of 13 ps to 18 ps. Fix: supplies first, as in the converter (0.56 ps at typical after the
  tree change below, `stop_tree`).
- **The first transition lay at -1.5 LSB.** With the flip-flop input loads the typical sweep read
  -1.508 LSB (schematic), so code 0 was barely seen and the tester's window from -0.1 ns cut code 1
  at slow. The start path was about 136 ps short of the stop tree and SAFF sampling delay at
  typical, and the gap grows with the raw process factor. Fix: two more inverters at the front of
  the start replica, a minimum stage driving a 1.7 µm stage, which add 106 ps at typical, 176 ps at
  slow and 72 ps at fast and track the tree. The extracted sweep then reads 1.21, 1.27 and 1.26 LSB
  at typical, slow and fast.
- **The drawn unit is 11.95 µm wide, not the 5 µm the plan assumed.** The tap buffer sits beside
  the four leg columns, so the SAFF column at the same pitch is about 380 µm long and the stop
  tree's wires are 2.25 times the estimates. Scaling the wire estimates alone raised the tree delay
  from 207 ps to 257 ps at typical. Fix: wire estimates scaled, level 1 doubled to 4 µm and the
  other levels widened, which brings the tree back to 206 ps (`stop_tree`, typical).
- **Extraction made the line 4.5 % slower.** The line bench read 38.54 ps on the schematic and
  40.29 ps extracted at typical, with 8.34 fF of extracted wiring on every tap node
  (`signoff sim signoff/delay_line.toml line`). The whole circuit would have landed near 40.6 ps
  against the 37.5 ps to 38.5 ps that keeps the slowest fast-class die under 54 ps. A first
  re-size took the input devices 1.4 times wider (enables kept at 5.6 times), picked from a
  schematic table with added tap capacitance, and overshot to 36.39 ps because the taller devices
  also changed the drawn wiring. Fix: 1.25 times (1.56 µm NMOS, 2.36 µm PMOS input), 37.58 ps on
  the extracted line bench and 38.07 ps for the whole circuit at typical.
- **The sweep read its conversion count one too high.** The count comes from a B source, and with
  six conversions the loop ran a seventh whose measurements found nothing. Fix: the count is
  rounded.
- **A q bit was still deciding 1.0 ns after stop at slow.** In a six-conversion sweep at slow the
  stop fell on transition 4 and SAFF 4 sat at 0.25 V at that time. A stop at a transition leaves
  that SAFF near metastable, which no sizing removes. Fix in the check, not the circuit: a
  conversion whose only unsettled bits sit at the edge of its final code is counted apart
  (`q_late_at_transition`), and any other late bit fails `q_valid`.
- **The sweep's own time step read the LSB up to 2.2 % slow.** Against a 10 ps maximum step, six
  extracted conversions read 38.192 ps against 37.773 ps at typical, 48.213 ps against 47.200 ps at
  slow and 36.238 ps against 36.098 ps at fast. Every tap arrived about 1 ps a cell late, and a
  0.1 ns maximum step changed nothing, so the error is the truncation control, not the step.
  Tighter reltol was tried on the same six conversions (`sweep_short` against `sweep_step` in
  `benches/crossings.toml`, extracted). At reltol 5e-4 typical moved to +0.46 %, fast to +0.02 %
  and slow to +0.53 %. At slow, 4e-4 read +0.51 %, 3e-4 +0.49 % and 5e-4 with trtol 0.5 +0.46 %, so
  past 5e-4 the slow figure hardly moves while the CPU time grows by a further 15 % to 25 %. Fix:
  the acceptance sweep ran at reltol 5e-4, about 25 % more CPU time, and slow stayed 0.03 % past
  the 0.5 % aim. Second fix, once the operating point was cheaper (below): reltol 5e-4 with trtol
  0.5, which reads +0.10 % at typical (37.810 ps) and -0.27 % at fast (36.000 ps) in this
  session's six-conversion runs, and +0.46 % at slow in the earlier one. reltol 3e-4 read +0.13 %
  and -0.18 % there and +0.49 % at slow, at about the same CPU time. The forced-class run keeps
  reltol 1e-3, since it only feeds the spread goal, where a 2 % error moves the ratio by less than
  0.01.
- **Sweeps at the crossings timed out.** Eight whole-circuit sweeps at reltol 3e-4 on eight cores
  each ran past sign-off's 30-minute limit and were stopped with no figure. Fix: reltol 5e-4 (above)
  and a 50-minute limit on the sweep bench.
- **The first layout fault did not say what it did.** With the leg-2 enable gate moved to the vdd
  track, a later wiring change also shorted an inner node to vdd. Fix: the fault now moves the
  gate of leg 2's PMOS enable to the en3_b track, which leaves every node but that gate as drawn.
- **The first clean-clone CI failed one conversion at slow.** Conversion 12 (stop 619.7 ps after
  start) read code 13 where the probed transitions gave 12: the stop lay 7.5 ps ahead of transition
  13 after the fitted sampling delay, past the 3 ps guard. SAFF 13 was still at 0.197 V 1.0 ns
  after stop and resolved to 1 later, so it sat at its own transition, metastable. Across that
  sweep SAFF 13 needs a sampling delay of at least 80.3 ps and SAFF 4 at most 73.9 ps, a spread of
  6.4 ps (0.14 LSB) with no mismatch, which the single fitted delay does not model. Fix in the
  check: a conversion whose edge SAFF resolves after the valid time may differ from the probed
  transitions by one code, no more (bubbles and falling codes still count), and is printed as
  `q_late_at_transition`. This limit was added after the last clean-clone CI and checked with the
  post script on that CI's three sweep folders, which read the same figures. The spread itself is not explained yet and stands on the pending list.
- **The crossing script stopped on the sweep's printed line.** Sign-off prints a measure repeated
  in a control loop as its range (`t_on=5.2181e-08..3.6218e-07`), which `benches/crossings.py`
  took for a garbled figure, so four finished crossing sweeps were not tabulated. Fix: such ranges
  are passed over, and a garbled range still fails.
- **A fifth of every whole-circuit run went on its operating point.** CI took 189 CPU minutes
  against about 150. In each run on the whole circuit, direct Newton, dynamic gmin stepping and
  true gmin stepping all failed before source stepping found the operating point: 10,410
  iterations of a 52 ns run's 14,865 at tt 1.32 V 0 C, and 3,535 of 4,522 in the dnl bench's
  transitions deck (139 s of CPU, with seven other runs on the machine). The latches (SAFF
  outputs, the toggle flop on stop_out) leave Newton without a unique point to head for. Fix:
  `noopiter gminsteps=0` in the sweep, power, detector and dnl transitions decks, so source
  stepping starts at once. The transitions deck then took 35 s and printed the same probes to the
  last digit; the 52 ns run's operating point took 109 iterations. The detector bench (dynamic
  gmin stepping succeeded there) moved its tap 24 and tap 29 times by 3.6 ps in 7.45 ns and 7.0 ps in 9.03 ns (slow) and took
  a fifth less time. The dnl bench's offsets deck converges by direct Newton and is unchanged.
- **Two crossing sweeps ran out of time.** With six sweeps and two other runs sharing the eight
  cores, the sweeps at typical process and 1.32 V (0 C and 105 C) passed the bench's 50-minute
  limit and printed nothing. Fix: `benches/crossings.py --update` reruns only the points named and
  keeps the other rows, and the crossing configuration doubles every time-out. The first rerun, with
  two cores free, passed the limit again at 45 CPU minutes. The second, beside a clean-clone CI,
  ended at 105 C but was stopped at 0 C, so the script wrote neither row. A third run at 0 C alone,
  with up to three other runs on the machine, ended after about 80 minutes and is in the table
  (class 0, 43.73 ps). A run at 105 C of its own, beside the next clean-clone CI, read class 0
  and 46.36 ps, as its stopped predecessor had.
- **A crossing sweep disagreed with its probed transitions.** At slow process, 1.32 V and 60 C
  (a die next to the slow threshold, class 1 in the sweep and 2 in the detector bench) conversion
  12 read code 15 with the stop 4.3 ps past transition 16, beyond the 3 ps guard. SAFF 16 decided
  0 cleanly, with no bubble and no falling code, so it samples about 4 ps later than the single
  sampling delay fitted to the whole sweep: the spread already seen at slow. Not mended: it stands
  on the pending list with the spread.

- **CI stayed over its CPU aim on the slower host.** The clean-clone CI took 376 CPU minutes on
  the 2.0 GHz Xeon host against about 150. A two-conversion copy of the typical sweep (72 ns,
  extracted line, run by hand) took 6,460 Newton iterations on 1,252 accepted and 375 rejected
  time points at reltol 1e-3 with trtol 1, and 10,506 iterations on 2,122 and 791 at the sweep's
  reltol 5e-4 with trtol 0.5. Each iteration loads about 2,700 PSP devices in 34 ms, and device
  evaluation is over 80 % of the run. The 52 ns before the first conversion hold about 625 of the
  points and each conversion about 330, nearly all at the start, stop, tap and clock edges, so
  neither a longer maximum step nor a shorter lead-in saves much. The extracted line holds 1,360
  of the devices, because each two-finger device of the schematic extracts as two. The detector
  bench's 123 runs spend most of their iterations at the clock edges, about 40 points an edge.
  Fix, in part: the detector bench ends after edge 4's falling edge, where a gate left open would
  recapture, and takes a 500 ps maximum step, 13 % fewer iterations (2,845 against 3,282 at slow
  with mismatch sample 1, the same class, tap 29 5 ps later in 9.1 ns). What is left is set by the
  32 whole-circuit conversions at three corners at the sweep's integration settings, 157 to 216 CPU
  minutes on this host in the last two CIs, so the aim stands on the pending list as out of reach here. The
  clean-clone CI of this change printed 290 CPU minutes and 3952 s of wall time (detector 42 CPU
  minutes against 80, sweep 157 against 216). Part of that drop is the machine's load: the CI
  before shared the cores with two crossing sweeps, this one with one.
- **The spread of SAFF sampling delays is an odd/even step.** Each bit of a sweep bounds its
  SAFF's sampling delay after the probed t/c crossing from one side, so each sweep gives every
  SAFF an interval. Read from the 20 sweeps at hand (the last clean-clone CI's three and the
  crossing sweeps, extracted), the intervals of the odd SAFFs (inp on t) always overlap one another
  and so do those of the even ones (inp on c), while in 6 sweeps the odd SAFFs must sample 0.6 ps
  to 3.1 ps later than the even ones at least (3.1 ps to 7.1 ps at ss 1.32 V 60 C) and in none
  earlier. The single fitted sampling delay does not model this step, which put the ss 1.32 V
  60 C conversion past the 3 ps guard. Which part of the tap buffer and SAFF makes the step, for
  example the edge shapes with which the rising and falling pairs reach the input pair, has not
  been shown. Not mended: the sweep's post script now prints the bounds
  (`odd_even_delay_min_ps`, `odd_even_delay_max_ps`), and the step stands on the pending list. The
  sweep's INL and the dnl bench leave it out.
- **The CI cuts fell short once the benches were repaired.** KLU, the split sweep, a two-conversion
  power run and a two-conversion forced run cut the whole-circuit runs: side by side at typical the
  sweep took 1,633 CPU s against 2,485 s. The detector's chgtol of 2 fC, needed to read the RC line
  within 0.5 % of a 10 ps step, costs about 1.6 times a run over 123 runs, and the dnl offsets deck
  on the macro's clock tree and tap outputs 1.31 times over 40 samples, and both went back to Sparse
  after KLU failed an operating point in each. The clean-clone CI of that state printed 165 CPU
  minutes and 1646 s on an 8-core EPYC host (sweep 67.9, dnl 44.0, detector 39.0, sweep_forced 6.0,
  line 4.3, power 2.1), against 178 for the previous state and the 140 that 0.8 of it would be. Not mended: `ci_time` stays on the
  pending list with these figures.
- **The sweep ran its 52 ns lead-in twice.** The accurate part was a second transient, so it
  simulated the detector's four cycles again at reltol 5e-4 and trtol 0.5 and then three
  conversions, of which the first after idle was thrown away. Fix: the same transient stops half a
  nanosecond before the start edge after the 32 steps, takes reltol 5e-4 and trtol 0.5 and goes on
  for one more conversion, whose stop comes 1.82 ns after its start, after tap 31 at every corner.
  Its SAFFs are in precharge as the edge passes each tap, as they are ahead of the stop in every
  conversion, where the early stops of the old accurate conversions had the edge run past decided
  latches. Side by side at typical, with two accurate conversions, the whole sweep took 1,234 CPU s
  against 1,311 s and read 37.550 ps against 37.557 ps, INL 0.065 against 0.088 LSB, with the same
  codes (`sweep`, extracted). The two accurate conversions agreed within 0.033 ps, so the sweep keeps
  one, and the run ends 3.5 ns into it, once its SAFF clocks have risen. That deck at slow took
  972 CPU s against 1,152 s for the old one beside it (52,058 against 63,223 Newton iterations,
  1,419 against 12,594 of them at the accurate settings). Its time step (`sweep_short`, one loose conversion and two accurate ones at the sweep's
  accurate stops, against `sweep_step` at a 10 ps maximum step) reads 37.538 against 37.480 ps at
  typical (+0.15 %), 47.218 against 47.003 ps at slow (+0.46 %) and 35.907 against 35.870 ps at
  fast (+0.10 %), extracted.
- **The detector bench held its 2 fC chgtol for the whole run.** Only the launched edge in the RC
  line needs it. Fix: the deck stops at 24.5 ns, before edge 2 lets the precharge go, sets the
  tight chgtol, and returns to the default at 44.5 ns, after tap 29 has crossed at slow. A first cut
  that tightened it only from 34.5 ns moved tap 29 at typical by +0.14 %, because the floating
  precharged line was then integrated loosely for 10 ns, and ngspice's default trtol of 7 before
  24.5 ns did the same. After 44.5 ns only logic levels are read, so the run ends at the default
  chgtol. A trtol of 7 there as well stopped 2 of the 120 mismatch runs of a clean-clone CI on a
  time step too small after edge 4 (slow sample 31, fast sample 24), which pass at trtol 1. The
  final deck takes 0.83, 0.77 and 0.85 of the iterations at typical, slow and fast (4,100 against
  4,948, 3,975 against 5,164, 4,886 against 5,719) and reads tap 29 at 5.309, 8.783 and 3.621 ns, +0.22 %, +0.39 % and +0.03 % against
  the 10 ps step (`detector`, schematic). All 41 runs at slow (the named corner and 40 mismatch
  samples at 1.08 V) give the previous CI's class, class read and invalid flag, with tap 29 within
  0.09 %, and the crossing table's 20 detector points give their earlier classes.
- **The dnl staircase was centred on the macro's stop tree, not on its copy.** The offsets deck
  timed its steps from the macro's mean leaf arrival, but its SAFFs are clocked by a copy of the
  tree with its own mismatch draw. Over the 40 CI samples at slow the copy's leaves rose 10.2 ps
  before the macro's on average, with 6.5 ps sd between samples (no correlation between the two),
  so on the staircase the thresholds ran from -10.8 ps to +36.3 ps and 30 % of them were read on the
  6 ps and 10 ps coarse steps. With no mismatch, 7.1 ps of the gap is the copy's ideal 40 ps stop
  edge against the macro's pin driver, and 2.3 ps comes from edges after the first, which find the
  tree and SAFFs short of settled after the 350 ps low phase. A copy driven by `sg13g2_buf_4` was
  tried and centred the first edge to 0.01 ps, but the driver brings 2.9 ps sd of mismatch of its
  own. Fix: the steps are timed from the copy's nominal leaf delay at the corner (441 ps at slow),
  the fine part runs from -10 ps to +14 ps in 2 ps steps with steps at -40, -18, +20 and +40 ps, 17
  steps in place of 21, and every copy latch starts at 0 (in sample 8 one that the operating point
  left at 1 was still flipping when its clock fell at the first step). On six samples at slow
  chosen for their extreme trees, thresholds and DNL (8, 11, 12, 25, 27, 30), 30 or 31 of the 31
  thresholds now fall on 2 ps steps in five, 18 in sample 25 (slowest copy tree), against 0 to 31
  before. Worst abs(DNL) moved from 0.265, 0.388, 0.243, 0.212, 0.318, 0.286 to 0.209, 0.261, 0.240,
  0.212, 0.325, 0.241 LSB, all within 0.6 LSB (`dnl` at slow, extracted transitions). The offsets
  deck took 0.90 of its CPU time on those samples, on a shared machine.
- **The forced-class sweep and the line bench idled longer than their figures need.** The override
  holds the class from reset, so `sweep_forced` starts its conversions 12 ns into the run, not 52 ns,
  and reads 37.823 ps against 37.827 ps at typical (`sweep_forced`, extracted). The line bench times
  its second start edge, not its third: 47.020 ps at slow, as in the last CI (`line`, extracted).
- **KLU back in the detector and dnl decks saved nothing.** Without `gminsteps=0`, dynamic gmin
  stepping finds the operating point under KLU on all 123 detector runs and all 40 dnl samples (both
  decks) of the last CI, with no fallback, where source stepping alone failed on one of each. But
  device evaluation is about 90 % of a detector run, and the gmin steps add about 290 Newton
  iterations a run: nine detector runs took 189.3 CPU s against 189.6 s with Sparse, and four dnl
  samples 287.8 s against 274.1 s, on a shared machine. The figures matched to 0.1 % but for two
  that moved with the operating point's method (tap 24 of slow sample 22 by 0.104 %, `detector`,
  schematic; dnl samples on extracted transitions). Both decks
  keep Sparse with source stepping.
- **The fifth round of CI cuts still fell short of the aim.** The cuts above (the accurate
  conversion after the 32 steps, the detector's chgtol window, the 17-step staircase, the shorter
  forced and line runs) took 0.84 of the CPU time for the sweep at slow, 0.89 for six detector runs,
  0.96 for two dnl samples, 0.69 for the forced run and 0.63 for the line bench, old and new decks
  side by side on one host, where an unchanged deck paired with itself read 1.09. On the previous
  state's shares that is about 144 CPU minutes. The clean-clone CI of this state printed 150 CPU
  minutes and 1435 s, and one an hour before with the same figures 161 CPU minutes, when the host
  gave the same work about 1.46 times the CPU time of the CI before under full load (the slow
  detector run, eight at once). Not mended: `ci_time` stays on the
  pending list with both figures. What is left is the 32 whole-circuit conversions at three
  corners, the 123 detector runs and the 40 dnl samples that the rows ask for.

## Model, engine and flow

- **Icarus refused the model's parameter reader twice.** `$fscanf` into an element of a real array
  with a variable index stops the compile ("argument is not assignable"), and a `case` on a string
  compiles but fails at run time with operand-width errors. Fix: the reader scans into plain reals
  and copies them into the arrays, and picks its keys with `if` and `==`. The engine bench met three
  more Icarus 13 traps: `$countones` and `$isunknown` give wrong answers on an expression (`a | b`,
  `{a, b}`) rather than a variable, and `wait` on a queue's `size()` never wakes. The benches apply
  them to plain variables only.
- **The model's short run first read the line faster than the sweep.** With all three conversions at
  the accurate settings the last read 37.518 ps at typical, against 37.567 ps for the sweep's
  accurate conversion, which follows 32 loose ones. Run as the sweep runs, the first two loose and
  the last accurate, the same deck read 37.565 ps and took 0.73 of the CPU time (115 s against
  158 s, side by side). The model bench now runs that way. A 2 ns lead-in in place of 12 ns saved
  nothing (104 s against 98 s side by side at slow, the same delays to 0.01 ps). All of these are
  the model bench's deck run by hand on its own run folder (whole circuit, extracted line).
- **The SAFF clock-to-q delay came from a SAFF at its threshold.** At slow the bench took the largest
  clock-to-q over every q bit that rose, and the mid-scale stop landed next to transition 17, whose
  SAFF took 301.8 ps against 202 ps for the others (`model` at slow, extracted line). Fix: the delay comes from the last conversion,
  whose stop comes long after every tap has switched. The sweep's `q_valid` row covers a SAFF that
  resolves late.
- **The model accepted a tap given twice.** Its reader counted tap lines, so a file with tap 2 twice
  and no tap 1 passed with tap 1 at zero. Fix: a repeated tap stops the model.
- **The engine routed slowly and came out twice the planned size.** The stock flow took 12 CPU
  minutes in the router. A stronger layer adjustment on Metal2 (0.85) and Metal3 (0.65) cut it to
  about 3, one free site beside each cell shortened the first pass from 5.6 to 3.9 minutes, and
  area mapping in ABC took 14 % of the cells off. The routed engine has 4,036 cells against the
  plan's 2,000, most of them the next-state logic of the 33 counters and the 33-to-1 read mux. The
  longest path at the slow corner (registered q, ones count, bin select, saturating increment, bin
  write) takes about 8.8 ns of the 10 ns clock.
- **Under a forced class the model held tap 1 where the file's class put it.** It scaled each
  delay about tap 1, but cells 0 and 1 ahead of tap 1 are leg-switched like the rest, so with the
  fast file and the class forced to typical the first transition came +0.648 LSB late against
  `sweep_forced`, and -0.427 LSB early at slow. Scaling from the line's input with only the input
  buffer and start replica held was no better, -0.601 LSB at fast, because the tap buffers do not
  scale with the legs. On the schematic chain (`chain` with the line's input and cell outputs
  probed, 2 legs to 3 at fast) the three choices put tap 1 +0.71, -0.58 and -0.03 LSB off when the
  tap buffer is held as well. Fix: the model bench probes the line's input (`start_r`) and every
  cell output at mid-supply, and the file holds the start path plus the mean tap buffer delay for
  the rising, falling and first edges. The model scales only what is left: -0.020 LSB at fast and
  +0.008 LSB at slow (the model bench as it stands on the 652e94d netlists, against that CI's
  `sweep_forced`, extracted line, then the model).
- **The model switched the class at 3.5 cycles, before the legs.** The capture edge is at 3.5
  cycles, but en4 settles 2.66 ns later at slow. Fix: the model changes cls and its delays together
  on the fourth rising edge after release.
- **The engine bench accepted a lost last event at every in-flight delay.** Its ten read-outs lower
  count_en 1.3 ns to 34.6 ns after the last stop, and each took the lost event as well as the
  counted one, so an engine that also required count_en at the second clk edge passed with
  0 failures. Fix: the loss is accepted only where count_en fell by the first clk edge after the
  stop reaches the engine, which is stop_out, not the stop pin. That copy now gives 10 failures, and
  the datasheet waits 20 ns after the last stop before count_en falls.
- **The code[4:0] window came from the bench's stop_out delay.** The datasheet's 30 ns to 40.3 ns
  used the engine bench's 310 ps, but the macro's stop_out trails stop by up to 540.3 ps at slow,
  and the bench checked code 45 ns after stop, after the window had closed. Fix: the slow delay set uses
  540.3 ps, and the bench checks the previous code at 30.2 ns and the new one at 40.6 ns.
- **rst_n low from time zero left the stop-domain toggle unknown.** In RTL simulation an
  asynchronous reset acts on the falling edge only, and a reset that is low from time zero has
  none, so the toggle clocked by stop stays unknown and ten events count none. Silicon resets on
  the level and is not affected. An RTL fix would need a simulation-only initial value, which would
  also hide a real power-up unknown, so the engine is unchanged. Fix: the datasheet asks for rst_n
  driven low from an unknown or high level, or one stop pulse during reset, and the reset bench runs
  both. Note that in Icarus an assignment at time zero in an initial block is an edge, so the
  bench's case without one declares rst_n low instead.

## Drawn sampler column

The SAFF array, its two end SAFFs, a load-only dummy over the line's near dummy, the stop input
buffer, the tree and the stop_out buffer are one drawn leaf, `tdc_sampler` (`layout/tdc_sampler.tcl`).
Every slot is the same mirror-symmetric SAFF, placed flipped so that c enters on inp and t on inn,
and odd slots take their code bit from the SR latch's qb at the top edge. The SAFF and tree schematics lost their
wire estimates, since the extraction now carries the wiring. Three benches still place a lone SAFF
from `cells/tdc_saff.spice`: `line` (loads on the line alone, with 0.48 fF of input wiring each, the
extracted value), `saff_hold`, and the design benches. The dnl bench's offsets deck no longer uses
lone SAFFs and a copied tree: it instantiates a second drawn column, so its offsets are those of the
drawn SAFFs clocked by the drawn tree.

- **Leaf 7 ran early on the drawn column.** Its fourth load, the stop_out buffer, sits in the tree
  channel and has none of a SAFF's clock drop and internal clock wiring, so ck7 carried 14.6 fF of
  wiring against 17.1 fF on the other leaves. With the buffer's first stage sized as a SAFF clock
  pin (1.35/2.7 um) the stop arrival spread was 2.15, 3.49 and 1.50 ps at typical, slow and fast,
  against the 2 ps row (`model`, extracted line and sampler). Fix: that stage is 2.25/4.5 um, so its
  gate makes up the missing wiring. Side by side at slow, 1.8/3.6 um gave 2.42 ps and 2.1/4.2 um
  1.72 ps. Leaves 6 and 7 still arrive about 1 ps before the others at slow, which we have not
  explained. The level-3 branch that feeds them runs at the end of the channel with fewer
  neighbouring tracks, which is a likely cause.
- **The first transition moved to 1.9 to 2.05 LSB.** The drawn tree and SAFFs sample about 30 ps
  sooner after the stop pin than the schematic with its estimates (stop_out 308 ps against 342 ps at
  typical), so the start path was too slow by 0.6 to 0.85 LSB (`model` at the three corners, before
  the fix). A first retrim (0.4/0.6 um and 1.2/1.8 um for the first two stages) put the model at 1.14,
  1.10 and 1.25 LSB, but the sweep read 1.21, 0.81 and 1.23 LSB, and at slow one conversion's code
  disagreed with its probes (below). Fix: the first stage stays minimum and the trim stage is
  0.8/1.2 um (was 1.7/2.55). A replica-only deck (kit driver, input buffer, replica, 18 fF) reads
  that path 15.4, 27.8 and 10.6 ps faster than before at typical, slow and fast, and the sweeps
  read 1.333, 1.170 and 1.352 LSB with no order error (`signoff sim signoff/anktdc.toml sweep` at
  each corner on a copy of the tree, extracted line and sampler).
- **A conversion at slow read one code below its probes.** With the first retrim, the sweep at slow
  had tap 22's transition (an even SAFF) 4.95 ps before the stop and the SAFF still read 0, which is
  outside the 3 ps guard of the order check. The sweep's bounds put odd SAFFs 4.2 ps to 14.6 ps later
  than even ones, the tap buffers' odd/even step that stands on the pending list, and which step
  lands next to which transition moves with the start path's delay. Placing every SAFF flipped (t
  on inn), so that the drawn SAFF's own 0.7 ps to 1.2 ps residual works against that step, did not
  change the codes. The retrim above moved the grid, and the sweep is clear at all three corners.
  The odd/even step itself is unchanged, so a conversion next to an even transition can still
  disagree with its probes at another point of the box.
- **The whole circuit's operating point failed at most points of the box.** With the column drawn,
  KLU's source stepping failed at 19 of 21 points (the three named corners, the 17 crossing points
  and tt 1.14 V 45 C), and the transient fallback then failed at two of them. Dynamic gmin stepping
  found the point at 20 of 21, so `core_bench.inc` now tries it before source stepping. The dnl
  bench's transitions deck, which holds the sequencer in reset and runs Sparse, found its point by
  source stepping at all 21. These are operating-point-only runs of each deck (`op` in place of
  `tran`, extracted line and sampler).
- **The dnl staircase was centred on the schematic's timing.** On the drawn column the offsets deck
  read its leaf clocks 24 ps to 70 ps after the schedule and every threshold outside the staircase
  at typical. Fix: the leaf delay, tap output delay and sampling delay come from this deck's own
  nominal runs on the drawn column (clock error under 1 ps and mean offset under 1 ps after), and a
  sample with a threshold on the coarse steps fails.
- **The sampler bench's fine staircase read no threshold.** Without the line's wiring on t and c
  the tap outputs ran 8 ps fast, so every lead sat above the 0.25 ps steps. The bench now loads them
  with the line's extracted wiring, which is the same at every tap, and steps 0.5 ps from -8 ps to
  +8 ps. At slow the first edge reaches the leaves about 1 ps later than the next one, which made
  the measured leads fall from the first step to the second, so the first step is a far one.
- **The dnl bench cost 40 % more on the drawn column.** In the clean-clone CI at 2905bc8 its 40
  samples took 44.8 CPU minutes against 32.0 before (run-folder times): a sample's transitions deck
  took 27 s against 22 s and its offsets deck 38 s against 24 s. Side by side, the offsets deck with
  flip-flop loads on q took 30.6 CPU s and without them 26.4 s, so the dnl bench leaves them out
  (the sampler bench keeps them). Dropping the staircase's far steps at -40 ps and +40 ps as well
  failed 10 of 40 samples in the next CI (447f8eb): a SAFF still deciding at -18 ps or +20 ps sat at
  the end of the staircase, where no threshold can be read. The far steps are back.

## Corners outside the crossing table

- **The stretch band is missed at ss, 1.32 V, 105 °C.** One sweep run there (`signoff sim
  signoff/anktdc.toml sweep --corner slow --at vdd=1.32 --samples 0 -j 1`, outside CI, design
  files of 2e95bc1, extracted line and sampler) read class 11 and an LSB of 31.03 ps: inside 30 ps
  to 54 ps, below the stretch band's 34 ps. Cause: at 105 °C the slow die's RC line still reads
  slow at the top supply, so four legs conduct while 1.32 V makes each leg fast. The crossing table
  held ss at 1.32 V only at 0 °C and 60 °C (class 1; 38.14 ps with three legs at 60 °C, line-only
  crossing run); four legs take about 0.78 of a three-leg LSB (the model's leg ratio, CI sweeps). Fix: none yet; the miss stands on the
  pending list as `lsb_stretch_box`, and the datasheet gives the table's range as the table's.
