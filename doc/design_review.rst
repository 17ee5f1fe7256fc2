Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each row gives the failing case that was worked, its severity, the fix taken into the design, and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With C_I3 wired like Cs1, the second DAC path adds instead of subtracting. The loop poles leave the unit circle and both integrators clip, while the DC density stays within 0.013 and the headroom row still passes.
     - serious
     - C_I3 is cross-coupled, so a bit of 1 puts VREF- on its positive side. The modulator deck prints both integrator swings.
     - project rows ``x1_swing`` and ``x2_swing`` (tt, +0.3 V, mode H) and the planted fault ``tests/faults/ci3_sign.patch``
   * - 2
     - An input pair sized for flicker alone (10 to 125 um2 per device) has 1.4 to 4.9 mV offset sigma with the kit's lvt matching, so 20 seeds under 6 mV are unlikely.
     - serious
     - The lvt pair is sized for offset (about 250 um2 per device) and the folding sources for flicker. The budget is 1.0, 0.8 and 0.3 mV sigma.
     - ``offset`` row, 20 seeds
   * - 3
     - With the switches frozen, the CMFB node and the summing nodes of a small-signal deck have no DC path, so the operating point falls back to a transient one and the output common mode lands far from VCM.
     - serious
     - ``cmfb`` is a port. The small-signal decks hold it through a noiseless 1 Tohm resistor from a DC-only servo, print ``op_cm_error_mv`` and withhold every figure past 20 mV or after an operating-point fallback.
     - ``ota1_ac``, ``ota2_ac``, ``noise``, and ``tests/test_ota_servo.py`` (a 100 mV shift of the servo target moves the printed common mode by about 100 mV)
   * - 4
     - At about 8 minutes a transient, the whole-modulator rows and a fault rerun at every corner do not fit the CI time.
     - serious
     - One 256-cycle transient must take at most 5 minutes at tt. No planted fault reruns a whole-modulator row at every corner.
     - run times of the CI run, recorded in the README (287 to 315 s for each whole-modulator transient with eight in parallel)
   * - 5
     - The sinc3 gain is 2^24, so a long run of ones wraps a 25-bit word to negative full scale.
     - serious
     - 26-bit datapath, decimator held in reset by ``rst``.
     - bench ``decimator`` (all ones and all zeros for 8R bits at both ratios give exactly +2^24 and -2^24) and ``tests/test_sinc3.py``
   * - 6
     - Locked limits of kind models while rows say "extracted".
     - not a fault
     - Kind models simulates the extraction of any cell given a ``layout`` key. The drawn core gets its own configuration of kind analog.
     - ``layout`` keys of gwasd2_integrator1 and gwasd2_ota1 in ``signoff/gwasd2.toml``, and ``signoff/gwasd2_integrator1.toml``
   * - 7
     - Phase margin taken only in phase 2 misses phase 1, where the load falls and the feedback factor rises, and unity feedback during reset.
     - moderate
     - ``pm_deg`` is the least of phase 1 and phase 2, and ``pm_reset_deg`` is printed.
     - ``ota1_ac``, ``ota2_ac`` and the project rows ``ota1_pm_reset`` and ``ota2_pm_reset``
   * - 8
     - The noise budget used the wrong flicker slopes and the typical MIM value, and left out the sampled wideband term.
     - moderate
     - The budget is restated with the kit's slopes and the low MIM corner, and the bench adds the sampled term.
     - ``noise`` rows at every corner, both modes
   * - 9
     - Start-up from a supply ramp never sees adverse CMFB charge, so a CMFB that cannot recover would pass.
     - moderate
     - The modulator deck starts each CMFB control node at a rail and counts cycles from the first clock edge after ``rst`` falls.
     - ``startup`` row
   * - 10
     - Checks pass on nothing: an aborted transient still gives a density, and a decimator whose ``valid`` never rises compares no word.
     - moderate
     - The modulator measurement prints nothing without exactly 224 decisions.
     - ``tests/test_modulator_measure.py`` (truncated record, unresolved bit); the decimator bench counts a stream that compares no word as a failure, and the modulator measurement prints no ``decimator_word_errors`` without a word in the run (``tests/test_sinc3.py``, ``tests/test_modulator_cosim.py``)
   * - 11
     - No bench for switch, clock and comparator timing, and standard nfet switches are nearly off at mid-rail at 1.71 V and -20 C.
     - moderate
     - lvt switches, decision and gating within 1.5 ns, stated dead time and lag.
     - ``switch`` and ``timing`` decks with project rows ``switch_ron``, ``dead_time``, ``delayed_phase_lag``, ``decision`` and ``decision_margin``
   * - 12
     - Mode-H settling at 6 MHz unity-gain frequency misses 0.1 % at 85 C.
     - minor
     - Target 7.5 MHz at ff_hot in mode H.
     - ``ota1_ac`` (``ugf_mhz``)
   * - 13
     - The x2 swing was stated as 0.15 V while the equations give up to 0.23 V.
     - minor
     - 0.25 V budget.
     - ``x2_swing`` row
   * - 14
     - A 2^17-bit SNDR record hides flicker below about 10 Hz in the window's DC lobe.
     - minor
     - 2^20 bits, lower edge stated by the measurement.
     - ``measure/sndr.py`` (2^20 bits, lower edge printed: 1.22 Hz in mode L, 4.88 Hz in mode H) and ``tests/test_sndr.py``
   * - 15
     - Figure names and definitions were loose (area name, signed offset, cycle origin, common-mode sampling instant).
     - minor
     - Defined in the benches.
     - ``offset`` prints a magnitude, ``modulator`` defines cycle 1 and samples the common mode late in phase 2

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Once the core is extracted, an initial condition on an internal CMFB net can miss a renamed net. ngspice only warns, the OTA starts at its normal operating point and ``settle_cycles`` reads 0.
     - serious
     - ``cmfb`` is a port of both integrators, set from the top level. The modulator measurement prints ``cmfb_start_v`` and withholds ``settle_cycles`` unless both control nodes start within 0.1 V of their rails.
     - project row ``cmfb_start`` and ``tests/test_modulator_measure.py``
   * - 2
     - The small-signal decks hold only ``cmfb``. The summing nodes float to wherever gmin puts them, so the input tail can have more headroom than in the integrator while every figure is printed.
     - serious
     - The decks also servo the summing-node common mode to VCM at DC only, print ``sum_cm_error_mv`` and withhold every figure past 20 mV. With that servo removed and the default gmin, ``ota1_ac`` at ss_cold in mode L put the summing-node common mode 42 mV below VCM, so the case held.
     - project rows ``ota1_ac_summing_cm``, ``ota2_ac_summing_cm`` and ``noise_summing_cm`` (within 20 mV of VCM)

