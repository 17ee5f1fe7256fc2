gwasd2 datasheet
================

gwasd2 is the biopotential ADC of a wearable ECG and EMG patch on SKY130. It follows the patch's instrumentation amplifier and is made of a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator and a sinc3 decimator, which turns the modulator's bitstream into signed 26-bit words at 1 kHz (mode L) or 8 kHz (mode H).

The loop is the generic second-order topology with G1 = G2 = G3 = 0.4. The first integrator is non-delaying and the second is delaying, with its own feedback capacitor C_I3 setting G3. Both DAC paths subtract, so C_I3 is cross-coupled. Full scale is 0.4 V differential about VCM = 0.9 V, and the ones density is 0.5 + vin / 0.8 for a differential DC input vin. The comparator decides at the fall of phase 1, and its bit sets both DACs for phase 2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``gwasd2_integrator1``
     - OTA1, unit switches, Cs1 = 4 and CI1 = 10 units of 0.25 pF per side, reset switches (drawn)
   * - ``gwasd2_ota1``
     - folded cascode, lvt PMOS pair of W = 240 um, L = 1 um, NMOS folding sources of W = 8 um, L = 6 um in three fingers, Castello SC CMFB whose reference is a replica folding source under a copy of the cascode (drawn)
   * - ``gwasd2_integrator2``
     - OTA2, C_I2 : C_I3 : C_F2 = 10 : 4 : 25 units of 40 fF per side, C_I3 cross-coupled, 0.4 pF hold capacitor on each output
   * - ``gwasd2_ota2``
     - OTA1's topology at about a quarter of its current
   * - ``gwasd2_comparator``
     - StrongARM with an lvt NMOS pair of W = 12 um, L = 0.35 um, buffered into a NAND SR latch, DAC gating with p2d
   * - ``gwasd2_clock``
     - non-overlapping two-phase generator with delayed phases and complements
   * - ``gwasd2_bias``
     - NMOS mirrors of ``ibias`` for both OTAs, with a 3x branch switched by ``mode``
   * - ``gwasd2_switch``
     - lvt transmission gate, NMOS W = 1 um, PMOS W = 4 um
   * - ``gwasd2_sinc3``
     - Hogenauer sinc3 decimator in SystemVerilog, three 26-bit wrapping integrators at fs, a counter and three combs at fs / R

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V
   * - ``vinp``, ``vinn``
     - input
     - differential input about VCM, full scale 0.4 V differential
   * - ``vrefp``, ``vrefn``
     - input
     - DAC references, 1.1 V and 0.7 V
   * - ``vcm``
     - input
     - common-mode reference, 0.9 V
   * - ``ibias``
     - input
     - 5 uA sunk into a diode-connected NMOS
   * - ``clk``
     - input
     - 50 % clock at fs, phase 1 while high
   * - ``mode``
     - input
     - 0 for mode L, 1 for mode H, CMOS level on ``vdd``
   * - ``chop``
     - input
     - 1 chops OTA1 at fs/2 in either mode, 0 holds both choppers direct, CMOS level on ``vdd``
   * - ``rst``
     - input
     - active high, shorts both integrating capacitors, holds the DAC at y = +1 and holds the decimator in reset
   * - ``bit``
     - output
     - the comparator's decision, valid from just after the fall of phase 1 to the next one
   * - ``dout[25:0]``, ``valid``
     - output
     - the decimator's words, see below

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - Mode
     - ``mode``
     - fs
     - OSR
     - Band
     - OTA bias
     - Word rate
   * - L
     - 0
     - 256 kHz
     - 256
     - 0.5 to 500 Hz
     - 1x
     - 1 kHz
   * - H
     - 1
     - 1.024 MHz
     - 128
     - 0.5 Hz to 4 kHz
     - 3x
     - 8 kHz

Decimator
---------

``gwasd2_sinc3`` runs on ``clk`` and takes ``bit`` on each rising edge, half a period after the comparator's decision. A bit of 1 counts +1 and a bit of 0 counts -1. The integrators wrap, and the combs recover every word exactly once their pipeline is full. Mode H words are shifted left by 3, so full scale is 2^24 in both modes and a word is vin / 0.4 x 2^24 for a DC input.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - the modulator's clock at fs, rising edge
   * - ``rst``
     - input
     - 1
     - synchronous, active high, clears the integrators, the combs, the counter and ``dout``
   * - ``mode``
     - input
     - 1
     - R = 256 for 0, R = 128 for 1
   * - ``bit_in``
     - input
     - 1
     - the modulator's ``bit``
   * - ``dout``
     - output
     - 26, signed
     - the newest word, held between words
   * - ``valid``
     - output
     - 1
     - high for one clock with each new word

