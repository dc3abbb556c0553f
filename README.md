# coewake

coewake is an always-on OOK wake-up receiver channel for a sub-GHz radio SoC on SKY130. It listens to a 400 MHz carrier keyed at 500 kb/s and raises `flag` only when a frame carries its own 8-bit address. A MOS envelope detector turns the carrier into a baseband step, a replica detector sets the threshold a designed step above the idle level, a fully differential folded-cascode amplifier closed at 30 dB lifts the difference, a StrongARM slicer samples it at 4 MHz, and a correlator in SystemVerilog checks the frame. A beta-multiplier reference biases everything. Nothing is trimmed, so the untrimmed offset of the detection chain, referred to the detector output, is the main figure: it sets the usable sensitivity.

```
                 off-core L-match                        core
 50 ohm --Cs--+--------------- rf ------> det_pair: main det  --det--> fbnet (Rin, Rf||Cf, --> ota (folded cascode,
 source       |                                     replica   --ref-->        limiter,          PMOS input, CMFB)
              Lp (Q 20)                                ^ vgate                fall sink)            | outp/outn
              |                                        |                                            v
            vgate pin --Cdec-- vss              reference: beta multiplier,          slicer: StrongARM + SR latch --q-->
                                                start-up, enable, ready              correlator (RTL) --> flag
```

## Results

