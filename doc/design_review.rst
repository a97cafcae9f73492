Design review
=============

The plan was reviewed twice before design work, each time by reading and
calculation against the specification, with no simulation. The table keeps
each failing case, its severity, the fix and the run that covers it. A case
whose figure is still unmet stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Launching the detector on the 4th clock edge made the class valid 4.5
       cycles after reset, so a read at 4.0 cycles saw the reset class.
     - high
     - Launch on the 3rd edge and capture on its falling edge (valid 3.5
       cycles after release).
     - ``detector`` bench at all three corners, read at 4.0 cycles and again
       after the 4th cycle's falling edge (row ``detector_class``).
   * - DR2
     - A counter flop and AND gate cut the launch pulse to about 4.6 ns, so
       typical sat 1.4 % from reading slow and a runt could re-enter the line.
     - high
     - The kit's latch clock gate (``sg13g2_lgcp_1``) passes one whole high
       phase, and the capture clock path matches its delay.
     - ``detector`` bench, and the same bench at 49 % and 51 % duty at the
       three named corners (``--at duty=0.49,0.51``, schematic): the class
       read 1, 2 and 0 at both duties. Next to a threshold a 1 % duty error
       moves the die by one class, as expected: typical process at 1.14 V
       and 0 C read 2 at 49 % and 1 at 51 %, and at 1.26 V and 0 C read 1
       and 0 (``--corner typical --at vdd=1.14 --at temp=0 --at
       duty=0.49,0.51``).
   * - DR3
     - An always-on NMOS cannot pull a node above vdd minus a threshold, so a
       launched rising edge crawled and a fast die at 1.08 V could read slow.
     - high
     - The resistor follows an inverter, so every RC node sees a falling edge,
       and a PMOS precharges each node to vdd while idle.
     - ``detector`` bench at 1.08 V with 40 mismatch samples at each corner
       (rows ``detector_class_mismatch``, ``detector_invalid_mismatch``).
   * - DR4
     - Equal-width stacked legs gave about 60 ps a cell, not 39 ps.
     - high
     - Wide enable devices and a schematic target of 36 ps to 37 ps. The
       second review's case R1 changed the leg structure again (below).
     - Design bench ``benches/design/chain.sp``, then row ``lsb_typical``.
   * - DR5
     - The fast class gave more than 54 ps inside the supply and temperature
       range (typical process at 1.32 V read fast).
     - high
     - A 38 ps extracted typical LSB and a detector stage delay of 184 ps.
     - Detector runs and whole sweeps (extracted) at every crossing and at
       five dies next to a threshold, in ``doc/crossings.md``
       (``benches/crossings.py``): fast process at 1.08 V and 105 C reads
       class 1 and 38.01 ps, and the sweeps that finished read 36.74 ps to
       48.81 ps. One of them, slow process at 1.32 V and 60 C, has an
       order error (pending, ``crossing_order_ss_1v32_60c``): odd SAFFs
       sample 3.1 ps to 7.1 ps later than even ones there, against the one
       sampling delay that the check fits.
   * - DR6
     - A fast die at 1.08 V sat within 3 % of the slow threshold.
     - high
     - The stage delay of 184 ps moves the slow threshold to a detector
       factor of 1.13, so fast at 1.08 V reads typical.
     - Row ``detector_class_mismatch`` at the fast corner.
   * - DR7
     - The true and complement swap sat on the wrong taps, which inverts
       every q bit.
     - high
     - The swap follows the edge direction: with tap 0 falling on a rising
       start, even taps are swapped in ``tdc_saff_array``.
     - Row ``function`` (``sweep.order_errors``) at every corner.
   * - DR8
     - Codes from a stop after start fell were counted as valid codes.
     - high
     - The engine sends a code with q[0] low and any other bit high to a
       reject counter, and the model produces such codes.
     - ``engine`` bench: 4,096 events a delay set placed anywhere in the
       start period land in code 0, code 31 or the reject count as the
       model's equations say (436 and 706 rejects with the typical and
       slow sets, 0 failures, Icarus).
   * - DR9
     - Reading LSB and INL through 56 ps steps put quantisation into both.
     - medium
     - LSB and INL come from the 31 transition times probed in the same
       transient, and the codes are checked against them.
     - ``sweep`` bench and the measurement tests (``tests/test_linearity.py``,
       ``tests/test_sweep.py``).
   * - DR10
     - The first transition lay near 2.8 LSB.
     - medium
     - The start replica is shorter than the stop tree by about one cell and
       one tap buffer, and the sweep runs from -100 ps to 1.76 ns.
     - Rows ``function_typical`` and ``span`` (``sweep.span_codes``) and
       ``first_transition`` at every corner (third review, DR14).
   * - DR11
     - stop_out as a ninth leaf unbalanced the stop tree by 10 ps to 24 ps.
     - medium
     - stop_out replaces the 32nd SAFF and loads its leaf like one.
     - Project row ``stop_skew`` (at most 2 ps) on the ``model`` bench's
       31 stop arrivals at every corner (whole circuit, extracted line),
       with the planted fault ``stop_leaf_pmos`` (one leaf's PMOS at half
       width, 18.66 ps at typical in ``signoff sim`` on a patched copy,
       extracted line), the design bench
       ``benches/design/stop_tree.sp`` and the stop arrivals in the ``dnl``
       bench.
   * - DR12
     - 262 events a code give a DNL sigma of 0.062 LSB, and enables changing
       near a clock edge split the shift chain.
     - medium
     - Stop placed from -0.1 ns to 1.5 ns, synchronised enables, no
       increments while shifting, shifting waits for events in flight.
     - The ``engine`` bench (rows ``engine_dnl``, ``engine_checks``, Icarus):
       65,536 events a delay set, histogram DNL within 0.0586 LSB (typical
       set) and 0.0628 LSB (slow set) of the programmed DNL, and ten
       read-outs with shift_en rising 1.3 ns to 34.6 ns after a stop, half
       of them with stops arriving while shifting, all counted right. The
       stop range is now -0.1 ns to 1.8 ns (second review, R2).

