# Detection chain model

The model describes the chain from the carrier at the detector gate to the slicer decision with a few equations, and takes every parameter from block simulations at the corner. It runs as the `model` command bench of `signoff/coewake.toml` (`python3 -m model.bench`), once a corner, on the cells exactly as signoff supplies them: det_pair and the OTA extracted, fbnet, the slicer and the reference from their schematics. Only numpy and scipy are used.

## Simulations

The bench writes four ngspice decks into its run folder, each with one thread.

| Deck | Circuit | Gives |
|---|---|---|
| detector.sp | det_pair biased by the reference, carrier on the gate at 40, 50, 60, 80 and 300 mV in turn | the steps for the fit, the replica threshold, the fall of `det` after a strong carrier |
| small_signal.sp | det_pair, fbnet, OTA, slicer (clock held low) and reference, L-match without a carrier | the operating point of every device in the budget, the closed-loop response, `.noise` |
| transient.sp | the same chain with its clock running, 60 mV from 1 us | the slicer-input step that the model is held to |
| stretch.sp | the same chain, bursts of 1.5 us at 100, 200 and 600 mV with 3 us between them | how much longer each burst lasts at the slicer input than on air |

The carrier rides on `vgate` through 10 ohm, so the gate sees the nominal level, and the time step is held to 0.1 ns. The `.noise` run asks for the sparse solver, because KLU breaks `.noise`, and the bench fails if fbnet's poly resistors do not appear among the noise sources.

## Equations

With its body tied to its source, a detector in weak inversion rectifies a carrier of peak A into a source step

    step(A) = n UT ln I0(A / (n UT))

and n is fitted to the four steps from 40 to 80 mV. The closed form fits within 0.3% at all three corners, so no table is needed (the fit fails above 3%). At 300 mV, outside the fit, it is 2.4 to 2.6% high.

The replica's idle step, ref - det with no carrier in the same run, sets the threshold. Most of it comes from the replica's body, which sits on a tap of its own Vgs, so the model takes the threshold as measured and uses a law only for a change of the replica's current density by a ratio k (one unit more, in the ratio check):

    d(ref - det) = n_k UT ln k,   n_k UT = (ID / gm) / (1 + s gmbs / gm)

with ID, gm and gmbs of the replica at the operating point and s the tap's share of Vgs (6/90, read from the netlist's divider). The tap follows ref, so Vbs grows with Vgs and takes gmbs/gm of each change back. n_k is 1.72 at tt.

In the chain, Rin ties each detector to the OTA's virtual ground, so both the threshold and the carrier's step are loaded by

    a = gm Rin / (1 + gm Rin)

with gm of the detectors from the operating point (a is 0.949 to 0.954). theta is the loaded threshold over the loaded step at 60 mV, and the margins in offset sigmas are

    lower = threshold / sigma,   upper = (step - threshold) / sigma

The slicer-input step is the closed-loop gain H(0) from the AC run times the loaded step. H is taken from `det - ref` to `outp - outn`, and its sign is kept, since the chain inverts.

## Offset budget

Each device's threshold mismatch is Pelgrom's, 4.7 mV um (nfet_01v8) and 8.3 mV um (pfet_01v8) for a pair over sqrt(W L), times the kit's own growth for small devices (its `delvto` factors in W and L, 1.65 at W 1 um and L 0.35 um for nfet_01v8). Units in parallel count as area. A current source counts as its gm/ID times its sigma, times its current over the input pair's gm, and an error at the OTA input reaches the detector output times (1 + Rin/Rf). gm, ID and the node voltages come from the operating point.

| Group | Referred as |
|---|---|
| detector pair and step devices | main and replica directly; each sink through its gm/ID over the detector's; the tap's ratio error as gmbs/gm times its share of Vgs |
| OTA input pair | both sides, through (1 + Rin/Rf) |
| folding sinks, cascode loads | current sources on each side |
| slicer | input pair, with the NMOS and PMOS latch pairs divided by G and G squared, G = 2 Vtn / (Vcm - Vtn); then over the closed-loop gain |
| fbnet and CMFB | fbnet's ratio mismatch times the gap between the output and input common modes, its string mismatch on Rf's DC current, the CMFB sense pair, and the divider halves |

The resistor mismatch is the kit's body term (2.06% um for res_high_po, 4.64% um for res_xhigh_po). The total is the root sum of squares.

## Noise and probabilities

The output noise density of `.noise` is integrated from 1 kHz to 100 MHz, where the closed loop already limits it, and divided by H(0). This is an estimate: ngspice's devices are silent in a transient and it has no periodic noise analysis, so the slicer's own noise and the rectified noise at 400 MHz are left out.

Each slicer sample of a bit is wrong with probability Q(distance / noise), where the distance from the threshold is moved by the chip's offset x. A bit is the majority of samples 3 to 5, so it is wrong when two or three are. A frame is the start bit, 0xB4 and the stop bit. A missed wake-up is any bit wrong, a false wake-up on idle is every 1 of the frame read from silence, and on the neighbour 0xB5 it is its last address bit misread with the rest right. Each is averaged over x drawn from the offset distribution. The samples are taken as independent and settled, so the figures are estimates too. The 3-sigma wake level is the carrier at which a chain whose offset sits 3 sigmas against the carrier misses at most 0.1% of its frames.

A strong carrier stretches every 1: `det` takes time to fall back from a large step, and the amplifier takes time to leave its rails. The stretch s is the time a burst stays above the threshold at the slicer input after it ends, less the chain's delay when it starts. stretch.sp measures it at 100, 200 and 600 mV, and the model takes it as linear in the detector step between those points, from zero at the threshold, and holds it beyond 600 mV. It need not grow with the level, because the fall sink and the limiter act only on large steps, so no single line fits it. The bench prints its stretch at 600 mV, which the overload bench's `stretch_ns` (a whole bit at 600 mV) checks.

The slicer's phase against the frame is uniform over a clock period T, and it is the same for every bit, so a stretch misreads the frame once, not bit by bit. A 0 after a 1 is voted wrong once its samples 3 and 4 still read 1, which happens with probability clip((s - 4T) / T, 0, 1), and a shortened lone 1 likewise once s < -3T. This term joins the miss probability. The same phase event makes a frame whose stretched reading is the node's address wake it (frame 0x88 for node 0xCC). The upper end of the input range is the first carrier whose stretch passes 3T, where a lone 0 no longer reads five samples at every phase.

## Results

The figures at each corner, from the model bench in CI, are in the design notes (Model), and the datasheet draws the miss probability against carrier level (`make datasheet`).