The detector pair and the OTA, the core, are drawn (layout/core.tcl) and every bench simulates them extracted: Magic's extraction with parallel devices merged, wiring capacitance included. fbnet, the slicer and the reference are simulated from their schematic netlists, with junction areas and estimated wire loads. The figures below come from CI's run (`.ci/run`) on a fresh clone of b2e6892, alone on an 8-core machine (signoff's own verdict lines say "on the schematic" whichever netlist it simulated). CI repeats them, the offset samples included, since their seeds are fixed. In the Source column, extracted means det_pair and the OTA extracted and the other cells from their schematics, schematic means the reference alone from its schematic, model means the Python model with parameters fitted at the corner, RTL means the correlator in Icarus, and routed layout the correlator after the stock OpenROAD flow. The datasheet (doc/datasheet.rst) gives every row with its minimum, typical and maximum, and the main curves.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| OTA open-loop DC gain (`ota_ol`) | at least 50 dB | 66.7 dB | 68.3 dB | 65.4 dB | extracted |
| Closed-loop phase margin (`amp_loop`) | at least 60 deg | 117.7 | 115.2 | 102.0 | extracted |
| CMFB phase margin (`cmfb_loop`) | at least 45 deg | 103.4 | 104.0 | 97.3 | extracted |
| Flag delay after a matching frame, 60 mV (`wake`, frame timed near the worst phase at tt) | 0 to 1 us | 0.656 us | 0.656 us | 0.406 us | extracted |
| Flag delay, 50 mV (`wake50`, stretch) | 0 to 1 us | 0.656 us | 0.656 us | 0.656 us | extracted |
| Highest flag level, no carrier (`idle`) | at most 0.1 of vdd | 0 | 0 | 0 | extracted |
| Highest flag level, frame 0xB5 (`near`) | at most 0.1 of vdd | 0 | 0 | 0 | extracted |
| Reference settled after a supply ramp (`startup`) | at most 20 us | 2.01 us | 2.24 us | 1.77 us | schematic |
| Reference settled after `en` rises (`startup`) | at most 20 us | 0.49 us | 0.85 us | 0.39 us | schematic |
| Supply current, clock running, analog channel (`idle`; the correlator adds 4.9 uA at tt from the flow) | at most 70 uA at tt | 45.8 uA | 34.4 uA | 59.7 uA | extracted |
| Model's slicer-input step against the transistor transient, 60 mV (`model`) | at most 10 % | 3.1 % | 6.5 % | 0.8 % | model against transient, extracted |
| Correlator against its model (`correlator_tb`, cocotb) | no failure | 0 failures |  |  | RTL |
| Unknown outputs after reset (`reset_x`) | none | 0 |  |  | RTL |
| Routing violations (`flow`) | none | 0 |  |  | routed layout |
| Worst setup slack, slow and fast, 5% derate (`flow`) | at least 0 | 8.96 ns |  |  | routed layout |
| Worst hold slack, slow and fast, 5% derate (`flow`) | at least 0 | 0.18 ns |  |  | routed layout |
| Model's smaller threshold margin at 60 mV (`model`, project row) | at least 4 sigma | 7.97 | 9.30 | 6.79 | model |
| Model's stretch measured at every level (`model`, project row) | 1 | 1 | 1 | 1 | model's chain transient, extracted |
| Lone 0 after a 1 at 600 mV (`overload`, project row) | at least 5 samples | 8 | 7 | 8 | extracted |
| Lone 1 after that 0 at 600 mV (`overload`, project row) | at least 6 samples | 8 | 8 | 8 | extracted |
| Output common mode off `vcm` before the bits (`overload`, project row) | at most 50 mV | 6.8 mV | 6.1 mV | 3.2 mV | extracted |
| Slicer decisions reading 1 before the bits, of 4 (`overload`, project row) | none | 0 | 0 | 0 | extracted |
| Highest flag level, frame 0x88 for node 0xCC at 400 mV (`false_wake`, project row) | at most 0.1 of vdd |  | 0 |  | extracted |
| Correlator RTL cases (`rtl_cases`, project row) | no failure | 0 of 99 failed |  |  | RTL |
| vgate settled with 1 nF after `en` (`startup`, project row) | at most 20 us | 8.1 us | 13.1 us | 6.3 us | schematic |
| ready after the settled core, 2 us ramp (`startup`, project row) | at least 0 | 8.2 us | 14.7 us | 5.7 us | schematic |
| ready after the settled core, worst of 2 us, 200 us and 1 ms ramps (`ready_ramp`, project row) | at least 0 | 7.7 us | 14.9 us | 5.3 us | schematic |
| Start-up branch current once running (`startup`, project row) | at most 1% of the core | 4e-06 % | 1e-08 % | 0.0001 % | schematic |
| Slew and capacitance violations (`flow`, project row) | none | 0 |  |  | routed layout |
| Chain offset sigma at the detector output (`offset`, 30 samples at tt) | at most 1.5 mV (stretch 1.0 mV) | 0.98, 0.97, 0.98 mV at -40, 27 and 85 C | not run | not run | extracted |
| Smaller threshold margin of det_pair alone at 60 mV (`det_margin`, `signoff/core.toml`) | at least 3.6 mV | 7.94 mV | 9.09 mV | 7.07 mV | det_pair extracted |
| Threshold as a share of the 60 mV step, det_pair alone (`det_theta`, `signoff/core.toml`) | 0.45 to 0.55 | 0.505 | 0.507 | 0.500 | det_pair extracted |

The flag delay moves with the phase of the slicer clock by up to one slicer period (the datasheet's curve). Rows that run once (RTL and flow) have one figure. The flow's figures are worst over its slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners, and the model's probabilities and noise are estimates (design notes, Model).

CI's `signoff run` prints every row at every corner, and `signoff/pending` lists what is not met yet, with its reason: the plan's budget for fbnet's DC current (2.83% of the detector current at worst against 2%, though it moves the threshold by 0.05 mV at most against the 0.1 mV that the budget is for), CI's time (2366 s and 187 CPU minutes on b2e6892, and 3400 s and 309 CPU minutes on 22f0005 on a slower machine, over the 30 minutes and 150 CPU minutes that it must stay within and the 20 minutes and 100 CPU minutes aimed at), the frame benches' slicer-input step at ss_cold and ff_hot, which their coarser carrier steps move by 1.3 to 1.4% against the 1% allowed, the limiter's leakage with a common mode far off `vcm`, and the sweeps of the input-range work that have not yet been run on the present circuit. The design notes (doc/design_notes.rst) explain the sizing and keep the figures that are not rows.

## Use

Two commands do the whole set-up. The first builds everything from source and runs the main job, the whole channel on a matching frame at tt, which prints the flag delay (`flag_delay_us`):

```
make wake
```

The second runs the tests: the measurement scripts' and the model's own tests (tests/scripts, tests/model), then the whole sign-off of the drawn core (`signoff/core.toml`: DRC, LVS, extraction and one row on each drawn block) and of the channel (`signoff/coewake.toml`: every bench at every corner, the model bench, the correlator's cocotb bench, reset test, RTL cases and flow, and the planted faults).

```
make test
```

CI runs `.ci/run`, which installs what it uses, runs `make all`, `make test`, prints each group's share of the offset at tt from the sign-off's model run (as `make offset-shares` does) and `make offset-ratio-check` (the nominal offset run with one replica unit added must move by the model's step within 5%, read against the sign-off's own model run), and prints `signoff/pending`, each bench's CPU time, and its own wall time and summed CPU time.

The sweeps that close the corners run outside CI, because together they take several CPU hours. Each records its figures, failures too, in `doc/sweeps/` (`SWEEP_JOBS=N` runs N at once, and `SWEEP_NETLIST=schematic` simulates every cell from its schematic):

| Target | Runs |
|---|---|
| `make input-range` | a matching frame and a frame for another node that a stretched 1 would turn into the address (0x88 for node 0xCC), at 60, 100, 150, 200, 300, 400 and 600 mV at tt, ss_cold and ff_hot, with the flag and the sample counts of the lone bits, and 0x94 for node 0xDE at two more cases |
| `make phases` | the frame start stepped over one slicer period in eight steps, at tt, ss_cold and ff_hot at 60 mV and at ss_cold and at ss, 85 C, 1.62 V at 50 mV, with the worst and best phase of each set |
| `make back-to-back` | a frame for 0xB5 followed at once by a matching one, at ss_cold |
| `make margins` | the detector step, the chain's threshold, theta and both margins in offset sigmas, over ss, tt and ff at -40, 27 and 85 C, at 60 and 50 mV |
| `make fbnet-current` | fbnet's DC current into the detectors as a share of their current, and the threshold with that current and with it drawn off again, over ss, tt and ff at -40, 27 and 85 C |
| `make limiter-sweep` | det - ref swept in DC through fbnet and the OTA at ss_cold and ff_hot, with the limiter's and fall sink's currents at 20 mV and 0.55 V and the OTA's least Vds - Vdsat |
| `make overload-levels` | the overload bench at 600, 800, 900, 1000, 1300, 1600 and 2000 mV at ss_cold, with the lone-bit counts, the return of `det` and the outputs' extremes |
| `make crossings` | each block's shortest bench, the overload bench among them, at the crossings of the specification's ranges and at the passives' corners against the transistors' |
| `make step-check` | `wake`, `wake50`, `overload` and CI's 30 offset samples at 27 C, at tt and ss_cold, with the present time steps and again, from copies of the same runs, with the earlier ones, each figure against its tolerance |
| `make offset-seeds` | the offset bench on mismatch samples that CI's 30 do not include: 200 at tt and 27 C, and 100 at ss_cold and at ff_hot at -40, 27 and 85 C, with every failed sample and its reason, and each sample's offset and output common-mode error |

`make layout` draws the core from `layout/core.tcl`, and `make layout-png` and `make schematic-png` redraw the pictures in `doc/`. `make datasheet` reruns the simulations behind the datasheet's curves and redraws them, `make datasheet-table RUN="..."` writes its table from the sign-off in `build/signoff`, `make model-curves` prints the model's miss probability against carrier level, and `make flow` runs the correlator's flow into `build/flow`.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, Magic, netgen and KLayout, Icarus Verilog (iverilog and vvp), OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), GNU make, Python 3 with the packages of `requirements.txt` (pytest, cocotb, NumPy, SciPy and Matplotlib), and the SKY130 kit under `$PDK_ROOT` (sky130A). The Makefile stops with a message when `PDK_ROOT` or one of the tools is missing. `signoff` judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf | in | main detector gate, fed by the off-core L-match |
| vgate | out | detector gate bias, the cold end of the L-match's shunt inductor, decoupled off the core by Cdec of 100 pF to 1 nF |
| clk | in | 4 MHz slicer and correlator clock |
| en | in | high runs the channel, low stops every bias current and the slicer clock, resets the correlator and clears `flag` |
| addr[7:0] | in | address, static while `en` is high |
| flag | out | rises 0.225 to 0.75 us after a matching frame at 60 mV ends (up to 0.968 us at 50 mV, ss, 85 C, 1.62 V), held until `en` falls |

Cdec must lie between 100 pF and 1 nF. The lower bound keeps the carrier on `vgate` near 1% of the gate swing with a 150 nH inductor, and the upper bound is what the `vgate` driver settles within the correlator's hold-off at every corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| schematic/ | the five leaf cells as xschem schematics and symbols, drawn by hand |
| layout/ | core.tcl, the Magic script that draws det_pair and ota |
| spice/ | the levels above the leaves: core.spice and coewake.spice |
| rtl/ | the correlator in SystemVerilog |
| flow/ | the correlator's OpenROAD flow script, its configuration, constraints and timing scripts |
| model/ | the Python model of the chain and of the correlator, and the model bench |
| benches/ | ngspice benches, one for each row, and the whole-channel fixture |
| gmid/ | gm/ID tables and their generator (`make gmid`) |
| scripts/ | frame and address generator, CPU report, carrier step check, corner sweeps, flow figures, datasheet, schematic and layout pictures |
| tests/ | script and model tests, the correlator's cocotb bench, reset test and RTL testbench (tests/rtl), the frames, address and model inputs in tests/cases, and the planted faults' patches in tests/faults |
| signoff/ | the sign-off configurations (coewake.toml for the channel, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, design failures, the sweeps' records (sweeps/) and the pictures |
