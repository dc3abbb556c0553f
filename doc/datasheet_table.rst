.. Written by scripts/datasheet.py table (make datasheet-table) from the sign-off of CI's run (.ci/run) on a fresh clone of b2e6892.

Channel (signoff/coewake.toml)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - ota_dc_gain
     - OTA open-loop DC gain, CMFB divider attached, feedback removed
     - at least 50
     - 65.4
     - 66.7
     - 68.3
     - dB
     - extracted
   * - loop_pm
     - phase margin of the closed amplifier loaded by the slicer
     - at least 60
     - 102
     - 118
     - 118
     - deg
     - extracted
   * - cmfb_pm
     - phase margin of the common-mode feedback loop
     - at least 45
     - 97.3
     - 103
     - 104
     - deg
     - extracted
   * - offset_sigma
     - untrimmed chain offset sigma at the detector output
     - at most 1.5
     - 0.969
     - 0.969
     - 0.981
     - mV
     - extracted
   * - offset_sigma_stretch
     - untrimmed chain offset sigma, stretch goal (stretch)
     - at most 1
     - 0.969
     - 0.969
     - 0.981
     - mV
     - extracted
   * - wake_tt
     - flag delay after the end of a matching frame, 60 mV carrier, typical corner
     - at least 0, at most 1
     - 0.656
     - 0.656
     - 0.656
     - us
     - extracted
   * - wake
     - flag delay after the end of a matching frame, 60 mV carrier
     - at least 0, at most 1
     - 0.406
     - 0.656
     - 0.656
     - us
     - extracted
   * - reject_idle
     - highest flag level with no carrier, as a share of the supply
     - at most 0.1
     - 0
     - 0
     - 0
     - of vdd
     - extracted
   * - reject_near
     - highest flag level on a frame one bit away from the address, 60 mV carrier
     - at most 0.1
     - 0
     - 0
     - 0
     - of vdd
     - extracted
   * - wake_50mv
     - flag delay after the end of a matching frame, 50 mV carrier, stretch goal (stretch)
     - at least 0, at most 1
     - 0.656
     - 0.656
     - 0.656
     - us
     - extracted
   * - startup_ramp
     - reference settled after the start of a supply ramp
     - at most 20
     - 1.77
     - 2.01
     - 2.24
     - us
     - schematic
   * - startup_enable
     - reference settled after enable rises at full supply
     - at most 20
     - 0.388
     - 0.489
     - 0.845
     - us
     - schematic
   * - supply_current
     - channel supply current, clock running, no carrier
     - at most 70
     - 45.8
     - 45.8
     - 45.8
     - uA
     - extracted
   * - model_step
     - model against transistor transient, slicer-input envelope step at 60 mV
     - at most 10
     - 0.796
     - 3.07
     - 6.48
     - %
     - model
   * - correlator_bench
     - failed checks of the self-checking correlator bench
     - at most 0
     - 0
     - 0
     - 0
     - 
     - RTL
   * - correlator_reset
     - outputs unknown after reset
     - at most 0
     - 0
     - 0
     - 0
     - 
     - RTL
   * - flow_violations
     - routing violations after the stock flow
     - at most 0
     - 0
     - 0
     - 0
     - 
     - routed layout
   * - flow_setup
     - worst setup slack over the slow and fast corners, 5% derate
     - at least 0
     - 8.96
     - 8.96
     - 8.96
     - ns
     - routed layout
   * - flow_hold
     - worst hold slack over the slow and fast corners, 5% derate
     - at least 0
     - 0.181
     - 0.181
     - 0.181
     - ns
     - routed layout
   * - reject_false_wake
     - highest flag level on frame 0x88 for node 0xCC at 400 mV, which reads as 0xCC if each 1 is stretched by one bit
     - at most 0.1
     - 0
     - 
     - 0
     - of vdd
     - extracted
   * - overload_lone0
     - slicer decisions that read the lone 0 after a 600 mV peak 1, of the bit's 8
     - at least 5
     - 7
     - 8
     - 8
     - samples
     - extracted
   * - overload_lone1
     - slicer decisions that read the lone 1 after the lone 0 at 600 mV peak, of the bit's 8
     - at least 6
     - 8
     - 8
     - 8
     - samples
     - extracted
   * - overload_settled_cm
     - output common mode off vcm over the 0.9 us before the bits, with no carrier
     - at least 0, at most 50
     - 3.17
     - 6.83
     - 6.83
     - mV
     - extracted
   * - overload_settled_ones
     - slicer decisions that read 1 in the 0.9 us before the bits, of 4, with no carrier
     - at least 0, at most 0
     - 0
     - 0
     - 0
     - decisions
     - extracted
   * - model_margin
     - smaller threshold margin at 60 mV in offset sigmas, from the model's threshold, step and offset budget
     - at least 4
     - 6.79
     - 7.97
     - 9.3
     - 
     - model
   * - model_stretch
     - the model bench measured the stretch of a 1 at each level of its chain transient, 1 when it did
     - at least 1
     - 1
     - 1
     - 1
     - 
     - model
   * - correlator_cases
     - failed checks of the correlator's RTL testbench, second-review cases included
     - at most 0
     - 0
     - 0
     - 0
     - 
     - RTL
   * - startup_branch_off
     - start-up branch current at the end of the run, as a share of the running reference current
     - at most 1
     - 1.11e-08
     - 3.91e-06
     - 0.000119
     - %
     - schematic
   * - vgate_settle
     - vgate within 10 mV of its final value after en rises, Cdec 1 nF
     - at least 0, at most 20
     - 6.25
     - 8.15
     - 13.1
     - us
     - schematic
   * - ready_after_core
     - ready rises after the reference has settled on a supply ramp with en tied high
     - at least 0
     - 5.68
     - 8.2
     - 14.7
     - us
     - schematic
   * - flow_electrical
     - slew and capacitance violations on the final database at the slow and fast corners
     - at most 0
     - 0
     - 0
     - 0
     - 
     - routed layout
   * - ready_slow_ramps
     - ready rises after the reference core has settled, worst of supply ramps of 2 us, 200 us and 1 ms with en tied high
     - at least 0
     - 5.3
     - 7.66
     - 14.9
     - us
     - schematic

Drawn core alone (signoff/core.toml)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - ota_dc_gain
     - OTA open-loop DC gain, CMFB divider attached, feedback removed, drawn OTA alone
     - at least 50
     - 65.4
     - 66.7
     - 68.3
     - dB
     - extracted
   * - det_margin
     - smaller threshold margin of the drawn detector pair alone, 60 mV carrier, four offset sigmas
     - at least 3.6
     - 7.07
     - 7.94
     - 9.09
     - mV
     - extracted
   * - det_theta
     - threshold of the drawn detector pair alone as a share of its 60 mV step
     - at least 0.45, at most 0.55
     - 0.5
     - 0.505
     - 0.507
     - 
     - extracted

Min and Max are taken over tt, ss_cold and ff_hot (the offset rows over -40, 27 and 85 C at tt), and Typ is tt at 27 C. Extracted means det_pair and the OTA from their extracted layout, with fbnet, the slicer and the reference from their schematics. Schematic means the reference alone from its schematic, model the Python model with its parameters fitted at the corner, RTL the correlator in Icarus, and routed layout the correlator after the stock OpenROAD flow.
