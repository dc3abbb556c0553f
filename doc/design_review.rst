Design review
=============

The plan was reviewed twice before and during the first build, and the first cut once more, by reading and hand analysis of concrete cases. Each finding below changed the design or its benches, and no limit of the specification was eased. The last column names the test or run that covers the case, and says plainly where that test comes with later work.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The latency items added up to 1.05 us, over the 1 us allowed after the frame end, and 1.30 us with a two-flop synchroniser. The chain delay had also been counted to 50% of the step, while the slicer trips at the threshold.
     - fatal
     - ``q`` is registered on the falling clock edge with no synchroniser, and ``flag`` rises on the edge that registers sample 80. The delay is d + phi + 125 ns, 0.225 to 0.75 us, with d counted to the threshold crossing.
     - ``wake`` and ``wake_tt`` rows, with the frame placed for the worst slicer phase at tt. The RTL testbench checks all eight sample phases, and ``make phases`` steps the frame start over a slicer period at ss_cold and ff_hot. The cocotb phase cases come with later work.
   * - R2
     - With the detector body at vss the envelope step is n times smaller than planned, and a threshold that rises with temperature sits at 69% of the step at 85 C, leaving 2.8 sigma of margin.
     - serious
     - Detector bodies are tied to their sources in isolated p-wells. The replica step is a 7:6 width ratio, chosen for near equal margins at -40 and 85 C. Each margin, min(theta, 1 - theta) times the step, must be at least four offset sigmas.
     - ``wake``, ``idle``, ``near`` and ``wake50`` at every corner. ``make margins`` prints both margins in sigma over ss, tt and ff at -40, 27 and 85 C, at 60 and 50 mV (design notes).
   * - R3
     - The offset budget left out the folding sinks, the loads, the step devices and the kit's scaling of small devices. Recomputed, the chain reads 1.27 to 1.44 mV, and a 30-sample sigma then exceeds 1.5 mV in 8% to 34% of draws.
     - serious
     - Every source is budgeted with its gm ratio and area, against a design target of 1.1 mV. Sinks, loads, input pair and slicer units were enlarged.
     - ``offset`` row, 30 samples at -40, 27 and 85 C. The make target that prints each group's share comes with later work.
   * - R4
     - A large input pair puts about 1 pF at the virtual ground. With Rin parallel Rf this gives a pole near crossover, and a small Rf loads the outputs.
     - serious
     - fbnet is sized from the measured input capacitance, Rin C_in = Rf Cf = 160 ns, so the feedback factor is flat. The real closed-loop gain is printed by ``amp_loop`` for the model.
     - ``amp_loop`` (``loop_pm`` row) at every corner with its resistor corner.
   * - R5
     - A step made as a sink-current ratio lets the fbnet current move the ratio and the threshold, by 0.74 mV at Rin of 50 kohm.
     - serious
     - Equal currents in main and replica with a width ratio, and an fbnet current under 2% of the detector current.
     - Operating point of ``amp_loop``, and the ``offset`` bench's printed threshold beside the offset.
   * - R6
     - ``en`` was the only reset and also removed the bias, so an unbiased slicer resting high after ``en`` rises could be read as address 0x00. A gate-bias resistor behind a DC block takes tens of us to recharge.
     - serious
     - The correlator stays disarmed for 96 clocks after reset. The gate takes its bias from ``vgate`` through the L-match's shunt inductor, with no bias resistor. Every whole-channel bench starts with ``en`` low.
     - ``idle`` and ``near`` from ``en`` low at every corner, and the RTL testbench with ``q`` held high for 1.5 us and 18 us after ``en``. The cocotb cases come with later work.
   * - R7
     - The start-up figure had no target, so a dead reference or a start-up branch stuck on would pass the 20 us row.
     - serious
     - Settled means within 5% of the running-state current and held to the end of the run. No crossing fails, and the start-up branch's final current is printed and must stay under 1% of the reference current.
     - ``startup_ramp`` and ``startup_enable`` rows, and two planted faults on the reference, ``startup_never_on`` (fails ``startup_ramp``) and ``startup_held_on`` (fails ``startup_branch_off``).
   * - R8
     - A ramp applied after the detectors leaves out the largest offset source, and a ramp across the gates reads gate-referred offset with no conversion.
     - serious
     - The main gate's DC is ramped through ``rf``, and the figure is V(det) at the trip less V(det) at the start, in the same run.
     - ``offset`` row. The nominal run with a changed replica ratio that must move the figure by the predicted step comes with later work.
   * - R9
     - CI time was not budgeted, and twelve carrier runs, ninety offset runs and fault reruns could take 18 to 38 minutes on 8 cores.
     - serious
     - Benches send the carrier only after a quiet hold-off, the carrier step count is checked at 17 against 40 points a cycle, and faults go on short rows.
     - CI prints each bench's CPU time and the whole run's wall time. The design notes keep the CPU time of each bench.
   * - R10
     - With a palindromic bench address, a reversed address bus passes ``wake`` and ``near``.
     - minor
     - Bench address 0xB4 and near frame 0xB5.
     - ``wake`` and ``near`` rows, and the RTL testbench, which also checks every one-bit neighbour of 0xB4 and a reversed bus.

