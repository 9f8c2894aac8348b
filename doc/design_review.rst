Design review
=============

The plan of foster-mux was reviewed by reading and hand calculation before the circuits were drawn up. Each finding below is a failing case that was shown against the plan, with the fix that went into the design and the bench or test that now covers it. No limit was eased for any of them. A second reading of the plan added the cases S1 to S3, and a reading of the first channel as built (its netlists, notes and the `scan` waveforms at five corners) added L1 to L7.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The constant-gm bias scales every overdrive as 1/(mu Cox R), about 2.5 times from -40 C to 125 C. Mirrors sized for 0.2 V at ss_cold put M4a and M6 in triode at 0.5 V output at ss_hot and ff_hot (7 to 11 mV function error, gain near 62 dB).
     - high
     - Each stack is sized at the corner where it binds. VCN comes from a replica of the M4a and M6 stack.
     - ``headroom`` (own row ``headroom_margin``, 50 mV at 0.5, 1.0 and 1.7 V, every corner), ``scan`` and ``gain`` at ss_hot and ff_hot
   * - R2
     - With the mirrors at the gm/ID that the swing allows, the doublet rule caps M3b near 6 um2 and the mirrors alone give 2.4 to 2.9 mV sigma.
     - high
     - A cap_cmim Cc of about 1.5 pF at ota_out raises the load to about 3.5 pF, so the mirrors can grow with the doublet still at 3 f_u. Tail raised to 52 uA for slew.
     - ``offset`` (40 fixed seeds at tt, row ``offset_sigma``), ``loop`` at ff_cold
   * - R3
     - The pole rules at their bounds give 56 to 59 degrees at ff_cold before the switch zero, and the M7 M8 source poles were not counted.
     - medium
     - The budget is closed at ff_cold with bcs capacitors and without the switch zero, with the ratios of the architecture.
     - ``loop`` at ff_cold (row ``phase_margin``)
   * - R4
     - READY could rise early after a channel write during wake-up (at cycle 8 with OUT near 0 V after a write at cycle 2).
     - high
     - One settle counter, loaded at wake and reloaded with the larger of its remainder and the switch count on each change. The counts (14 and 5 cycles) follow the worst transistor settling with at least 25% margin. SEL never rises before cycle 6 and OUT_EN never before cycle 8.
     - ``seq_bench`` (a write at every cycle from 3 before to 40 after wake), ``scan`` (a write at cycle 3, row ``ready_settled``), planted logic fault ``reload_when_idle``
   * - R5
     - At 3.6 V the level shifters, output inverters and rail switches hold 3.6 V across HV gate oxide, above the 3.3 V of the process specification.
     - medium
     - Accepted. The kit's IO library characterises the same devices at 3.6 V, so it is treated as 3.3 V plus 10%. The count and worst voltage are printed.
     - ``scan`` and ``pd`` print ``overstress_devices`` and ``overstress_v`` at every corner from every node of the transient (``foster_mux/stress.py``)
   * - R6
     - A start-up that is inert at DC may not re-arm after a one-cycle sleep, so the bias stays dead while READY still rises.
     - medium
     - The start-up acts at DC with at most 0.5 uA while BIAS_EN is high. The sequencer holds BIAS_EN low for at least 8 cycles after any sleep.
     - ``startup`` (long and one-cycle sleep, row ``bias_startup``), ``seq_bench`` (minimum sleep)
   * - R7
     - The CI budget did not close with separate wake and switch transients.
     - medium
     - One ``scan`` transient a corner gives wake-up, both switch directions and the errors at READY. ``offset`` runs without d_cosim.
     - time of ``scan`` at tt and of the whole CI run, recorded in the README
   * - R8
     - 1 mV settling lies inside ngspice's default tolerance (reltol 1e-3 is 1.7 mV at 1.7 V).
     - medium
     - Whole-circuit transients use reltol 1e-4, gear integration and a bounded step.
     - ``scan`` options; ``make reltol`` ran ``scan`` at ss_cold at reltol 1e-5 and 1e-4, recorded in the channel note
   * - R9
     - The power-down budget counted one off device per level shifter, where there are four.
     - medium
     - All four are budgeted. Off devices on VDD33 use L of 0.6 um or more.
     - ``pd`` at ff_hot with VDD33 split per block (row ``powerdown_current``), ``switches`` (level-shifter leakage)
   * - R10
     - ``pd`` misses the sequencer's own supply current, because d_cosim draws none.
     - medium
     - ``pd`` runs the synthesised netlist on the kit's standard-cell SPICE and reports VDDL with the clock running and stopped, beside the Liberty leakage sum at slow_1p08V_125C.
     - ``pd`` prints ``iddl_na`` and ``iddl_stopped_na`` (sequencer note); ``seq_bench`` and ``seq_reset`` also run that netlist (rows ``logic_bench_gl``, ``logic_reset_gl``)
   * - S1
     - The loop bench held the + input at AC ground, where in the channel it hangs on about 12.5 kohm. Half the feedback signal couples through the quad's gate-source capacitance into that node and costs about 14 degrees at f_u.
     - high
     - ``loop`` drives the + input through the 10 kohm source and mux4, and holds the 60 degree row there.
     - ``loop`` (row ``phase_margin``)
   * - S2
     - READY was still high at the first clock edge after a controller wrote a new channel code, so a conversion could start while OUT slews (up to 1.2 V error).
     - high
     - READY is forced low combinationally while CH differs from the registered code.
     - ``seq_bench`` samples READY at the first edge after every CH write
   * - S3
     - Going to sleep opened the output switch on the same edge that shut the OTA down, so a skew of 1 ns between level shifters could store several mV on the sampling capacitor.
     - medium
     - OUT_EN falls one cycle before SEL, OTA_EN and BIAS_EN. The sample is held on the ADC's capacitor by the open output switch.
     - ``seq_bench`` (order on sleep), ``scan`` (own row ``sample_hold``: held OUT 0.5 us after EN falls, within 1 mV)
   * - L1
     - At 125 C the constant-gm bias gave Vdsat4a + Vdsat6 = 0.40 V at ff_hot, and the VCN replica placed the folding node x4 in proportion to the overdrive (55 mV above Vdsat4a at ss_cold, 170 mV at ff_hot). At 0.5 V output M6 was in triode: headroom -71.7 mV at ff_hot and -1.9 mV at ss_hot.
     - high
     - VCN now comes from a wide PMOS diode plus an rppd drop, which holds x4 at 0.20 to 0.26 V at every corner. M4a and M6 were widened towards weak inversion and the cascodes lengthened to 1.5 um for gain at 0.5 V output. A split compensation (2.5 pF on OUT, 1.5 pF behind 2 kohm) keeps the phase margin. A positive-TC section in R1 was tried and saved only 5 to 10 mV.
     - ``headroom`` (row ``headroom_margin`` at five corners, read on the extracted core through probe copies of each device), ``gain`` (own row ``dc_gain_swing``, 66 dB at 0.5 and 1.7 V output), ``loop`` (row ``phase_margin``)
   * - L2
     - A whole clock cycle with every SEL low left mux_out floating, and the charge of the opening gate pulled OUT 0.20 V (ss_cold) to 0.35 V (ff_cold) below the 0.5 V range floor. The dead cycle itself took 50 of the 200.6 ns of a switch at ss_cold.
     - high
     - SEL moves from the old to the new channel on one edge. The 3.3 V switch drivers close a channel's gates only once every other channel's gates are open, and grant none while two are requested.
     - ``switches`` (own row ``break_before_make``), ``scan`` (own row ``switch_dip``), ``seq_bench`` (SEL on one edge)
   * - L3
     - With OTA_EN two cycles ahead of SEL the buffer ran open with a floating input, and at connect Cc shared its charge with the ADC's capacitor. OUT reached 1.48 V for a 1.0 V input at ff_cold.
     - medium
     - SEL rises with OTA_EN, and OUT_EN two cycles later.
     - ``scan`` (own row ``wake_overshoot``), ``seq_bench`` (OTA_EN high exactly while one SEL is high)
   * - L4
     - The level-shifter latch node dipped about 0.56 V below ground at each edge, so gate oxide saw 4.22 V at ff_cold and 3.86 V at tt. mux4 and outsw used L of 0.45 and 0.4 um, under the lengths for which the process specification rates 3.3 V.
     - high
     - Each latch pull-down now turns on fast and off slowly, so the new one is on before the old one lets go, and the latch nodes stay within about 37 mV of VSS. Floating OTA nodes that the enable edges drove past the rails (M10 at 3.63 V at ss_cold) are held at a rail while asleep. mux4 and outsw keep L of 0.45 and 0.4 um: their largest Vds while the gate is high is a step of 1.29 V for a few ns at connection (``switches`` at tt), and the rated lengths would put 1.8 times the gate charge on mux_out and on the held sample. The drivers of ``seldrv`` still kick their inner nodes past the rails, 350 mV above VDD33 at ff_cold, so ``stress_excess_scan`` is pending after three recorded attempts.
     - ``scan`` and ``pd`` (own rows ``stress_excess_scan`` and ``stress_excess_pd``, at most 50 mV above VDD33 at every corner), ``switches`` (row ``level_shift_delay``)
   * - L5
     - The permanent start-up leak (0.043 to 0.35 uA) set about 18% of the reference current, and its spread entered every branch.
     - medium
     - A switched start-up senses the reference, pulls 50 to 141 uA while it is dead, turns off once the reference passes about a quarter of its running value, and is re-armed by BIAS_EN from a capacitor recharged while asleep.
     - ``startup`` (row ``bias_startup``, long and one-cycle sleep; prints ``startup_share_pct``), planted fault ``startup_threshold_gate``
   * - L6
     - ``scan``, ``startup``, ``noise`` and ``switches`` converged only through ngspice's transient fallback, and ``noise`` failed at ff_cold.
     - medium
     - ``noise`` starts from nodesets of the awake state, one node a line, with 1e11 ohm on every node, ``startup`` from the awake operating point, ``switches`` from nodesets of its static states. ``scan`` and ``pd`` start from supplies ramped from 0 V.
     - ``noise`` at five corners (stretch row ``input_noise``, own row ``noise_operating_point`` on ``op_fallback`` read from the run's log by ``foster_mux/oppoint.py``); ``startup`` and ``switches`` logs, and every other run log of the spec group, searched for the fallback note in the clean-clone CI run of commit 860adaf: none holds it
   * - L7
     - With VDD33 up and VDDL below about 0.8 V both latch inputs of every level shifter are low, so any enable can be high, all four channels included (taps shorted, about 125 uA drawn).
     - high
     - A VDDL-good detector in the VDD33 domain holds every level shifter's output low while VDDL is absent, and the interlock grants at most one channel.
     - ``powerseq`` (own rows ``supply_order_channels`` and ``supply_order_current``) at five corners, started from the forced latch states without a DC solution; also at the crossings ss_cold_3v6 and ff_cold_wcs

Review of the drawn core, the model and the flow
------------------------------------------------

With every binding row met at five corners and the OTA core drawn, a second review read the netlists, the layout script and its picture, the model, the measurement code and the datasheet, and ran ``headroom`` at sf and fs at 125 C and a ``scan`` at tt that kept every node. Figures below name the run that made them; "CI" is the clean-clone run that the README quotes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - ``model_wakeup`` was met mostly by the fixed counts. Measured from connect, the two-pole model's settling was short by 10 to 37% (39.5 against 62.4 ns at ss_hot).
     - high
     - The model now steps the real output node (Cc, Cz behind Rz, the switch and the sampling capacitor) with Gm and the second pole fitted to the measured crossing and margin, and holds the folding nodes' charge after a slew, which gives the overshoot of slew recovery. Two forms without the folding nodes were tried first (model note).
     - ``model`` prints ``settle_error_pct`` (own row ``model_settle_error``, 15% at five corners: 11.3% worst, ff_hot, in the CI run of b95dea4); ``tests/test_model.py``
   * - V2
     - ``ready_settled`` was judged at the READY instant only, so an output that left the 1 mV window later passed.
     - high
     - The READY error is the worst distance from the settled value from READY to the end of its segment.
     - ``tests/cases/make_scan_cases.py`` writes a record within 1 mV at READY that leaves by 3 mV later; ``tests/test_scan.py`` reads 3 mV from it (0 mV from the old measurement)
   * - V3
     - The datasheet typed each figure's view, so rows measured on the extracted core read "schematic" and ``model_slew_up`` read "model".
     - medium
     - The datasheet reads each figure's view from the run's own files: the cells that its bench simulated from their extraction and those taken from their netlists, as the run's ``cells.spice`` heads them, and each drawn block's area from its run's ``report.json``. Only the model's comparisons with the transistors are labelled model; ``model_slew_up`` is a block simulation. The README says beside its table that signoff's own status reads "met on the schematic" where any block of a bench is a schematic.
     - ``tests/test_datasheet.py`` against the record of the clean-clone CI run in ``tests/fixtures/``, and against a copy with one cell marked otherwise
   * - V4
     - The mirror rows put M3a at both ends of both rows and M4a at no end.
     - medium
     - The second row exchanges M3 and M4, so each 3:1 mirror owns the ends of one row and all four devices share one centroid over the two rows.
     - ``tests/test_layout.py`` reads every finger's device from the GDS and prints centroids and row ends; two planted floorplans fail it
   * - V5
     - The project's own rules were tested only at the rule, so a doubled distance or a wrong layer could pass.
     - low
     - Each rule has a case just inside, just outside and near twice the rule, on every layer it covers.
     - ``tests/test_rules.py``
   * - V6
     - Cc and Cz sat beside the devices: 10271 um2.
     - low
     - The cap_cmim plates now sit over the NMOS rows, clear of the input quad.
     - ``signoff run signoff/ota_core.toml`` (``ota_core.area_um2`` 8288 um2 with the later d3b and d4b pulls), ``gain`` and ``loop`` extracted at five corners
   * - V7
     - Supply ramps pumped stack nodes past the rails, and the detector's PMOS stack reached -6.5 V with VDDL absent.
     - high
     - Every stack node has a DC path to a rail in every state: the detector chain now has its gates on VSS, 6 fF from each node to VDD33 and one pull-down NMOS; HOLD ties the shifters' input nodes to VSS; seldrv's grant stack nodes have keepers; ota_core's d3b and d4b and the bias's yr have asleep pulls. The detector's coupling was checked with rfmode=1 as well (switches note). The drawn detector keeps those paths: each chain node is the diffusion that two fingers share, or a Metal1 join at a row end, with one via stack to its own plate, a test of ``tests/test_layout.py`` checks that the chain, in the order that the layout script draws it, runs from VDD33 back to VDD33 with one capacitor on every node, and LVS matches the drawn detector to its netlist (detector note).
     - ``powerseq`` and ``ramp`` print ``overstress_excess_mv``, ``overstress_static_mv`` and ``node_beyond_rail_mv`` (own rows ``stress_excess_powerseq``, ``stress_excess_ramp``, ``node_beyond_rail_powerseq``, ``node_beyond_rail_ramp``, 50 mV)
   * - V8
     - Two static excesses hid under ``stress_excess_scan``: XNG0a drain to source 337 mV for 151 ns and XNG1b gate to source 304 mV.
     - high
     - Every grant stack node of seldrv has a long keeper to VSS and 10 fF to VSS. ``stress_excess_scan`` keeps its three recorded attempts as ``out_of_reach`` in the project's configuration.
     - ``scan``, ``pd`` and ``powerseq`` print ``overstress_static_mv``, the worst excess held 10 ns or more (own rows ``stress_static_scan``, ``stress_static_pd``, ``stress_static_powerseq``); ``tests/test_stress.py``
   * - V9
     - VCN's headroom fell to 33.6 mV at sf, 125 C, 3.0 V and 44.7 mV at fs, 125 C, 3.6 V.
     - medium
     - VCN comes from M6r, an NMOS diode at M6's density, over an rhigh and rppd drop, so the folding nodes sit at 0.21 to 0.27 V at every corner.
     - ``headroom`` at the five locked corners (row ``headroom_margin``) and at sf_hot and fs_hot in ``make crossings`` (78.3 and 73.5 mV, crossings note)
   * - V10
     - Notes disagreed with the netlists (sense pull-up, start-up time, power-sequence times, rshunt, gain margin), and ``benches/channel.inc`` drove OUT_EN with SEL0.
     - medium
     - Each figure was set from its netlist or its run; OUT_EN has its own source (``Vwake_out``, two cycles after SEL0). The lesser points were mended too: the OTA core's tail comment, the bias's sizing history, the sequencer wrapper's header, whole-word names in ``switches``, the trunk order in the layout note, the README's order and the datasheet's margins.
     - read once more in this change; ``active`` and ``offset`` run with the new OUT_EN source
   * - V11
     - The top level carried no wire loads on g0 to gb3, sel0_33 to sel3_33 and the IN0 to IN3 routes.
     - medium
     - Estimated loads (0.2 fF/um of Metal2) on each, until the top level is drawn.
     - ``scan`` and ``offset`` at five corners (CI)
   * - V12
     - The transmission gates were wider than the 1 kohm budget needs.
     - low
     - Sized from the budget at ss_cold (820 ohm), which is 0.7 times the old width: the two to three times held only at tt, since body effect at 1.7 V binds at ss_cold. The largest tap filter capacitor for which READY's 1 mV holds is 5.9 pF (mux4 note).
     - ``switches`` prints ``kickback_fc`` at five corners; ``channel_switch``, ``channel_switch_fast``; ``mux_char``
   * - V13
     - The sequencer bench had no one-cycle EN, a reset during wake did not wait out the minimum sleep, and EN rose at one clock phase only.
     - medium
     - Reset now loads the minimum-sleep counter. The bench adds a one-cycle EN, a reset at every cycle of the wake and EN at eight phases of the clock.
     - ``seq_bench`` (failures 0 on RTL and gate level; 80 failures on the RTL before the reset change), ``seq_reset``
   * - V14
     - The settle counter's reload during wake-up never ran on transistors.
     - medium
     - ``scan`` registers CH = 0 at cycle 7 of the wake, after the buffer starts on channel 1 and before connect.
     - ``scan`` at five corners (row ``ready_settled``)
   * - V15
     - ``active`` took the current without checking that OUT follows its input.
     - medium
     - ``active`` prints OUT's error over the same microsecond.
     - own row ``active_function`` (1 mV, five corners)
   * - V16
     - The quad's NWell has about 76 fF to the substrate, which a capacitance-only extraction leaves out.
     - low
     - Each deck of the extracted core adds the junction on tail by its flattened name, 76.4 fF from the kit's well-junction figures and the drawn well (outsw note); the top level carries it too.
     - ``gain`` and ``loop`` at five corners; ``tests/cases/inner_node.sp``
   * - V17
     - At a 0.5 V input the output switch's turn-off charge moves the held sample over 1 mV at ff_cold and ff_hot; ``scan`` holds 1.3 V only.
     - medium
     - None; the documents name 1.3 V.
     - no bench; the datasheet, section Unmet and pending

Review of the plan beyond the specification
-------------------------------------------

A reading of the plan for the drawn macro and the fully differential variant found four faults before any of it was built. The plan was changed as below. The differential variant (F1 to F3) is now built on the schematic of its new blocks; the drawn top level (F4) is not built yet and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With class-A PMOS sources the differential channel switch could not settle in 300 ns at ss_cold (about 385 ns).
     - high
     - Each PMOS source is driven from the opposite folding branch, the ADC's capacitors stay connected in track, Cs is 0.5 pF, and the hold is budgeted as charge over current.
     - ``fd_scan`` at five corners (``channel_switch``, 300 ns) and ``fd_loop`` in track and in hold (``phase_margin``, ``cm_phase_margin``), in the clean-clone CI run of commit 6aed81a. The cross-driven PMOS sources are in the signal path note, and the equaliser that removes the slew in track in the sequencer note.
   * - F2
     - A VCM range of 1.0 to 1.2 V breaks the output swing at 1.0 V and the tail budget at 1.2 V.
     - high
     - VCM 1.08 to 1.12 V; headroom and function benches at both ends.
     - ``fd_headroom`` at VCM 1.08 and 1.12 V with inputs at 0.5 and 1.7 V (``fd_headroom_margin``), ``fd_scan`` at VCM 1.08 V (``function``) and ``fd_droop`` at VCM 1.12 V with OUTP at 1.72 V (``function_vcm_high``), each at five corners in the clean-clone CI run of commit 6aed81a
   * - F3
     - The flip-around hold divides the OTA offset by the feedback factor, 2.43 mV against 2.5 mV.
     - high
     - Autozero in track and a continuous-time CMFB live in both phases.
     - ``fd_offset``, 40 samples at tt (``offset_sigma``), and ``fd_loop`` in both phases, in the clean-clone CI run of commit 6aed81a
   * - F4
     - The drawn top level could not pass LVS with the d_cosim sequencer and wire loads in its schematic.
     - high
     - A script types the LVS schematic from the flow's netlist and the analog blocks; the d_cosim top becomes ``foster_mux_cosim``.
     - not built yet (pending ``macro_layout``); ``signoff run signoff/foster_mux_top.toml`` once it is
