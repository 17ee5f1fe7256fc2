gwasd2 datasheet
================

gwasd2 is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 for ECG and EMG signals. It follows the patch's instrumentation amplifier, and a sinc3 decimator (not built yet) turns its bitstream into words. The loop is the generic second-order topology with G1 = G2 = G3 = 0.4, a non-delaying first integrator and a delaying second integrator with its own feedback capacitor C_I3. The ones density is 0.5 + vin / 0.8 for a differential input vin, so full scale is 0.4 V differential about VCM.

Every figure below comes from the clean-clone CI run of commit 6992165 (``signoff run signoff/gwasd2.toml``). The first integrator and OTA1 are simulated from their Magic extraction (capacitance only) in every bench that holds them, and the other blocks from their transistor schematics with estimated wire loads. None comes from the model. Noise figures are estimates, because ngspice has no periodic noise analysis.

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
     - 50 % clock, phase 1 while high; 256 kHz in mode L, 1.024 MHz in mode H
   * - ``mode``
     - input
     - 0 for mode L (OTA bias 1x), 1 for mode H (3x), CMOS level on ``vdd``
   * - ``rst``
     - input
     - active high; shorts both integrating capacitors and holds the DAC at y = +1
   * - ``bit``
     - output
     - the comparator's decision, valid from just after the fall of phase 1 to the next one

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - Mode
     - fs
     - OSR
     - Band
     - OTA bias
   * - L
     - 256 kHz
     - 256
     - 0.5 to 500 Hz
     - 1x
   * - H
     - 1.024 MHz
     - 128
     - 0.5 Hz to 4 kHz
     - 3x

Characteristics
---------------

Typical values are at tt (1.8 V, 27 C). Worst values are over tt, ss_cold (1.71 V, -20 C, passives high) and ff_hot (1.89 V, 85 C, passives low).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Worst
     - Limit
   * - ones-density error at -0.3 to +0.3 V
     - 0 to 0.0045
     - 0.0045
     - 0.02
   * - integrator headroom to the rails
     - 0.67 to 0.78 V
     - 0.635 V
     - at least 0.2 V
   * - start-up from adverse CMFB charge
     - 6 to 9 cycles
     - 10 cycles
     - 32 cycles
   * - analog power, mode L / mode H
     - 61.8 / 172.5 uW
     - typical only
     - 160 / 500 uW
   * - input noise estimate, mode L
     - 14.3 uV
     - 15.4 uV
     - 20 uV
   * - input noise estimate, mode H
     - 17.2 uV
     - 18.9 uV
     - 30 uV
   * - first-integrator offset, 20 seeds
     - 0.83 mV standard deviation of the magnitude
     - 3.02 mV
     - 6 mV
   * - OTA1 DC gain, mode L / H
     - 68.2 / 70.5 dB
     - 67.5 dB
     - at least 60 dB
   * - OTA1 phase margin, mode L / H
     - 76.5 / 74.9 deg
     - 74.3 deg
     - at least 60 deg
   * - OTA1 unity-gain frequency in phase 2, mode L / H
     - 3.9 / 11.3 MHz
     -
     -

The mode-L noise estimate at tt is made of 10.1 uV in-band OTA noise, 8.0 uV kT/C and 6.3 uV sampled wideband noise of the summing nodes, in the same run. The in-band OTA term alone keeps the stretch goal of 10 uV out of reach without chopping.

Waveforms
---------

.. image:: modulator_states.png

The integrator outputs and the bitstream over cycles 33 to 80 at ff_hot, mode L, -0.2 V, from that point of the modulator bench in the same CI run. The pattern is mostly 0001, for a density of 0.25 over cycles 33 to 256. The short spikes at each phase edge are the comparator's kickback and the charge dump into the second integrator. ``doc/plots.py`` writes the figure from a run folder of the modulator bench.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``gwasd2_integrator1``
     - OTA1, unit switches, Cs1 = 4 and CI1 = 10 units of 0.25 pF per side, reset switches
   * - ``gwasd2_ota1``
     - folded cascode, lvt PMOS pair of W = 240 um, L = 1 um, NMOS folding sources of W = 8 um, L = 6 um in three fingers, Castello SC CMFB whose reference is a replica folding source under a copy of the cascode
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

Layout
------

The first integrator is drawn in Magic from the kit's device generators by ``layout/gwasd2.tcl`` and checked in ``signoff/gwasd2_integrator1.toml`` (DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen, capacitance extraction). Its bounding box is 196.4 x 249.5 um (48,999 um2), of which OTA1 takes 116.4 x 54.6 um (6,360 um2).

.. image:: core_layout.png

The 8 Cs1 and 20 CI1 units form one 4 x 7 array with a point-symmetric pattern, so every group's centroid is the array's centre, inside a ring of 26 dummy units tied to vss. The top plates are tapped from metal 4 tabs up to metal 5 tracks, six for each summing node, which run down to OTA1's inputs. OTA1 sits below the array, turned so that its inputs and outputs face it. Its input pair is one row of (ABBA) x 6 two-finger units with a dummy at each end, in its own n-well tied to the tail. The PMOS mirror units, the folding sources with their replica, and both cascode groups are interleaved rows with dummies at the ends, inside guard rings. ``doc/render_core.py`` renders the picture from the GDS (``make doc/core_layout.png``).