Second review
-------------

A second reading of the plan found four more cases. Each was checked by the shortest simulation that shows it, and each held for the plan. The three logic cases were run in the RTL testbench against a copy of the correlator with the plan's rule put back: the testbench then fails 11, 4 and 4 of its 99 checks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Eight samples of 0 before a start bit are only one bit, so a frame already under way when the correlator arms can supply them. With address 0xB0 and a hold-off that ends in the start bit of a frame for 0x36, the rest of that frame and the idle after it read as a good frame for 0xB0, and ``flag`` rises for another node.
     - serious
     - After the hold-off the correlator needs 64 samples of 0 in a row before its first start bit, because a frame holds at most seven 0 bits (56 samples) before a 1.
     - ``rtl_cases`` (the 0x36 frame at three phases of arming, and the arming edge itself). The cocotb case comes with the cocotb bench and is listed as pending.
   * - S2
     - A matching frame that follows another frame at once is separated from it by one 2 us stop bit. With the threshold near 0.3 of the step when cold, the chain can shorten that 0 to seven samples, so the start bit is refused and the correlator may lock inside the frame.
     - serious
     - After a frame whose start and stop checks pass, the zero run is waived, and the first 1 registered after sample 77 is sample 0 of the next frame. The first frame's decision is still released on its sample 80.
     - ``rtl_cases`` (stop bits of 6, 7 and 8 samples), and ``make back-to-back``, the whole channel on transistors with a frame for 0xB5 followed at once by one for 0xB4 at ss_cold.
   * - S3
     - With ``en`` tied high, the correlator is never reset, so flip-flops that power up at 1 can raise ``flag`` or end the hold-off before the bias has settled.
     - serious
     - The reference gives ``ready``, which rises only once its core runs and ``vgate`` is near its level, and the correlator is held in reset until ``en`` and ``ready`` are both high.
     - ``rtl_cases`` (every register at 1 at power-up with ``ready`` low), and ``startup``, which prints ``ready_ramp_us`` for a supply ramp with ``en`` tied high.
   * - S4
     - The ports gave Cdec no upper bound. A large Cdec, such as 10 nF, takes far longer than the 24 us hold-off to charge, and frames are missed while the detectors are unbiased, yet both start-up rows pass.
     - serious
     - Cdec is specified from 100 pF (about 1% carrier on ``vgate`` with a 150 nH inductor) to 1 nF. The ``vgate`` driver is a PMOS stage under an error amplifier that settles 1 nF within 10 mV in 13.8 us at ss_cold.
     - ``startup`` (``t_vgate_us`` with 1 nF, held under 20 us by a goal), and ``wake``, ``wake50``, ``near`` and ``idle``, which all use 1 nF.

Review after the first cut
--------------------------