Second review
-------------

Four cases found by reading the plan after the first review. Each was run
on the shortest bench that shows it, at schematic level.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A switched-off leg's inner node takes charge from the output, so
       an off leg still speeds the edge and leg count corrects the LSB
       less than the drive ratio says.
     - high
     - Simulated: the effect is real (2-leg to 3-leg delay ratio 1.465,
       1.435, 1.384 for enable ratios 3, 5, 8), but enables near the input
       width scaled worse. The plan's order stays, with the off-leg charge
       in the LSB budget; the corner LSBs are read on the whole circuit.
     - Design bench ``chain`` (2, 3 and 4 legs at each corner), then rows
       ``lsb_slow``, ``lsb_fast`` and the spread goal. Whole-circuit sweeps
       (schematic): 41.05, 50.04 and 40.97 ps at typical, slow and fast
       with the detector, 41.05, 64.60 and 27.96 ps with the class forced
       to typical, a spread ratio of 0.248 against the goal's 0.7.
   * - R2
     - A tester stop range that ends at 1.5 ns leaves the last codes of a
       good slow die empty, which reads as a DNL failure.
     - high
     - The engine's test procedure places stop from -0.1 ns to 1.8 ns, and
       the engine bench also runs with the slow corner's delays.
     - ``engine`` bench with a slow delay set at the bound (54 ps LSB,
       first transition at 2 LSB, so code 31 starts at 1.728 ns): DNL error
       0.0628 LSB, 0 failures (Icarus).
   * - R3
     - Nothing on sdo marks the first bit, so a tester that starts one
       clock early shifts every word by one bit.
     - medium
     - sdo stays 0 until shifting starts, then sends one start bit at 1
       before bin 0. The engine bench varies the shift_en phase and leaves
       an event in flight.
     - ``engine`` bench: every read-out is decoded from its start bit, and
       a missing start bit fails it (a copy without it gave 156 failures,
       Icarus).
   * - R4
     - With stop held high after the inputs swap, the SAFF's low output
       floats on an off input transistor and can leak into a flip at hot
       corners.
     - high
     - Seen at fast, 105 C. An always-on NMOS (0.15 um / 0.5 um) ties the
       input-pair drains, so the low side stays driven.
     - Project rows ``saff_hold`` and ``saff_hold_case`` on the bench
       ``saff_hold``: stop held high 10 us after the swap at 105 C. Run with
       ``signoff sim signoff/anktdc.toml saff_hold`` at typical, slow and
       fast (schematic): both SAFFs decided 0 and neither flipped.

