Design failures
===============

Each note here records something that did not work while the stage was designed, its cause and
the fix. Every note names the run that its figures come from and whether they are from the
schematics, from the extracted core, from a scratch deck of one leaf, from the model or from the
controller's flow.

.. list-table::
   :header-rows: 1

   * - Note
     - Failure
   * - ``boot_start_charge.rst``
     - Stage operating point at ss_cold with the bootstrap drivers
   * - ``cf_fault_step_deck.rst``
     - Cf-short fault not counted at ss_cold
   * - ``cmc_clamp_leakage.rst``
     - Power-down clamp of cmc: leakage through the benches' 10 Mohm path at 105 C
   * - ``cm_reference_mismatch.rst``
     - Common-mode reference short of 12 mV at 3 sigma
   * - ``cmfb_start.rst``
     - Common mode still settling during the judged conversions
   * - ``cmstar_convergence.rst``
     - cmstar operating point stalled at ss_cold
   * - ``comparator_kickback_sampled.rst``
     - Comparator kickback sampled by the MDAC
   * - ``comparator_offset.rst``
     - Comparator offset too close to its budget
   * - ``core_channel_coupling.rst``
     - Phase margin lost to coupling in the OTA channels
   * - ``core_clock_coupling.rst``
     - Differential residue from clocks beside one summing node
   * - ``core_layout_slips.rst``
     - Wiring slips in the core layout script
   * - ``core_loop_probe.rst``
     - Loop gain of the extracted core read on one side
   * - ``core_netlist_empty_leaves.rst``
     - Core netlist with empty leaf subcircuits
   * - ``core_rule_slips.rst``
     - Design-rule errors in the first core layout
   * - ``feedback_switch_phase.rst``
     - Feedback switch lag at ss_cold
   * - ``half_rate_cascode_lines.rst``
     - Half rate: cascode lines halved with the current sources
   * - ``half_rate_replica.rst``
     - Half rate: vcmb replica off by 7 mV
   * - ``half_rate_split_sources.rst``
     - Half rate: split reference sources changed the 40 MS/s currents
   * - ``ladder_kickback.rst``
     - Trip points pulled inward by tap kickback
   * - ``logic_size.rst``
     - Logic too heavy for the whole-stage transient
   * - ``loop_bench_time.rst``
     - Loop bench over its time budget
   * - ``loop_margin_real_load.rst``
     - Phase margin lost to the real output load
   * - ``make_sim_samples.rst``
     - make sim ran the stage's mismatch samples
   * - ``model_step_deck.rst``
     - Model parameter decks failing at ss_cold, ff_cold and under the Cf fault
   * - ``noise_deck_save.rst``
     - Noise analysis writes nothing under a save list
   * - ``nulling_length_ff_hot_high.rst``
     - Phase margin short at ff, wcs, 1.26 V, 105 C on the extracted core
   * - ``nyquist_input_switch.rst``
     - Input switches too slow at mid-rail for a moving input when slow and cold
   * - ``ota_folding_current.rst``
     - OTA gain-bandwidth lost at the folding node
   * - ``ota_hot_low_supply_gain.rst``
     - OTA gain lost at hot, low-supply crossings
   * - ``ota_p1_reset.rst``
     - p1 reset left the residue on the Miller capacitors
   * - ``output_common_mode_mismatch.rst``
     - Output common mode past 20 mV on one mismatch sample
   * - ``pd_output_stage.rst``
     - Power-down current through the second stage
   * - ``pmos_symbol_pins.rst``
     - PMOS drain and source swapped in generated schematics
   * - ``select_module_shadow.rst``
     - Bench scripts hiding the standard select module
   * - ``spectrum_noise_floor.rst``
     - Coherence check failing an ideal quantiser
   * - ``sta_violation_count.rst``
     - OpenSTA crash on the violation counts
   * - ``stage_mismatch_offset.rst``
     - Residue error over mismatch at ss_bcs_hot
   * - ``stage_op_ff_cold.rst``
     - Stage operating point lost at ff_cold after the reset resize
   * - ``stage_operating_point.rst``
     - No operating point for the stage bench at the slow corners
   * - ``startup_cold_high_op.rst``
     - No full-supply operating point for the startup deck at ss, bcs, 1.26 V, -40 C
   * - ``startup_gear_timestep.rst``
     - Start-up ramp stopping on a small timestep
   * - ``startup_pd_operating_point.rst``
     - startup_pd: no operating point with pd high at ss, bcs, 1.14 V and -40 C
   * - ``startup_unpowered_op.rst``
     - Start-up operating point taken from the unpowered stage
   * - ``startup_zero_state.rst``
     - Start-up bench never needed the start-up device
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
   * - ``tbuf_output_stack.rst``
     - Test buffer out of gain when fast and hot
   * - ``tbuf_probe_port.rst``
     - No place for a loop probe in the test buffer
   * - ``testgain_cpu.rst``
     - Testgain transient over its CPU budget
   * - ``testgain_handover_mismatch.rst``
     - Test-gain reading lost in the hand-over window under mismatch
   * - ``testgain_op_pins.rst``
     - Testgain operating point lost in one mismatch sample
   * - ``testgain_operating_point.rst``
     - No operating point for the stage at the slow corner
   * - ``testgain_transient_op.rst``
     - Testgain operating point through the transient fallback
   * - ``trip_bench_cpu.rst``
     - Trip bench over its CPU budget
   * - ``trip_timestep.rst``
     - Trip runs stopping on a small timestep
   * - ``wake_ss_cold_common_mode.rst``
     - Wake-up at ss_cold: the output common mode settles too slowly
   * - ``vcmb_replica.rst``
     - vcmb replica did not match the OTA
   * - ``vcmb_replica_fingers.rst``
     - vcmb replica off after the OTA was resized
   * - ``pd_deck_ss_operating_point.rst``
     - pd bench: no operating point at ss, 1.2 V, 27 C with the stacked cmc clamp