The first cut, with every transistor row met on the schematic at three corners, was read as a designer would read it: its netlists, benches and waveforms, runs of cases that CI does not hold, and the revised plan. Cases marked "run" were simulated on a copy of the project, the others come from reading and hand analysis. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A matching frame at 600 mV peak at the gate is missed at tt (run). ``det`` rises by 0.55 V and falls back at its sink's I/C, and the folding sinks (9 uA) carry less than the tail (14 uA), so the fully steered pair cuts off a cascode and the outputs sit at the rails for about 1.5 us. Lone 0 bits then read 2 of their 8 samples, where the bit vote needs 5.
     - serious
     - Measured and recorded, with the fix deferred until the specification stands, because the direct cures cost about 24 uA (both detector sinks doubled, the folding sinks raised above the tail) and a clamp or slew boost needs its own review.
     - ``wake`` prints the sample counts of its lone bits, and ``make input-range`` runs 100, 150, 200, 400 and 600 mV at tt and ss_cold (results in the design notes).
   * - C2
     - The offset figure, V(det) at the trip less V(det) before the ramp, includes any drift of ``vgate`` during the ramp, up to 0.28 mV at -40 C over the 30 samples.
     - minor
     - The figure is (det - ref) at the trip less (det - ref) before the ramp, which cancels a drift common to both detectors. The bench has no correlator and starts from the operating point, so the ramp starts at 2 us.
     - ``offset_sigma`` row. The new figure was compared with the old one on the nominal run and three seeds at each temperature (design notes).
   * - C3
     - The idle outputs differ by about 0.2 V, so fbnet's 5.85 Mohm take about 34 nA more from one detector than from the other, which moves the threshold by about 0.3 mV. The notes said far less than 0.1 mV.
     - minor
     - Measured at nine corners by drawing fbnet's current off each detector again: the gate threshold moves by 0.00 to 0.05 mV, within the 0.1 mV, while (ref - det) at idle shrinks by 0.27 to 0.38 mV under Rin's load, which the margins count alike on step and threshold. The current is 1.77 to 2.83% of the sink current; three attempts at the 2% each spent another figure of the plan, so the budget stays pending with its best figure.
     - ``make fbnet-current`` and ``make margins``, and the ``fbnet_current`` pending row.
   * - C4
     - The leaf .sch files were grids of unconnected devices with a label on every pin, written by a script from device tables, and showed no circuit when opened.
     - serious
     - All five leaf cells are drawn by hand in xschem, with wires, mirrored halves, vector names for repeated units and the reason beside each size, and the device tables are gone.
     - netgen matches each new netlist against the table's (design notes), and the PNGs beside the design notes show the sheets.
   * - C5
     - A script in CI recomputed the offset sigma that the sign-off already judges.
     - minor
     - The script and its test are removed. The nominal run gives the systematic part, which the design notes keep.
     - none needed
   * - C6
     - The kit's MIM generator draws at most 30 um a side and clamps larger values with only a message, so a 50 um, 5 pF hold capacitor would be drawn at 1.8 pF and fail LVS.
     - minor
     - Each hold capacitor is four 25 um units in schematic and layout, common-centroid with the other's four.
     - ``lvs`` of det_pair in ``signoff/core.toml``.
   * - C7
     - On a 1 ms supply ramp with ``en`` tied high, ``ready`` rises at a supply of 1.09 V at ff and 85 C, 0.24 ms before the core settles at 1.43 V (run). A fixed supply trip cannot serve at every corner.
     - serious
     - The core's current followed the supply by 11% per volt (drain-induced barrier lowering of its L = 1 NMOS units), so no tracking trip could wait long enough. The core now has NMOS cascodes (1.3% per volt), and ``ready`` waits for a headroom replica of the core's stack with six resistor units on top (design notes, ready).
     - The ``ready_ramp`` bench (the reference alone on 2 us, 200 us and 1 ms ramps) and its row ``ready_slow_ramps`` at every corner.
   * - C8
     - The CI budget was set from one run (1307 s, 132 CPU minutes), while the notes recorded 1632 s and 170 CPU minutes. With extraction, the model and the flow, the run would pass 30 minutes on 8 cores, and a 2-core machine would pass CI's two hours.
     - serious
     - The offset bench runs without the correlator from the operating point, and the input range and corner sweeps run outside CI as make targets. CI must stay under 30 minutes on 8 cores and 150 CPU minutes. With the core drawn and simulated extracted, ``.ci/run`` on fresh clones took 811 s and 69 CPU minutes (0698a4b) and 843 s and 71 CPU minutes (6e2aa55).
     - ``.ci/run`` prints its wall time and the CPU time of every process it ran.
   * - C9
     - At 50 mV, ss, 85 C and 1.62 V the chain takes about 0.7 us to reach the threshold, and the flag came 0.86 us after the frame at the bench's phase (run). A worse phase may come close to 1 us.
     - minor
     - Swept over the slicer period in eight steps: the flag came 0.749 to 0.968 us after the frame at this corner (extracted), inside the specification's 1 us but past the budget of 0.75 us, with the threshold only about 2 mV under the step. The datasheet states it for the stretch level, with the small upper margin at 50 mV and 85 C; the 1 us of the specification holds.
     - ``make phases`` (results in the design notes), and the datasheet's figures for the stretch level.