.. list-table::
   :header-rows: 1

   * - Item
     - Mode L
     - Mode H
   * - decimation ratio R
     - 256
     - 128
   * - word rate
     - 1 kHz
     - 8 kHz
   * - full scale
     - +-2^24 (all ones gives +2^24 exactly)
     - +-2^24
   * - first valid word after reset
     - 4R = 1,024 clocks after the last clock with ``rst`` high
     - 4R = 512 clocks
   * - after a change of ``mode``
     - the count restarts, the next three words are not valid, the integrators run on
     - the same
   * - group delay
     - 1.5 words (each word weighs the last 3R bits)
     - 1.5 words

``dout`` and ``valid`` change on the rising edge of ``clk`` and are taken by the next rising edge. The flow times the decimator at 976 ns, which is mode H's clock, with a 5 % derate at ss_n40C_1v60 and ff_n40C_1v95. Its slacks are in the results below.

Area
----

The first integrator and OTA1 are drawn in Magic from the kit's device generators by ``layout/gwasd2.tcl``. The core's bounding box is 214.0 x 258.3 um (|core_area|), of which OTA1 takes 116.4 x 54.6 um (|ota1_area|). The decimator from the stock OpenROAD flow for sky130_fd_sc_hd has a cell area of |decimator_area|.

.. figure:: core_layout.png

   The drawn first integrator, rendered from the GDS of ``make layout`` by ``doc/render_core.py`` (``make doc/core_layout.png``).

The 8 Cs1 and 20 CI1 units form one 4 x 7 array with a point-symmetric pattern, so every group's centroid is the array's centre, inside a ring of 26 dummy units tied to vss. The top plates are tapped from metal 4 tabs up to metal 5 tracks, six for each summing node, which run down to OTA1's inputs. The integrator's phase, DAC and reset lines run as one bundle around the array, with a vss shield between every two switching lines. OTA1 sits below the array, turned so that its inputs and outputs face it. The input chopper's row lies between the array and OTA1, and the output chopper's row below it, each of 16 unit switches mirrored about the core's axis, with the two OTA-side nets crossing at the axis on metal 2 and metal 3. Its input pair is one row of (ABBA) x 6 two-finger units with a dummy at each end, in its own n-well tied to the tail. The PMOS mirror units, the folding sources with their replica, and both cascode groups are interleaved rows with dummies at the ends, inside guard rings.

Offset
------

The first integrator has no trim. Over the 20 mismatch seeds of the offset row at tt, on the extracted core, the signed input-referred offset has a mean of -0.09 mV and a standard deviation of 1.49 mV, and its largest magnitude is 3.01 mV (``signoff sim`` of the offset bench on commit 7654ff2). The worst magnitude of the CI run is in the results below. OTA1's output common mode stays within -5.6 to +1.5 mV of VCM late in phase 1 and within -8.0 to -1.2 mV late in phase 2 over the same seeds.

The budget below comes from each device's threshold sensitivity, taken from the offset deck on the extracted core with that device's threshold moved by twice its sigma and mismatch otherwise off, times the sigma that the kit's combined models draw for its geometry (``make offset-sources`` on commit 6e96f55, an estimate, with every device in ``doc/offset_sources.rst``). In these models only the threshold varies under mismatch, with 10.89 mV um for the lvt PMOS and 3.356 mV um for the NMOS.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - Sigma
     - Share of the variance
   * - input pair
     - 240 um by 1 um lvt PMOS
     - 0.96 mV
     - 67 %
   * - NMOS folding sources
     - 8.01 um by 6 um
     - 0.53 mV
     - 21 %
   * - PMOS sources
     - 32 um by 4 um lvt PMOS
     - 0.39 mV
     - 11 %
   * - cascodes
     - two NMOS, two PMOS
     - 0.13 mV
     - 1.1 %
   * - switch charge injection
     - mostly the PMOS halves of the four top-plate switches
     - 0.09 mV
     - 0.6 %
   * - every other device of the integrator, clock and bias, and the capacitors
     -
     - under 0.02 mV
     - under 0.1 %
   * - total
     -
     - 1.18 mV
     - 100 %

The folding sources move the offset by 0.78 mV per mV of threshold in the transient, three times their gm ratio to an input device at the deck's operating point (0.25), and the first budget of 1.09 mV took that ratio. Why the transient weighs them more was not looked into. Each of the 20 seeds' offsets follows from its own draws through these sensitivities within 0.03 mV. On the merged netlist those seeds give a sigma of 1.73 mV (1.31 to 2.53 mV at 95 %), where the 1.49 mV above came from Magic's own netlist, because a seed draws other values once the instances change. The difference from 1.18 mV lies in these seeds' input-pair draws, whose spread is 1.5 times the expected one. The 6 mV limit on the magnitude is 5.1 times the estimated sigma and 3.5 times that of these seeds.