Third review
------------

Five cases found by reading the updated plan, the specification and the
first-cut netlists before the line was drawn. Each was checked against the
first whole-circuit CI's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - The slowest fast-class die runs on 2 legs at about 1.46 times its
       own 3-leg delay. Typical process at 1.32 V and 105 C read 52.4 ps
       on the schematic, and extraction only adds load.
     - high
     - The cell was re-sized on the extracted line (inputs 1.25 times
       wider) so that the whole circuit reads 37.5 ps to 38.5 ps at
       typical. The fast threshold stays where DR6 put it.
     - Row ``lsb_typical`` on the extracted line (CI), and the crossing
       sweeps of ``doc/crossings.md`` (extracted): the slowest fast-class
       dies read 48.25 ps (typical process, 1.26 V, 0 C) and 48.81 ps (fast
       process, 1.14 V, 60 C), 5.2 ps inside 54 ps. DR13's own die,
       typical process at 1.32 V and 105 C, reads class 0 and 46.36 ps.
   * - DR14
     - The first transition lay at -1.31, -2.36 and -0.49 LSB, so code 0
       was missing at slow and the tester's window from -0.1 ns cut code 1.
     - high
     - Two inverters added at the front of the start replica (106 ps at
       typical, tracking the stop tree).
     - Project rows ``first_transition`` (0 to 2 LSB) and ``span`` (31
       codes) at every corner, and ``q_valid`` (q settled 1.0 ns after
       stop) on the sweep.
   * - DR15
     - A model fed from the first edge after idle reads 3 % to 6 % slow.
     - high
     - The model's short run takes its delays from the third of three
       conversions, with the class forced to the corner's. As in the sweep,
       the first two run at the loose settings and the third at the
       accurate ones.
     - Goal ``model_lsb_error`` at every corner on the ``model`` bench
       (whole circuit, extracted line, then the model in Icarus), with the
       first-edge LSB printed beside it.
   * - DR16
     - Rows written for the extracted line would still simulate the
       schematic line, since decks included it directly.
     - medium
     - ``tdc_delay_line`` (units of one cell and its tap buffer) is a
       listed leaf with its layout key. No deck or script includes its
       schematic, and ``tdc_converter`` holds the rest of the signal path.
     - Every run of ``sweep``, ``sweep_forced``, ``power`` and ``dnl``
       simulates Magic's extraction of the line (in a sign-off run,
       ``build/signoff/anktdc/netlists/tdc_delay_line.spice``); the analog
       configuration ``signoff/delay_line.toml`` holds DRC, LVS and row
       ``line_lsb`` on the block alone.
   * - DR17
     - The first clean-clone CI took 262 CPU minutes, over two hours on a
       2-core machine.
     - high
     - q is loaded by the kit flip-flop's D input stage (1.720 fF, equal to
       the whole flip-flop's), the forced run times four conversions, the
       detector bench ends one cycle after its 4.0-cycle read, and the dnl
       bench leaves the idle detector line out and steps its staircase
       every 2 ps. The whole-circuit decks start their operating point with
       source stepping, which took a fifth of each run before.
     - The CPU time that ``.ci/run`` prints (pending, ``ci_time``).

Review of the drawn line
------------------------