Review after the specification stood
------------------------------------

With every row of the specification signed off, the design was read once more as a designer would read it, and cases that CI did not hold were run on a copy with det_pair and the OTA extracted (marked "run"). The revised plan for the input range and the threshold was then read by one more reviewer (D1 to D5). F5 and D4 belong to the second address bank and duty-cycled listening, and come with that work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Node 0xCC raised ``flag`` on frame 0x88 at 200 and 400 mV at ss_cold (run), because each 1 was read one bit long and 1 10001000 0 read as 1 11001100 0.
     - fatal
     - A fall sink on ``det`` and an output limiter in fbnet, so that a lone 0 reads at least 5 samples and a lone 1 at least 6 up to 600 mV.
     - The ``false_wake`` bench (0x88 for node 0xCC at 400 mV) and its row ``reject_false_wake`` at ss_cold in CI. It raised the flag 0.41 us after the frame on the circuit before the cure (f0b720e). ``make input-range`` runs the same pair at 60 to 600 mV at three corners, and 0x94 for node 0xDE once at two more cases.
   * - F2
     - The chain woke only up to 105 mV at ss_cold and 160 mV at tt. At 400 mV ``det`` took 0.75 us to fall back and the saturated amplifier about 1 us more (run).
     - serious
     - As F1. The fall sink draws 7 to 14 uA from ``det`` above det - ref of about 0.13 V, and the limiter sinks up to 3 uA from ``inn`` beyond outn - outp of about 0.7 V (design notes, Overload).
     - The ``overload`` bench and its rows ``overload_lone0`` and ``overload_lone1`` at every corner, the planted fault ``limiter_on_inp``, and ``make input-range``.
   * - F3
     - The threshold sat at 31% of the 60 mV step at -40 C and 57% at 85 C, so at 50 mV and 85 C the upper margin was 2.1 sigmas and a flag came 0.968 us after the frame at one slicer phase.
     - serious
     - The replica's p-well on a tap of a divider across its own Vgs, and a sixth replica sink, so the threshold falls with temperature as the step does (theta 0.49 to 0.52 at nine corners).
     - Row ``det_theta`` on det_pair alone in ``signoff/core.toml``, ``make margins`` and ``make phases``.
   * - F4
     - The model's miss probability stopped at 100 mV and fell to 1e-8 where the circuit missed every frame.
     - minor
     - The model carries the stretch of a 1 against the carrier level, fitted to a chain transient at 150, 300 and 600 mV, in its miss and false-wake probabilities and its upper range level.
     - The ``model`` bench prints its stretch at 600 mV beside the transient's, and the datasheet's curve runs to 600 mV with the transistor frames of ``make input-range`` on it.
   * - F5
     - The correlator's clock is not gated by ``en``, so its clock tree switches while the channel is off.
     - minor
     - A clock gate on ``en``, and in duty mode on the window.
     - Comes with the second address bank and duty-cycled listening (the flow's power with ``en`` low). Not built yet.
   * - F6
     - The offset bench failed on 2 of 200 samples of another seed at 85 C (run): the operating point put a node inside RG's res_xhigh_po model at -670 V and ``vgate`` at 0 V.
     - serious
     - RG in res_high_po. Every bench that starts at an operating point fails when a node lies more than 0.1 V beyond the rails.
     - ``benches/include/op_check.inc`` in every deck, and ``make offset-seeds`` (200 samples of another seed at tt, every sample measured).
   * - F7
     - In 100-sample runs of another seed, one sample in each of three sets came out 5 to 8 sigmas off (run): the solver's first step after a clock edge spanned the 2 ns edge and the StrongARM took the wrong side with 191 mV at its input.
     - serious
     - Breakpoints every 0.5 ns over the first 6 ns after each rising clock edge, and a check that every decision agrees with the sign of the slicer input wherever that exceeds 20 mV.
     - ``benches/include/slicer_decisions.inc`` in every bench that reads ``q`` (each prints ``decisions_checked`` and fails on a wrong one), and ``make offset-seeds`` (100 samples at ss_cold and ff_hot at -40, 27 and 85 C).
   * - D1
     - A clamp across each Rf cannot limit the outputs: each Rf carries 0.45 to 0.65 V at rest, so a device that conducts early enough at ss_cold leaks microamps at ff_hot.
     - fatal
     - A biased limiter that senses the outputs on taps of Rf and sinks a capped current from ``inn``, silent below about 0.7 V.
     - ``make limiter-sweep``: det - ref from -20 mV to 0.55 V at ss_cold and ff_hot, the limiter's current at 20 mV and the smallest Vds - Vdsat of the OTA at 0.55 V.
   * - D2
     - Limiting ``det`` against ``ref`` does not speed the fall, because the clamped follower lifts ``ref`` and both fall together.
     - serious
     - Extra sink current on ``det`` alone while det - ref exceeds about 0.13 V.
     - The ``overload`` bench prints the time ``det`` takes to return to its rest level and the peak of ``ref``.
   * - D3
     - With theta at 45% to 55%, the upper margin at 50 mV and 85 C is 2.5 to 3.3 sigmas, so a 4-sigma rule at 50 mV can never pass.
     - serious
     - Four sigmas at 60 mV only. The 50 mV margins are printed as stretch figures.
     - ``make margins`` and the model's ``margin_min_50_sigma``.
   * - D4
     - In duty mode a preamble of 1.1 ms is cut by the 1 ms listening limit, and a gap of 100 us times out before the start bit.
     - serious
     - A preamble of at most 0.98 ms and a gap of 18 to 78 us.
     - Comes with duty-cycled listening. Not built yet.
   * - D5
     - A current into ``inp`` or ``inn`` moves the threshold by I Rin, so 1 nA there gives 0.16 mV.
     - minor
     - The limiter's six output units on ``inn`` are matched by six idle dummies on ``inp``, and its active side sits on tap 44 of Rf.
     - ``make limiter-sweep`` prints the leakage into ``inn`` less that of the dummy on ``inp`` at 20 mV (0.25 nA at ff_hot against 0.3 nA).

Review after the input-range cure
---------------------------------

The input-range work landed in part: fbnet's limiter and fall sink, the replica's body tap, the overload and false-wake benches, and the operating-point and slicer-decision checks. A fresh clone's ``.ci/run`` then took 2326 s and 174 CPU minutes on 8 cores. The design was read once more, and cases that CI does not hold were run on a copy with det_pair and the OTA extracted (marked "run"). No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - G1
     - CI took 2326 s and 174 CPU minutes against 30 minutes and 150 (run). The frame benches took 530 to 614 CPU s a corner and the offset bench 14.6 s a run, and the quiet hold-off cost about a quarter of each frame bench.
     - serious
     - A profile of one ``wake`` and one ``offset`` run (design notes, Simulation time): the carrier's points and the CMFB divider's res_xhigh_po strips set the cost, the breakpoints the quiet part's. The breakpoints now cover 4 ns after each clock edge at 1 ns, the overload bench runs at ``trtol=2``, the ratio check runs its decks at once and reads the sign-off's model run, and the carrier is calibrated from the gate's mean square, so that its level no longer moves with the time steps.
     - ``make step-check`` (the cut benches against the earlier settings at tt and ss_cold), and ``.ci/run``'s own wall and CPU time with each bench's CPU. CI's run on a fresh clone of b2e6892: exit 0 and SIGNOFF PASS for both configurations, in 2366 s and 187 CPU minutes, so the aim of 20 minutes and 100 CPU minutes is missed and ``ci_time`` stays on the pending list.
   * - G2
     - The planted fault ``limiter_on_inp`` latches the chain, and the overload deck stopped with "the amplifier has not settled before the bits", which signoff counts as no detection (run).
     - minor
     - The overload bench prints the settled state before the bits whatever it is, and counts the lone bits only on a settled chain.
     - Rows ``overload_settled_cm`` (at most 50 mV off ``vcm``) and ``overload_settled_ones`` (no 1 in the four decisions before the bits) at every corner, 6.85, 6.24 and 3.18 mV and 0 at tt, ss_cold and ff_hot. ``limiter_on_inp`` now fails ``overload_settled_ones`` with 4 decisions at every corner (``signoff run --only faults`` on the overload bench's own branch), and left the pending list.
   * - G3
     - At 600 mV at ss_cold the outputs still reach the rails (``outp`` 0.046 V, ``outn`` 1.607 V, OTA inputs 170 mV apart), so the limiter does not keep the loop closed as the plan said, and the fall sink brings the slicer input back.
     - minor
     - The design notes state the limiter's real role and the lone 0's margin.
     - ``make overload-levels`` at ss_cold: the lone 0 reads 7 samples at 600 mV, 6 at 800 mV, 5 at 900 mV and 4 at 1 V set at the gate, and the lone 1 reads 8 throughout (earlier time steps, core extracted).
   * - G4
     - One offset sample of the recorded ``make offset-seeds`` held the output common mode 66 to 68 mV below ``vcm`` at every corner, over four sigmas of the 15 mV that the design notes gave.
     - minor
     - The design notes explain the spread: the bias mirrors' current errors against the CMFB's small correction (13.4 mV estimated, 13.1 mV over CI's 30 samples), with the sense strings and the error amplifier's pair well under a millivolt, and the loop's compression for large errors. A 70 mV low common mode lowers the limiter's knee by about 83 mV and raises its leakage at ff_hot to 3.59 nA, which stays on the pending list.
     - The offset bench prints ``cm_error_mv``, and ``make offset-seeds`` records it for every sample. The record on the present circuit (``--seed 1``, 800 runs) gives a common-mode sigma of 11.9 to 12.9 mV per set and 799 of 800 offsets, sigmas 0.864 to 0.908 mV, with 0 wrong of 29,716 decisions. The lost sample (10059 at ss_cold and -40 C) hit a false operating point of the CMFB strips, which G7's solver setting now avoids.
   * - G5
     - With the threshold at half the step the chain is slowest cold, and the ``wake50`` deck's phase at ss_cold showed the best case (0.656 us) where one eighth of a period later gave 0.874 us.
     - minor
     - ``make phases`` steps 60 mV at tt as well as at ss_cold and ff_hot, and 50 mV at ss_cold as well as at ss, 85 C, 1.62 V, and gives each set's worst phase. The datasheet gives the latency at the worst phase of each corner.
     - ``make phases`` on the present circuit: the worst phase at 50 mV at ss_cold gives 0.874 us (best 0.656 us), and at 60 mV 0.687, 0.749 and 0.625 us at tt, ss_cold and ff_hot. The set at ss, 85 C, 1.62 V was stopped after two phases (0.906 and 0.875 us) and stays on the pending list.
   * - G6
     - In a checkout whose path holds capitals every bench with the operating-point check failed (run), because ngspice lowercases ``alias`` lines and the script's path in them.
     - serious
     - The include links the script into the run folder from a ``shell`` line, which keeps its case, and the aliases call the link.
     - ``tests/scripts/test_capital_paths.py`` runs ``ota_ol`` and the correlator's demonstration deck from a copy under a path with capitals.
   * - G7
     - One offset run of another draw (``--seed 11``, ff_hot, 85 C, sample 110018) printed "out of range for ^" in a CMFB strip while its operating point was solved, and signoff voided it (run).
     - minor
     - A nodeset of 0.85 V on the amplifier's outputs and ``cmsense``, and ``.options noopiter`` (the operating point found by gmin stepping from the start), in the offset and overload benches, with the circuit unchanged. The nodeset alone still lost sample 10059 of ``--seed 1`` at ss_cold and -40 C to a false state of the CMFB strips.
     - That draw at ff_hot and 85 C and ``--seed 1`` at ss_cold and -40 C: 100 of 100 samples measured in each (sigmas 0.785 and 0.901 mV). CI's 30 at tt read within 0.0001 mV of their earlier figures with the nodeset.
