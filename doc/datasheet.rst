gwasd2 datasheet
================

gwasd2 is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 for ECG and EMG signals. It follows the patch's instrumentation amplifier, and a sinc3 decimator (not built yet) turns its bitstream into words. The loop is the generic second-order topology with G1 = G2 = G3 = 0.4, a non-delaying first integrator and a delaying second integrator with its own feedback capacitor C_I3. The ones density is 0.5 + vin / 0.8 for a differential input vin, so full scale is 0.4 V differential about VCM.

Every figure below comes from the transistor schematics with estimated wire loads, in the CI run of commit c94627e (``signoff run signoff/gwasd2.toml``). None comes from an extracted layout or from the model. Noise figures are estimates, because ngspice has no periodic noise analysis.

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
     - 0.70 to 0.75 V
     - 0.647 V
     - at least 0.2 V
   * - start-up from adverse CMFB charge
     - 7 to 10 cycles
     - 12 cycles
     - 32 cycles
   * - analog power, mode L / mode H
     - 60.5 / 168.3 uW
     - typical only
     - 160 / 500 uW
   * - input noise estimate, mode L
     - 15.2 uV
     - 16.3 uV
     - 20 uV
   * - input noise estimate, mode H
     - 18.6 uV
     - 20.1 uV
     - 30 uV
   * - first-integrator offset, 20 seeds
     - 0.72 mV sigma
     - 2.32 mV
     - 6 mV
   * - OTA1 DC gain, mode L / H
     - 68.1 / 70.2 dB
     - 67.3 dB
     - at least 60 dB
   * - OTA1 phase margin, mode L / H
     - 72.5 / 71.0 deg
     - 69.9 deg
     - at least 60 deg
   * - OTA1 unity-gain frequency in phase 2, mode L / H
     - 4.9 / 13.7 MHz
     -
     -

The mode-L noise estimate at tt is made of 10.0 uV in-band OTA noise, 8.0 uV kT/C and 8.3 uV sampled wideband noise of the summing nodes. The in-band OTA term alone keeps the stretch goal of 10 uV out of reach without chopping.

Waveforms
---------

.. image:: modulator_states.png

The integrator outputs and the bitstream over cycles 33 to 80 at ff_hot, mode L, -0.2 V, from that point of the modulator bench in the same CI run. The steady pattern 0001 gives the density of 0.25. The short spikes at each phase edge are the comparator's kickback and the charge dump into the second integrator. ``doc/plots.py`` writes the figure from a run folder of the modulator bench.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``gwasd2_integrator1``
     - OTA1, unit switches, Cs1 = 4 and CI1 = 10 units of 0.25 pF per side, reset switches
   * - ``gwasd2_ota1``
     - folded cascode, lvt PMOS pair of W = 240 um, L = 1 um, NMOS folding sources of W = 8 um, L = 6 um, Castello SC CMFB
   * - ``gwasd2_integrator2``
     - OTA2, C_I2 : C_I3 : C_F2 = 10 : 4 : 25 units of 40 fF per side, C_I3 cross-coupled, 0.4 pF hold capacitor on each output
   * - ``gwasd2_ota2``
     - OTA1's topology at about a quarter of its current
   * - ``gwasd2_comparator``
     - StrongARM with an lvt NMOS pair, buffered into a NAND SR latch, DAC gating with p2d
   * - ``gwasd2_clock``
     - non-overlapping two-phase generator with delayed phases and complements
   * - ``gwasd2_bias``
     - NMOS mirrors of ``ibias`` for both OTAs, with a 3x branch switched by ``mode``
   * - ``gwasd2_switch``
     - lvt transmission gate, NMOS W = 1 um, PMOS W = 4 um
