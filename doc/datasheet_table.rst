.. Written by scripts/datasheet.py table (make datasheet-table) from the sign-off of CI's run on a fresh clone of f91a2da (det_pair and OTA extracted).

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
     - 97.4
     - 103
     - 104
     - deg
     - extracted
   * - offset_sigma
     - untrimmed chain offset sigma at the detector output
     - at most 1.5
     - 0.827
     - 0.885
     - 0.885
     - mV
     - extracted
   * - offset_sigma_stretch
     - untrimmed chain offset sigma, stretch goal (stretch)
     - at most 1
     - 0.827
     - 0.885
     - 0.885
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
     - 0.656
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
     - 1.74
     - 1.99
     - 2.2
     - us
     - schematic
   * - startup_enable
     - reference settled after enable rises at full supply
     - at most 20
     - 0.36
     - 0.455
     - 0.814
     - us
     - schematic
   * - supply_current
     - channel supply current, clock running, no carrier
     - at most 70
     - 40.8
     - 40.8
     - 40.8
     - uA
     - extracted
   * - model_step
     - model against transistor transient, slicer-input envelope step at 60 mV
     - at most 10
     - 0.857
     - 3.03
     - 6.41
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
     - 3.9e-06
     - 0.000118
     - %
     - schematic
   * - vgate_settle
     - vgate within 10 mV of its final value after en rises, Cdec 1 nF
     - at least 0, at most 20
     - 6.49
     - 8.05
     - 12.6
     - us
     - schematic
   * - ready_after_core
     - ready rises after the reference has settled on a supply ramp with en tied high
     - at least 0
     - 5.9
     - 8.14
     - 14.4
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
     - 5.95
     - 7.2
     - 14.7
     - us
     - schematic
   * - model_margin
     - smaller threshold margin at 60 mV in offset sigmas, from the model's threshold, step and offset budget
     - at least 4
     - 5.54
     - 6.85
     - 6.85
     - 
     - model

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
     - 5.72
     - 6.86
     - 6.86
     - mV
     - extracted

Min and Max are taken over tt, ss_cold and ff_hot (the offset rows over -40, 27 and 85 C at tt), and Typ is tt at 27 C. Extracted means det_pair and the OTA from their extracted layout, with fbnet, the slicer and the reference from their schematics. Schematic means the reference alone from its schematic, model the Python model with its parameters fitted at the corner, RTL the correlator in Icarus, and routed layout the correlator after the stock OpenROAD flow.