Overload and mode change
------------------------

An input beyond the full scale of 0.4 V differential overloads the loop. The bitstream then holds at all zeros or all ones, both integrators sit at their output limits, and once the overload lasts longer than three words the decimator reads -2^24 or +2^24 exactly. The loop leaves overload by itself when the input returns inside full scale. Every return run on transistors or in the model, up to 0.35 V of either sign in either mode, recovered without lock.

``mode`` is meant to change together with the clock, on the first rising edge at the new rate, after the last cycle at the old rate has run whole. The decimator restarts its count on the change and holds ``valid`` low for the next three words.

The stress testbench runs these events in one transient of 496 cycles at each corner. After reset it holds +0.1 V in mode L for 32 cycles, -0.6 V for 48 cycles and -0.1 V for 80 cycles. It then changes to mode H, with the clock going from 256 kHz to 1.024 MHz, for 128 cycles at -0.1 V, and then overloads at +0.6 V for 48 cycles and returns to +0.35 V for 160 cycles. Each figure reads its own segment. A 32-cycle window holds the density where its ones are within one count of the expected number and it holds at least one minority decision, so an all-ones window never counts at +0.35 V. The figures below come from the CI run of |run|, with the first integrator and OTA1 extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - cycles from the return to -0.1 V in mode L to the start of the first 32-cycle window from which every window holds 11 to 13 ones
     - ``overload_recovery``
     - at most 40
     - 31
     - 24
     - 29
   * - 32 equal decisions in a row from that return to the end of mode H at -0.1 V
     - ``overload_lock``
     - none
     - none
     - none
     - none
   * - mode-H cycles until the output common mode of both OTAs stays within 50 mV of VCM
     - ``mode_change_settle``
     - at most 8
     - 5
     - 5
     - 6
   * - ones density over the last 96 of the 128 mode-H cycles at -0.1 V, off 0.375
     - ``mode_change_density``
     - at most 0.02
     - 0
     - 0
     - 0
   * - least distance of an integrator output from a rail at -0.6 V in mode L
     - ``overload_rail_distance``
     - none
     - -0.101 V
     - -0.078 V
     - 0.016 V
   * - cycles from the return to +0.35 V in mode H to the start of the first 32-cycle window from which every window holds 29 to 31 ones and a zero
     - ``overload_h_recovery_tt``, ``_ss_cold``, ``_ff_hot``
     - at most 77, 75 and 77 (the model's 61, 59 and 61 plus 16)
     - 57
     - 57
     - 52
   * - no zero in the last 48 cycles at +0.35 V
     - ``overload_h_lock``
     - none
     - none
     - none
     - none
   * - least distance of an integrator output from a rail at +0.6 V in mode H
     - ``overload_h_rail_distance``
     - none
     - -0.097 V
     - -0.075 V
     - -0.060 V

A negative rail distance is an edge spike past a rail at the start of a phase. Between edges the outputs sit within a few mV of the rails. At the change of mode OTA1's output common mode jumps by 0.20 to 0.46 V and falls back by about a third each cycle. Near full scale the integrators unwind slowly, because the loop's net step is the small difference between the input and the reference, so after the return to +0.35 V the first zero comes 84 to 89 cycles later on transistors and 91 to 93 in the model.

Recovery against the return level comes from the model, with its noise off, after 48 cycles of overload at 0.6 V of the return's sign (figure below). The model takes each OTA's hard clip and its summing-node error from the swing out to that clip from the slew deck at the same corner, so that it unwinds as the transistors do near the rails. The stress rows bound the transistors' return to +0.35 V in mode H by the model's figure at the same corner plus 16 cycles.

.. figure:: overload_recovery.png
   :width: 90 %

   Cycles from the return to the first 32-cycle window from which every window holds the density, against the return level, from the model at each corner (lines) and from the stress transients (points), CI run of |run|. The model's returns start from reset into 48 cycles of overload. The transistors reach their returns through the earlier segments of the stress run.

Each word weighs the last 3R bits, so any step of the input spoils three words. A recovery of fewer than R cycles (256 in mode L, 128 in mode H) spoils at most one more word when the return falls late in a word period.

.. list-table::
   :header-rows: 1

   * - Event
     - Words to discard, mode L
     - Words to discard, mode H
   * - return from overload to 0.35 V or less
     - 4 (4 ms)
     - 4 (0.5 ms)
   * - change from mode L to mode H
     - none beyond the three with ``valid`` low
     - the same

The first valid word after a change of mode weighs only bits from R clocks after the change onward, far beyond the 8 cycles in which the common mode settles. A change from mode H to mode L is not judged by any row.

Chopping
--------

With ``chop`` high, OTA1 is chopped at fs/2 in either mode (``doc/chopper.rst``). Two quads of four unit switches a position sit at OTA1's inputs and outputs, drawn into the core on both sides of its axis, and ``gwasd2_chop_clock`` divides the clock by two so that the quads swap once a cycle inside phase 1, the input quad opening first and closing last. With ``chop`` low both quads rest in the direct state, and every locked row is judged there. OTA1's offset and flicker noise then leave the loop at fs/2, where every stage of the sinc3 decimator sums an even number of bits and so has a zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``chop`` = 0
     - ``chop`` = 1
   * - noise estimate, mode L, worst corner (ff_hot)
     - 16.27 uV
     - 12.89 uV
   * - noise estimate, mode H, worst corner (ff_hot)
     - 20.47 uV
     - 17.99 uV
   * - offset, 20 seeds at tt, largest magnitude
     - 2.078 mV
     - 0.679 mV
   * - offset, 20 seeds at tt, signed mean and sigma
     - -0.159 mV, 0.852 mV
     - +0.294 mV, 0.158 mV
   * - power at tt, mode L, +0.2 V
     - 61.66 uW
     - 62.38 uW
   * - model peak SNDR, mode L, ff_hot
     - 82.52 dB
     - 84.13 dB
   * - Schreier FoM, SNDR + 10 log10(500 Hz / power), mode L
     - 151.6 dB
     - 153.2 dB

The noise figures are estimates from the noise deck, the offsets and power come from transistor runs with the first integrator and OTA1 extracted, and the SNDR comes from the model, all from the clean-clone CI run of commit a7ba9d2, which ended SIGNOFF FAIL on its fault check alone (``signoff/pending``). The results table below still names an earlier run. The FoM takes the model's SNDR at ff_hot and the power at tt. Chopping takes the in-band OTA term from about 10 uV to under 1 uV at every corner. What remains is kT/C and the sampled wideband term, which the input quad's switches raise, so the 10 uV stretch is out of reach with Cs1 = 1 pF. The chopped offset is a few tenths of a mV, set by an fs/2 product of x1 and the chopping whose cause was not found, and by the input quad's charge injection, whose spread the budget in ``doc/chopper.rst`` bounds.

The quads cost OTA1 about 3 degrees of phase margin: ``ota1_pm`` at ss_cold in mode H went from 75.69 degrees (CI run of 5d6de07) to 72.56 degrees (CI run of a7ba9d2), both on the extracted OTA1. The chopping edges fall 9 to 14 ns inside phase 1 in the chopped mode-H transistor runs, and the timing bench (schematic clock and chop clock) puts every edge, the non-overlap of each quad's halves and the order of the two quads at least 2.5 ns apart. Two figures stay open in ``signoff/pending``. The chopped offset bound of 0.65 mV is passed by one seed, and in each chopped run at tt in mode L the divider moved once 3.8 ns after a clock edge, which a run without the decimator in the deck did not repeat.

Power
-----

The measured analog power at tt, from every supply and reference, is |power_l| in mode L and |power_h| in mode H (rows ``power_l`` and ``power_h``). No bench measures the blocks' currents one by one. The budget below is the design's estimate by block.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget, mode L
     - Budget, mode H
   * - OTA1 and its bias branch
     - 25 uA
     - 75 uA
   * - OTA2
     - 7 uA
     - 21 uA
   * - bias block and ``ibias``
     - 10 uA
     - 20 uA
   * - clock, switches, comparator, references
     - 2 uA
     - 6 uA
   * - total at 1.8 V
     - 79 uW
     - 220 uW

The decimator's power is neither bounded by a row nor estimated.

Results
-------

Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, passives high) and ff_hot (1.89 V, 85 C, passives low).