Review of the first circuit
---------------------------

These cases were found by reading the netlists, logs and waveforms of the first whole-modulator CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both OTAs settled their output common mode low in the whole loop: OTA2 48 mV below VCM at ss_cold in mode H, 2 mV inside the 50 mV band of the start-up row, and OTA1 30 mV low. The CMFB reference diode did not see the folding sources' drain voltage, and no row bounded the settled error.
     - moderate
     - The reference is a replica of a folding source under a copy of the NMOS cascode at the same current density, and the folding sources are fingers of the replica's width. The modulator measurement prints ``cm_error_mv``, the settled error of either OTA over cycles 33 to 256.
     - project row ``cm_error`` (within 20 mV, every corner, both modes, on the density runs)
   * - 2
     - At tt, mode H and -0.3 V, ``x2_swing_v`` was 0.3025 V against the project's 0.3 V bound, which was checked at +0.3 V only.
     - moderate
     - The comparator's input pair is smaller (W 12 / L 0.35), which cuts the charge it draws from x2 at evaluation from about 27 to 16 fC, and OTA2's refresh switches on the reference side are minimum gates, which removes a 28 mV common-mode sag through phase 1. The swing rows take both -0.3 and +0.3 V.
     - project rows ``x1_swing`` and ``x2_swing`` at -0.3 and +0.3 V (tt, mode H)
   * - 3
     - ``ota1_ac``, ``ota2_ac`` and ``noise`` loaded each OTA with one 1 pF MIM and two switches per position, where the integrators use units of 0.25 pF or 40 fF and one switch, and repeated three quarters of their lines.
     - minor
     - One include, ``benches/integrator_networks.sp``, holds each integrator's own network of unit capacitors and unit switches, and the first one carries the drawn core's extracted wiring (``benches/core_wiring.sp``, generated from the extraction). The worst-of-fixtures checks loop over the fixtures.
     - ``ota1_ac``, ``ota2_ac``, ``noise``; ``tests/test_ota_servo.py``, ``tests/test_core_wiring.py``
   * - 4
     - One whole-modulator transient took about 5 minutes at tt, at the budget.
     - moderate
     - ngspice's KLU solver was measured on full runs and not kept, because it changed decisions (see ``doc/failures.rst``). The deck's tolerances stay as they are.
     - run times in the README

