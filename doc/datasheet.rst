coewake datasheet
=================

coewake is an always-on OOK wake-up receiver channel for a sub-GHz radio SoC on SKY130. It listens to a 400 MHz carrier keyed at 500 kb/s and raises ``flag`` when a frame carries the 8-bit address on ``addr``. A MOS envelope detector turns the carrier into a baseband step, a replica detector sets the threshold half a 60 mV step above the idle level, a fully differential folded-cascode amplifier closed at 30 dB lifts the difference, a StrongARM slicer samples it at 4 MHz, and a correlator checks the frame. A beta-multiplier reference biases everything and tells the correlator when the biases are up. Nothing is trimmed.

.. code-block:: text

                    off-core L-match                        core (drawn)
    50 ohm --Cs--+--------------- rf ------> det_pair: main det  --det--> fbnet (Rin, Rf||Cf, --> ota (folded cascode,
    source       |                                     replica   --ref-->        limiter,          PMOS input, CMFB)
                 Lp (Q 20)                                ^ vgate                fall sink)            | outp/outn
                 |                                        |                                            v
               vgate pin --Cdec-- vss              reference: beta multiplier,          slicer: StrongARM + SR latch --q-->
                                                   start-up, enable, ready              correlator (RTL) --> flag

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - rf
     - in
     - main detector gate, fed by the off-core L-match
   * - vgate
     - out
     - detector gate bias and the cold end of the L-match's shunt inductor, decoupled off the core by Cdec
   * - clk
     - in
     - 4 MHz slicer and correlator clock
   * - en
     - in
     - high runs the channel; low stops every bias current and the slicer clock, resets the correlator and clears ``flag``
   * - addr[7:0]
     - in
     - node address, MSB first on air, static while ``en`` is high
   * - flag
     - out
     - rises after a frame that carries the address, and holds until ``en`` falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 4 MHz, 2 ns edges
   * - Cdec on ``vgate``
     - 100 pF to 1 nF
   * - Carrier
     - 400 MHz, OOK at 500 kb/s, through a series capacitor and a shunt inductor of Q 20 from a 50 ohm source
   * - Frame
     - start bit (1), eight address bits MSB first, stop bit (0), 20 us; frames may follow each other with one stop bit between them
   * - Carrier at the detector gate
     - 60 mV peak for the binding rows and 50 mV for the stretch row. A matching frame wakes the channel with its lone 0s reading 6 to 8 samples from 60 to 300 mV at tt, ss_cold and ff_hot and at 400 mV at tt, and no frame of another node wakes it at those levels (``make input-range``, core extracted, stopped before 400 mV at ss_cold and ff_hot and 600 mV). At 600 mV the lone 0 after a 1 reads 7 or 8 samples and the lone 1 after it 8 at every corner (``overload``). Above 600 mV the lone 0 at ss_cold reads 5 samples at 0.9 V at the gate and 4 at 1 V (``make overload-levels``).

After ``en`` rises, ``ready`` follows once the reference has settled and ``vgate`` has stopped slewing, and the correlator then stays disarmed for 96 clocks and waits for 64 zero samples, about 40 us in all. ``ready`` also waits on any supply ramp up to 1 ms until the reference core has headroom (the ``ready_slow_ramps`` row).

Electrical characteristics
--------------------------

Every row of the sign-off is listed below, with its limit and its figures over the corners. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). Rows that the specification does not name are the project's own, and rows marked stretch gate nothing.

.. include:: datasheet_table.rst

The stretch level of 50 mV wakes the nominal channel at every corner, with the least margin when hot. There the detector's step is about 2.9 mV above the threshold: ``make margins`` measured 3.1 to 3.3 offset sigmas at 85 C over ss, tt and ff (core extracted), and the model gives an upper margin of 2.7 sigmas at ff_hot and a missed wake-up on 0.5% of chips (an estimate, ``model`` at ff_hot). At ss, 85 C and 1.62 V the chain took about 600 ns to reach the first design's threshold of 8.05 mV, so the flag came 0.75 to 0.97 us after the frame over the eight slicer phases (``make phases``, core extracted), inside the specification's 1 us but past the 0.75 us of the latency budget. The threshold there is now 7.40 mV. At 60 mV every corner keeps both margins above 7.8 sigmas.