.. include:: results.rst
   :end-before: .. open items

The table gives the worst figure of each row. Typical figures at tt that it does not give come from the clean-clone CI run of commit 8722237, with the first integrator and OTA1 extracted.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Mode L
     - Mode H
   * - OTA1 DC gain with its load
     - 68.2 dB
     - 70.5 dB
   * - OTA1 phase margin, least of phase 1 and 2
     - 76.5 deg
     - 74.9 deg
   * - OTA1 unity-gain frequency in phase 2
     - 3.9 MHz
     - 11.3 MHz
   * - input noise estimate
     - 14.3 uV
     - 17.2 uV

In that run the mode-L noise estimate at tt is made of 10.1 uV in-band OTA noise, 8.0 uV kT/C and 6.3 uV sampled wideband noise of the summing nodes. The in-band OTA term alone keeps the stretch goal of 10 uV out of reach without chopping.

Plots
-----

The plots below are written by ``doc/plots.py`` (``make plots``) from the build folder of the run of the results table.

.. figure:: model_spectrum.png

   Model output spectrum at the peak of the amplitude sweep, mode L and mode H, at tt, CI run of |run|. The model takes its parameters from block simulations at tt with the first integrator and OTA1 extracted. Window and scaling are those of the SNDR measurement (4-term Blackman-Harris over 2^20 bits, 0 dBFS for a full-scale sine), and the shaded band is the band that it counts.