Review of the plan for the drawn core, the model and the decimator
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A kind-analog configuration for the core that lists bias, clock and switch can never pass, because a row fails as "has no layout yet" whenever its bench holds a listed cell without a layout, and the offset deck holds all three.
     - serious
     - ``signoff/gwasd2_integrator1.toml`` lists only the drawn cells. The integrator names the switch's file beside its own for LVS, and the offset deck includes the schematics of the undrawn blocks, which ``gwasd2.toml`` replaces with its listed cells.
     - the ``offset`` row of ``gwasd2_integrator1.toml``, 20 seeds on the extraction
   * - 17
     - A folding-source fault at a tenth of the area raises flicker power ten times and leaves sndr_l near 76 dB, a coin toss. A tenth by W and L together is a hundredth of the area, and a change of W/L moves the bias, so a gain row or a refused operating point would catch it instead.
     - serious
     - The planted fault divides both W and L of OTA1's folding sources by 10 in the schematic and the layout script (``tests/faults/folding_slip.patch``). W/L holds, the fitted flicker at 1 Hz rises about eightfold, and the model bench at ff_hot gives about 69.5 dB against about 83 dB without it (``signoff sim`` of the model bench on a patched copy).
     - fault ``folding_slip`` on the project row ``sndr_l_ff_hot`` (at least 76 dB, ff_hot)
   * - 18
     - CI would take 45 to 50 minutes: 27 whole-modulator transients, faults started only after every other check, and the core's configuration run after the main one.
     - serious
     - No planted fault reruns a whole-modulator row at every corner, the two configurations run side by side, and the crossings run outside CI with rows that take an existing corner.
     - CI wall time in the README (44 min 43 s for commit f98169c, with 36 transients, model_match's nine among them)
   * - 19
     - A decimator bench that reads a bitstream written by the model bench in the same run fails by chance. Benches share no results, both start side by side in an emptied folder, and a fault's copy keeps no run output, so the comb fault would crash instead of failing.
     - serious
     - The model's bitstreams at both ratios are committed under ``tests/cases/`` with the make target that wrote them (``make bits``), and the decimator bench reads only those.
     - bench ``decimator`` and fault ``comb_delay``
   * - 20
     - The decimator never ran with the transistors, while the specification asks for the whole circuit, with the logic that acts during the run, to do its job in ngspice at every corner.
     - serious
     - Every whole-modulator transient holds a ``d_cosim`` (Icarus) instance of gwasd2_sinc3 on ``bit``, held by ``rst``, behind bridges with 1 ns delays. The measurement compares every word that it puts out, valid or not, with the numpy reference run on that transient's own bits, and needs at least one word in the run (one in mode L, two in mode H).
     - project row ``decimator_word_errors`` (0, density runs, every corner) and ``tests/test_modulator_cosim.py``

Review of the signed-off design
-------------------------------

These cases were found by reading the netlists, benches, layout script and model of commit 537abdc, and by transistor runs of overload, recovery and a mode change on the same commit. None of them failed a row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With 20 mismatch seeds at ff_hot, OTA1's output common mode on the extracted core spread from 0.847 to 0.938 V late in phase 1, against 0.891 to 0.905 V on the schematic. Rerun with Gear integration and phase-window means, seed 10 still read -22.8 mV, outside the 20 mV band. Removing couplings from copies of the extraction showed the cause in the clock lines, which ran 0.4 um apart with up to 56 fF between neighbours, and not on ``cmfb``, ``vbref`` or the sense capacitors' plates.
     - eats margin
     - A vss shield runs between every two switching lines of the first integrator, which cuts the coupling between clock lines from 502 to 143 fF. The offset deck integrates with Gear and prints the common mode of each phase as the mean over its last tenth. The 20 seeds at ff_hot now give -7.2 to +1.3 mV (phase 1) and -8.8 to -1.1 mV (phase 2), as on the schematic.
     - project rows ``ota1_cm_phase1`` and ``ota1_cm_phase2`` of ``gwasd2_integrator1.toml`` (20 seeds, tt and ff_hot) and the per-seed table of ``doc/crossings.rst``
   * - 22
     - The schematic drew the input pair as 48 fingers of 5 um and the tail with 8 um fingers, while the layout has 24 of 10 um and 16 um fingers. The lvt PMOS bins split at 7 um, so schematic figures came from another model card, and LVS compares only merged widths.
     - misleading
     - Every device of both drawn cells carries the drawn finger count and width in its schematic, with junction geometry to match. At ff_hot in mode L the schematic's OTA1 gain moved from 67.37 to 67.46 dB, which equals the extracted figure, and the 20 schematic offset seeds moved by under 0.1 mV.
     - ``ota1_ac`` and ``offset`` at ff_hot with ``--schematic`` (``signoff sim``), LVS of ``gwasd2_integrator1.toml``
   * - 23
     - ``model_match`` compared only the DC ones density, which charge balance fixes at 0.5 + vin / 0.8 whatever the model's gains, OTA figures, noise and comparator offset are. A model with G1 at 0.38 or with its noise switched off passed. The plan took the extracted wiring across CI1 (121 fF) to lower G1 to about 0.38, but the extraction also holds 49 fF across Cs1, and the block deck gives G1 = 0.3995.
     - misleading
     - G1, G2 and G3 come from the integrator gain benches at the bench's corner. ``model_match`` also drives the model's state equations with each transistor run's own bits and compares x1 and x2 where the next stage takes them, over cycles 33 to 256, from the transistor's states at the end of cycle 32 and with one fitted input offset per integrator. The model bench compares the model's in-band noise, taken from its own bitstream with and without its noise sources, with the noise deck's estimate.
     - project rows ``model_state``, ``model_state_step``, ``model_noise_l``, ``model_noise_h``, ``g1``, ``g2`` and ``g3``, and ``tests/test_model_match.py`` and ``tests/test_model_bench.py``, in which G1 at 0.38, G2 or G3 5 % low, OTA1's gain a 33rd, the kT/C term removed or the flicker power four times fail
   * - 24
     - The datasheet's 0.83 mV was the standard deviation of the offset's magnitude, which understates sigma. The budget used 10.9 mV um and left out the PMOS sources.
     - misleading
     - The offset deck prints the signed offset beside its magnitude. Over the 20 seeds at tt the signed offset has a mean of -0.09 mV and a standard deviation of 1.49 mV. The budget is restated in the datasheet with 13.89 mV um and the PMOS sources.
     - offset bench, datasheet section Offset
   * - 25
     - No transistor run went past ±0.3 V or changed mode while running. At -0.6 V both integrators pin at the rails, with edges up to 0.10 V past them, and the zeros run on for 21 to 23 cycles after the return to -0.1 V. A change from mode L to mode H lifts OTA1's output common mode by 0.20 to 0.46 V, outside the 50 mV band for 5 to 6 cycles.
     - eats margin
     - The stress bench runs overload, recovery and the change to mode H, with its own clock, in one transient of 288 cycles a corner. The datasheet states how many decimator words to discard after each event.
     - project rows ``overload_recovery``, ``overload_lock``, ``mode_change_settle``, ``mode_change_density`` and the printed ``overload_rail_distance`` (every corner), and ``tests/test_stress.py``
   * - 26
     - The C_I3 fault reran two 256-cycle transients (about 7 minutes) at the end of CI while six cores idled.
     - CI time
     - A bench of the second integrator alone, with real clock, bias and a comparator driving the DAC gates, prints G2 and G3 from 16 steps with the DAC alternating, in about 40 s. The fault reads G3 = -0.40 there. The whole-modulator transient's timepoints are counted by region of the cycle in the README, with three attempts to cut them.
     - project row ``g3`` (0.38 to 0.42, every corner) and fault ``ci3_sign``

Review of the simulation cost
-----------------------------

These cases were found in a clean-clone CI run of commit 8b2e18c, which spent 17,850 core-seconds, and in a study of one whole-modulator transient's cost on the same commit. The plan's section on simulation cost was then reviewed on its own. None of them failed a row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Magic writes one MOSFET a finger, so the drawn first integrator's 139 MOSFETs were simulated as 139 instances where 66 devices would do, and a transient spends most of its time loading devices. CI spent 17,850 core-seconds, about 2.5 hours on 2 cores, with 7 of its 30 whole-modulator transients equal bit for bit to another bench's and the 20 offset seeds at tt run in both configurations.
     - serious
     - ``make merged`` writes each drawn cell's extraction with the parallel fingers of a device as one instance with ``nf`` fingers, and both configurations simulate it through the cell's ``extracted`` key. The offset seeds at tt run once, in ``gwasd2.toml``. Every transient deck prints its MOSFETs, and the README gives each bench's core-seconds.
     - ``tests/test_merge_fingers.py``, the study of ``make cost-study`` and the cost table of the README
   * - 33
     - Solver settings were refused because they moved decisions. The first decision after reset is taken with x2 near zero, so any change of numerics can flip it and send the loop onto another valid pattern, and the test could accept no setting.
     - serious
     - Settings are judged on ``benches/modulator_open.sp``, the loop opened at the DAC gates and driven by a recorded bitstream, against a reference of ``reltol=1e-4`` and a step limit of a 400th of a period.
     - the study's table in the README
   * - 38
     - With the loop open nothing pulls the integrators back, so a per-cycle difference of 1 uV in x1 drifts x2 by 13 mV over 256 cycles, and an rms bound on raw states measures drift.
     - serious
     - One input offset per integrator is fitted and removed before the rms, and bounded on its own at 10 uV. The reference is checked against a run of ``reltol=1e-5`` and an 800th of a period, to a third of the bounds.
     - ``tests/test_open_loop.py`` and the study's table
   * - 39
     - The open-loop deck did not judge the comparator, whose wrong decisions under trapezoidal integration and loose tolerances are on record, and one setting for every transient would have taken the timing deck's tight tolerances away.
     - serious
     - The loop's comparator still decides on x2 into its own latch, and a setting is refused on any decision against the sign of x2 beyond 1 mV. The timing deck keeps its own tolerances.
     - the study's table
   * - 40
     - The first budget did not follow from its own numbers: 15,000 core-seconds is 125 minutes on 2 cores.
     - serious
     - The budget is 12,000 core-seconds, and the README prints the whole CI run's CPU time and the 2-core figure.
     - the cost table of the README
   * - 42
     - A merged netlist redraws every mismatch seed, so two sets of 20 seeds differ by chance and can't show that the merge kept the circuit.
     - serious
     - The merge is shown with mismatch off, on the offset deck, and with the loop open on the same recorded bits.
     - the study's table

Review of the model's state comparison, the overload and the offset
--------------------------------------------------------------------

These cases were found in a review of commit 8b2e18c, with transistor probes and model runs on the same commit, and in the review of the plan that answered them. None of them failed a row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The state rows fit one input offset per integrator at each DC input, and at DC a gain error is a constant, so a model input gain of 0.95 left no state error at all. The 0.5 % difference between the gain benches' G2 and G3 and the loop's had no cause.
     - misleading
     - ``model_match`` prints both fitted offsets for each input, and two rows bound their spread over the inputs at 0.1 and 0.5 mV. The cause of the 0.5 % was the gain bench's single-sided drift, and both gain benches now reverse their input every second step (``doc/failures.rst``).
     - rows ``model_offset1_spread`` and ``model_offset2_spread``, and ``tests/test_model_match.py`` (a model input gain of 0.95 reads 20 mV of spread)
   * - 35
     - The stress run returned from overload to -0.1 V only, where x1 unwinds fastest, while the datasheet stated recovery within 40 cycles for any return inside full scale.
     - misleading
     - A second overload at +0.6 V in mode H with a return to +0.35 V for 160 cycles, with rows bounded from the model at each corner, and the model's recovery against return level in the datasheet. The model first recovered in 39 cycles against the transistors' 57 at tt, and now takes each OTA's hard clip and summing-node error near it from the slew deck (``doc/failures.rst``).
     - rows ``overload_h_recovery_tt``, ``overload_h_recovery_ss_cold``, ``overload_h_recovery_ff_hot`` and ``overload_h_lock``, the model's curve in the datasheet, and ``tests/test_stress.py`` and ``tests/test_model_recovery.py``
   * - 36
     - The offset's signed sigma of 1.49 mV is above its budget of 1.09 mV, with no cause found.
     - minor
     - Each device group's share of the offset variance, from ``make offset-sources``, with the budget restated in the datasheet.
     - ``doc/offset_sources.rst`` and the datasheet's offset section
   * - 37
     - The model noise rows passed a model without its sampled wideband noise term at -0.96 dB against bounds of 1 dB.
     - misleading
     - Bounds of -0.5 to +0.5 dB.
     - rows ``model_noise_l`` and ``model_noise_h``
   * - 41
     - An overload appended to the stress run would have read as lock, because the lock figure read every window to the end of the record, and a window within one count of a density near full scale passed when it held no minority decision at all.
     - serious
     - Each figure reads its own segment, and a held window must hold a minority decision. The return near full scale lasts 160 cycles, long enough for the first minority decision that the equations put about 90 cycles after the return.
     - ``tests/test_stress.py``

Review of the chopped first integrator
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A unit-switch input chopper (5.1 kohm at ss_cold) in series with OTA1's 1.2 pF of gate puts a pole inside OTA1's loop, which would take the phase margin near 35 to 40 degrees in mode H, and small-signal decks without the choppers would not see it. Two non-overlapping lines used as gate and complement would let both pmos sets conduct in the gap and short the summing nodes.
     - serious
     - Four units a position (1.28 kohm at ss_cold). The loop-gain, noise and model parameter fixtures hold both quads conducting, with the drawn core's wiring of the chopper nets. Each quad has its own gate and complement lines.
     - rows ``ota1_pm``, ``ota1_pm_reset`` and ``chop_phase``
   * - 28
     - A 0.3 mV bound on the chopped offset is not a budget, and larger switches raise the injection mismatch.
     - serious
     - The input quad opens while the output quad still drives, and the bound is three sigma of the injection residual, written in ``doc/chopper.rst`` before any chopped seed ran. The 0.3 mV target is a stretch row.
     - rows ``offset_chop`` and ``offset_chop_target``
   * - 29
     - No chopped row would fail with a divider that never toggles, since the unchopped loop meets every bound, and mode H, where the phase is shortest, was never run chopped.
     - serious
     - The modulator deck counts the swaps and times the chopper edges against the phases. Two chopped runs are in mode H. The model's chopped noise is bounded against the noise deck's chopped estimate.
     - rows ``chop_swaps``, ``chop_swaps_h``, ``chop_edge_ns``, ``chop_edge_ns_h`` and ``model_noise_chop``, and the fault ``chop_order``
   * - 31
     - Six chopped density transients, three long stress transients and three chopped model benches would add about 100 core-minutes.
     - serious
     - Chopped density at tt in mode L and at ss_cold and ff_hot in mode H only, chopped SNDR at ff_hot only, and the chopper's fault on the timing bench.
     - CI wall time in the README