Eight cases found after the line was drawn and extracted. DR18 to DR20 come
from runs of the landed decks at the corners named, DR21 to DR25 from
reading the cells, benches, configurations and run folders against one
another.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - The detector bench read tap 29 2.5 % to 3.1 % late against a 10 ps
       maximum step, so at tt 1.32 V 105 C, ss 1.32 V 60 C and sf 1.32 V
       60 C it read one class slower than the whole sweep.
     - high
     - chgtol 2 fC in the detector deck, since each RC stage holds only a
       few femtocoulombs (reltol 1e-3, trtol 1 and the 500 ps step kept),
       from 24.5 ns, before the precharge lets the line go, to 44.5 ns,
       after tap 29 has crossed at slow.
     - ``detector`` against the same deck at a 10 ps maximum step
       (schematic): +0.22 %, +0.39 % and +0.03 % at typical, slow and
       fast (+0.24 %, +0.44 %, +0.04 % with chgtol 2 fC throughout, and
       +0.24 % then at tt 1.32 V 105 C). The crossing table's 17 detector
       points all give the sweep's class.
   * - DR19
     - The line bench's 33 SAFF loads took their clock from the undriven
       net ``vss``, which sat at 0.555 V, and the operating point needed
       ngspice's transient fallback.
     - medium
     - The load clocks are tied low by their own source.
     - ``line`` at typical, slow and fast in CI (extracted): the operating
       point converges by gmin stepping and sign-off prints no fallback
       note for any run.
   * - DR20
     - A clean-clone CI took 178 CPU minutes on an 8-core EPYC host, too
       long for a 2-core machine once the model, engine and flow are in.
     - high
     - KLU in every deck but the detector's and dnl's (Sparse there,
       since KLU's source stepping failed on two mismatch samples), the
       sweep's 32 steps at reltol 1e-3 and trtol 1 with LSB and INL from
       one accurate conversion after them in the same transient, the
       detector's tight chgtol only while its line runs, a 17-step dnl
       staircase, two conversions for the forced run and the power figure
       from the second of two conversions.
     - The CPU time that ``.ci/run`` prints, with each bench's share in
       the README. With the model, engine, flow and four faults in, the
       clean-clone CI at 319517b printed 137 CPU minutes and 1364 s on the
       EPYC host, but the unchanged sweep, dnl and detector decks took 0.79
       of their time in the CI before, so at that hour's host speed it
       would be about 173, and the final clean-clone CI at 652e94d printed
       192 with the same figures. Still open (pending, ``ci_time``).
   * - DR21
     - The tap buffer's first-stage PMOS was 0.68 um against a 0.6 um NMOS,
       so t and c crossed 64 mV lower on falling taps than on rising ones
       at typical.
     - medium
     - XMP1 and the layout's ``p1`` at 0.59 um, which levels the crossings
       within 3 mV at typical (12 mV at ss 1.08 V 0 C, 52 mV at ff 1.08 V
       105 C).
     - ``tap_crossing`` and ``tap_aperture`` at typical and both crossing
       corners (schematic), the sweep's odd/even bounds in CI and the
       ss 1.32 V 60 C crossing sweep (extracted), which now reads no order
       error. The odd/even step stays (pending, ``saff_sampling_spread``).
   * - DR22
     - The detector bench loaded each enable with 100 fF, and nothing
       showed the legs switched by the 4.0-cycle read. With the line's
       load, en4_b settled 2.5 ns after that read at slow.
     - medium
     - Enable loads from the extraction plus the gate charge of 68 enable
       fingers. The decoder drives each true enable with ``sg13g2_inv_4``
       and buffers each complement from its own node with
       ``sg13g2_buf_4``.
     - ``detector`` at each named corner prints ``en3_settle_ns`` and
       ``en4_settle_ns`` (-1 where the leg stays put): en4 2.66 ns after
       capture at slow, en3 1.33 ns at fast (schematic).
   * - DR23
     - The stop_out buffer's input was 3.0 um of gate against the 4.04 um
       of a SAFF clock pin, so leaf ck7 ran lighter than the others.
     - low
     - 1.35 um / 2.7 um.
     - ``stop_tree`` at typical (schematic): leaf skew 0.37 ps, was
       0.51 ps.
   * - DR24
     - The whole-circuit benches' toggle flop on stop_out had D tied to
       vss, the tap aperture texts said 3 legs where the slow point runs
       4, and the ``span`` row said every code is seen where its figure is
       the highest minus the lowest code.
     - low
     - D on Q_N with reset from the macro's reset pin, the texts say what
       runs.
     - Reading.
   * - DR25
     - The dnl bench's offsets deck clocked all 31 SAFFs from one ideal
       40 ps edge and drove their inputs from two shared ideal sources.
     - medium
     - The offset SAFFs are clocked by a copy of the stop input buffer and
       tree from one edge, four a leaf, and each reads its inputs through
       its own copy of the tap buffer's output inverters with the line's
       extracted wiring on t and c.
     - ``dnl`` at slow (extracted transitions): nominal offsets -3.00 ps on
       every SAFF before, 0.18 ps to 0.26 ps after (1.7 ps on leaf ck7),
       40 of 40 samples before and after, worst abs(DNL) 0.096 to 0.244
       LSB before and 0.116 to 0.363 LSB after. The staircase was then
       timed from the macro's tree, 10 ps off the copy's, and is now timed
       from the copy's nominal leaf delay (design notes). CI's run is in
       the README.

Review of the landed model, engine and datasheet
------------------------------------------------

Cases found by reading the landed model, engine, benches and datasheet, and
by a testbench outside the project that drove the engine with random
events, enable changes and resets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - The engine counts an event only if count_en is high at the first clk
       edge after its stop, the datasheet gave no wait before count_en
       falls, and the engine bench took the lost last event at every
       in-flight delay from 1.3 ns to 34.6 ns.
     - medium
     - The datasheet waits 20 ns after the last stop. The bench accepts the
       loss only where count_en fell by the first clk edge after stop_out.
     - ``engine`` (Icarus): 0 failures, the loss allowed in two read-outs of
       each delay set. A copy that also needs count_en at the second edge
       gives 10 failures, and 0 with the old acceptance.
   * - DR27
     - Under a forced class the model scaled the delays about tap 1, so the
       first transition sat +0.648 LSB off at fast and -0.427 LSB at slow.
     - medium
     - The model scales from the line's input and holds the unswitched part,
       the start path and the mean tap buffer delay, which the model bench
       probes and writes for the rising, falling and first edges.
       Holding only the start path left -0.601 LSB at fast.
     - ``python3 -m tdcmeas.model`` on a ``model`` run and the
       ``sweep_forced`` run at the same corner (first transition within
       0.1 LSB): -0.020 LSB at fast and +0.008 LSB at slow on the 652e94d
       netlists (extracted line, then the model), and
       ``tests/test_model_forced.py``.
   * - DR28
     - cls was called valid 3.5 cycles after release, but en4 settles 2.66 ns
       after the capture edge at slow.
     - low
     - The datasheet gives 4.0 cycles for cls and the legs, and the model
       switches both on the fourth rising edge.
     - ``detector`` settle figures in the datasheet,
       ``tests/test_model_forced.py`` (cls at 3.6, 3.99 and 4.01 cycles),
       and ``engine``, which waits 12 cycles.
   * - DR29
     - The code[4:0] window came from the bench's 310 ps stop_out delay, not
       the macro's 540.3 ps at slow, and no check fell inside it.
     - low
     - The window is 30.2 ns to 40.6 ns after stop. The bench's slow delay
       set uses 540.3 ps.
     - ``engine`` (Icarus): the previous code at 30.2 ns and the new one at
       40.6 ns after every counted event, 0 failures.
   * - DR30
     - With rst_n low from time zero the stop-domain toggle is never reset
       in RTL simulation and no event counts.
     - low
     - The datasheet asks for rst_n driven low from an unknown or high level,
       or one stop pulse during reset. Silicon resets on the level, and the
       engine is unchanged.
     - ``reset`` (Icarus): ``unknown_outputs`` 0 and ``events_missed`` 0
       with rst_n falling from 1 or from X or with a stop pulse, and case
       ``no_edge`` counting 0 of 10.
   * - DR37
     - A read-out paused by lowering shift_en loses bits.
     - low
     - The datasheet keeps shift_en high for the start bit and all 528 bits
       and says that a paused read-out is lost.
     - Reading. The ``engine`` bench's read-outs run whole.
   * - DR38
     - The documents claimed more than the runs: q at slow, INL and DNL
       without the sampling step, the box's LSB range, the first transition,
       and no word on re-capturing the class.
     - low
     - Datasheet and README corrected.
     - The ``sweep`` run at ss, 1.32 V, 105 C outside CI (extracted):
       class 11, 31.03 ps. The rest by reading against the CI at 2e95bc1.

Review of the drawn-sampler plan
--------------------------------

Cases found by reading the plan for the drawn sampler column against the
landed cells, layout script and benches, and by held-out sweeps inside the
supply and temperature box.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - The whole-circuit sweep found no operating point at tt, 1.14 V,
       45 C with KLU and source stepping first.
     - high
     - ``core_bench.inc`` tries dynamic gmin stepping before source
       stepping. With the column drawn, source stepping alone failed at 19
       of 21 points; dynamic gmin stepping found 20, and at sf, 1.08 V,
       105 C ngspice's transient operating point found the last. Sparse
       found all 21 by gmin stepping but cost 1.16 to 1.20 times the CPU
       of KLU on the power bench side by side, so it was not taken.
     - Operating-point runs of the committed deck at the three named
       corners, the 17 crossing points and tt 1.14 V 45 C (design notes),
       and the crossing table's sweeps, which each give figures.
   * - DR32
     - A schematic fault on a block that gets drawn stops reaching the
       simulation.
     - high
     - The stop-leaf fault is planted in ``layout/tdc_sampler.tcl`` and
       built with ``make layout``. The two circuit faults stay on schematic
       blocks: the capture edge in the sequencer, and the start replica's
       trim PMOS a decade short, which moves the model's first transition
       (new project row ``model_first_transition``, 0 to 2 LSB).
     - The fault check of ``signoff/anktdc.toml`` at 2e95bc1: all four faults caught, the replica slip with the model's first transition above 2 LSB.
   * - DR33
     - The dnl offsets staircase was centred by constants from the
       schematic.
     - high
     - The offsets deck instantiates a second drawn column, its leaf,
       tap-output and sampling delays come from its own nominal runs on
       the extraction, and a sample with a threshold on the coarse steps
       fails (``coarse_thresholds``). The model takes the same sampling
       delay.
     - ``dnl`` at slow at 2e95bc1: 40 of 40 samples, worst abs(DNL) 0.093 to 0.306 LSB, mean offset sigma 1.68 ps, no threshold on the coarse steps.
   * - DR34
     - Leaf 7 carried a fifth clock load in the plan.
     - medium
     - Leaf 7 drives SAFFs 29 to 31 and the stop_out buffer only. The
       buffer's input lacks a SAFF's drop and clock wiring (2.6 fF), so
       its first stage is 2.25/4.5 um; sized as a SAFF clock pin, leaf 7
       ran 3.5 ps early at slow.
     - ``sampler`` row ``stop_spread`` and ``model`` row ``stop_skew``
       at 2e95bc1: column alone 0.83, 1.49 and 0.50 ps, whole circuit 0.81, 1.46 and 0.56 ps at typical, slow and fast (extracted).
   * - DR35
     - Straight t and c entry could not carry the even-tap swap.
     - medium
     - Every slot is the same SAFF, placed flipped so that c enters on inp
       and t on inn, and odd slots take the latch's other output (qb) at
       the top edge.
     - ``sampler``: extracted wiring 0.481/0.482 fF on t1/c1 and
       0.479/0.482 fF on t2/c2, and each slot's offset with no mismatch
       at 2e95bc1: largest slot offset from the mean 0.76, 0.91 and 0.61 ps.
   * - DR36
     - CI does not fit a slow 2-core machine, and drawing adds to it.
     - high, accepted as a risk
     - The detector bench runs loose settings over the counting edges and
       the idle line (0.929 of its CPU side by side over all 123 runs).
     - ``.ci/run``'s CPU time before and after, in the README at 2e95bc1: 135.1 CPU minutes against 132.9 for b277fc9 on the same host (+1.7 %).