.. figure:: model_sndr_sweep.png

   Model SNDR against input amplitude at tt, both modes, CI run of |run|, from the same sweep and the same model parameters.

.. figure:: ota1_loop_gain.png

   OTA1's loop gain with its switched-capacitor load in phase 1 and phase 2, both bias settings, at tt, CI run of |run|. It comes from the model bench's block deck, which simulates OTA1's extraction inside the first integrator's network. The phase margin is 180 deg plus the phase at the 0 dB crossing.

.. figure:: ota1_noise.png

   Input-referred noise density of OTA1 with its phase-2 load at tt, CI run of |run|, from ``.noise`` in the model bench's noise deck (OTA1 extracted). The dotted lines mark the band edges. The density leaves out kT/C and the sampled wideband noise, which the noise rows add.

.. figure:: transfer.png

   Ones density of the whole modulator on transistors against the differential DC input at tt, both modes, CI run of |run|, over cycles 33 to 256 of each modulator run, with the first integrator and OTA1 extracted. The line is 0.5 + vin / 0.8, and the lower panel shows the error against the specification's 0.02.

.. figure:: modulator_states.png

   Integrator outputs and bitstream over cycles 33 to 80 at ff_hot, mode L, -0.2 V, CI run of |run|, on transistors with the first integrator and OTA1 extracted. The short spikes at each phase edge are the comparator's kickback and the charge dump into the second integrator.

Limitations
-----------

The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise rows add the ``.noise`` of OTA1 over the band, kT/C of the sampling capacitors and the sampled wideband noise of the summing nodes.

Only the first integrator and OTA1 are drawn, and their extraction holds capacitance only. OTA2, the second integrator, the comparator, the clock generator and the bias block are simulated from their schematics with estimated wire loads. The decimator's GDS comes from the stock flow, but there is no chip-level layout that places it beside the modulator.

The SNDR rows come from the model, because a 2^20-bit record is far too long for a transistor transient. The model takes G1, G2 and G3 from the integrator gain benches and its OTA, noise and comparator figures from block simulations at the same corner. The gain benches reverse their input every second step while the DAC alternates, so that the integrator's own offset and its finite-gain leak stay out of the gains. The model is checked against the transistors in four ways. The ones density at -0.2, 0 and +0.2 V in mode L must agree (row ``model_match``). Driven by each of those transistor runs' own bits, its x1 and x2 must follow the transistors' within 1 mV rms over cycles 33 to 256 (rows ``model_state`` and ``model_state_step``), with one fitted input offset per integrator and its noise off. A true offset does not depend on the input, so the first integrator's fitted offset may move by at most 0.1 mV over the three inputs and the second's by at most 0.5 mV (rows ``model_offset1_spread`` and ``model_offset2_spread``). That bounds the model's input gain against the transistors' to 0.025 % at the first integrator and its G3 to 0.00125 at the second. Its in-band noise, from its own bitstream with and without its noise sources, must lie within 0.5 dB of the noise estimate (rows ``model_noise_l`` and ``model_noise_h``), which a model without its sampled wideband noise term failed at -0.96 dB in a review of 8b2e18c. The state rows hardly see OTA1's DC gain, whose mean leak the fitted offset takes up. In the CI run of |run| the first integrator's fitted offset moved by 1 to 7 uV over the three inputs, so its input gain equals its DAC gain in the loop to 0.002 %. That is finer than its gain bench resolves (two input patterns gave 0.9996 and 1.0008 of the DAC gain at tt in mode L), so the model uses G1 for both.

Every item that is open in ``signoff/pending`` is listed below with its best figure in the run of the results table.

.. include:: results.rst
   :start-after: .. open items
