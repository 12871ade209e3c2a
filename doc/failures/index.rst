Design failures
===============

Each note here records something that did not work while the first cut was designed, its cause
and the fix. Every figure in them comes from a simulation of schematics (no leaf is drawn yet and
the model is not built): either ``signoff sim signoff/cromdac.toml BENCH`` at the corner named, or
a scratch deck of one leaf where the note says so.

.. list-table::
   :header-rows: 1

   * - Note
     - Failure
   * - ``comparator_offset.rst``
     - Comparator offset too close to its budget
   * - ``feedback_switch_phase.rst``
     - Feedback switch lag at ss_cold
   * - ``ladder_kickback.rst``
     - Trip points pulled inward by tap kickback
   * - ``logic_size.rst``
     - Logic too heavy for the whole-stage transient
   * - ``loop_bench_time.rst``
     - Loop bench over its time budget
   * - ``loop_margin_real_load.rst``
     - Phase margin lost to the real output load
   * - ``noise_deck_save.rst``
     - Noise analysis writes nothing under a save list
   * - ``ota_folding_current.rst``
     - OTA gain-bandwidth lost at the folding node
   * - ``pmos_symbol_pins.rst``
     - PMOS drain and source swapped in generated schematics
   * - ``stage_operating_point.rst``
     - No operating point for the stage bench at the slow corners
   * - ``static_dc_paths.rst``
     - Gate leakage on the bench-only DC paths
   * - ``tbuf_bias_units.rst``
     - Test buffer bias lines and the bias block's reference devices
   * - ``tbuf_current_switch.rst``
     - Current switch for the input-pair hand-over
   * - ``tbuf_loop_gain.rst``
     - Test buffer loop gain short of 70 dB
   * - ``tbuf_offset_slope.rst``
     - Test-buffer offset moving across the residue range
   * - ``tbuf_probe_port.rst``
     - No place for a loop probe in the test buffer
   * - ``testgain_cpu.rst``
     - Testgain transient over its CPU budget
   * - ``testgain_operating_point.rst``
     - No operating point for the stage at the slow corner
   * - ``testgain_transient_op.rst``
     - Testgain operating point through the transient fallback
   * - ``trip_bench_cpu.rst``
     - Trip bench over its CPU budget
   * - ``trip_timestep.rst``
     - Trip runs stopping on a small timestep
   * - ``vcmb_replica.rst``
     - vcmb replica did not match the OTA
   * - ``startup_zero_state.rst``
     - Start-up bench never needed the start-up device
   * - ``core_netlist_empty_leaves.rst``
     - Core netlist with empty leaf subcircuits
   * - ``core_rule_slips.rst``
     - Design-rule errors in the first core layout
   * - ``core_layout_slips.rst``
     - Wiring slips in the core layout script
   * - ``core_loop_probe.rst``
     - Loop gain of the extracted core read on one side
   * - ``core_channel_coupling.rst``
     - Phase margin lost to coupling in the OTA channels
   * - ``cmfb_start.rst``
     - Common mode still settling during the judged conversions
   * - ``ota_hot_low_supply_gain.rst``
     - OTA gain lost at hot, low-supply crossings
   * - ``ota_p1_reset.rst``
     - p1 reset left the residue on the Miller capacitors
   * - ``vcmb_replica_fingers.rst``
     - vcmb replica off after the OTA was resized
   * - ``core_clock_coupling.rst``
     - Differential residue from clocks beside one summing node