The flag's delay after the frame moves with the phase of the slicer clock by up to one period, because the chain's threshold crossing waits for the next rising edge. ``make phases`` steps the frame start over one period in eighths (``doc/sweeps/phases.txt``, core extracted, run on the present circuit). The wake rows' deck sits at one phase of it.

.. list-table:: Flag delay after the frame's end over the slicer's phase
   :header-rows: 1

   * - Carrier
     - Corner
     - Worst phase
     - Best phase
   * - 60 mV
     - tt
     - 0.687 us
     - 0.468 us
   * - 60 mV
     - ss_cold
     - 0.749 us
     - 0.531 us
   * - 60 mV
     - ff_hot
     - 0.625 us
     - 0.406 us
   * - 50 mV
     - ss_cold
     - 0.874 us
     - 0.656 us

The chain is slowest cold, where the threshold at half the step takes longest to reach. At 60 mV at ss_cold the worst phase comes to 0.749 us, at the edge of the 0.75 us latency budget, and at 50 mV at ss_cold to 0.874 us, inside the specification's 1 us. At 50 mV at ss, 85 C and 1.62 V two of the eight phases were run on the present circuit, and gave 0.906 and 0.875 us.

Supply current
--------------

The ``idle`` bench measures the analog channel's supply current with the clock running and no carrier: 45.8 uA at tt, 34.4 uA at ss_cold and 59.7 uA at ff_hot (CI's run on a fresh clone of b2e6892, core extracted, the other analog cells schematic). The correlator runs there as a logic model and draws nothing, so its current comes from the flow: 8.8 uW at tt and 4 MHz (``flow``, the routed netlist with the switching activity of a gate-level run of a matching frame), which is 4.9 uA at 1.8 V. The channel therefore draws about 50.7 uA at tt, against the specification's 70 uA.

.. list-table:: Supply current at tt by block
   :header-rows: 1

   * - Block
     - Current
     - Source
   * - detectors, fbnet with its limiter and fall sink, OTA with CMFB, slicer and reference
     - 45.8 uA
     - ``idle``, core extracted
   * - of which the reference, outputs included
     - 6.9 uA
     - ``startup``, schematic
   * - correlator
     - 4.9 uA
     - ``flow``, routed layout
   * - total
     - 50.7 uA
     -

With ``en`` low every bias current stops, and the reference draws leakage only (0.3 nA at tt and 37 nA at ff_hot, ``startup``, schematic). The correlator's clock is not gated by ``en``, so its clock tree keeps switching while the channel is off.

Curves
------

The curves below come from ``make datasheet`` (``scripts/datasheet.py``), run on the tree of c0c3fc1, which runs its own simulations through ``signoff sim`` at the corner named on each plot, with det_pair and the OTA extracted and the other cells from their schematics.

.. figure:: datasheet_loop.png

   Loop gain and phase of the closed amplifier loaded by the slicer at tt, ss_cold and ff_hot (``amp_loop``). The loop crosses 0 dB near 1 MHz with over 100 degrees of phase margin.

.. figure:: datasheet_phase.png

   Flag delay after the end of a matching 60 mV frame at tt against the phase of the chain's threshold crossing after the last slicer edge, with the frame start stepped over one slicer period in eighths (``wake``). A crossing just after an edge waits almost a whole period for the next one.

.. figure:: datasheet_offset.png

   Chain offset at the detector output, 30 fixed-seed mismatch samples at each of -40, 27 and 85 C at tt (``offset``). The systematic part is included.

.. figure:: datasheet_model.png

   Detector step and the probability of a missed wake-up on a matching frame against the carrier level at the gate, at tt, ss_cold and ff_hot (model). The model takes its detector slope factor, threshold, closed-loop gain, offset budget and noise from block simulations at each corner (the ``model`` bench). The noise is an estimate from ``.noise``, since ngspice has no periodic noise analysis. The floor at high levels is the share of chains whose offset puts the threshold under the idle level.

.. figure:: core_layout.png

   The drawn core, det_pair and the OTA (``make layout-png``).
