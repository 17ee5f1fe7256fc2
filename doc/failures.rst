Design failures
===============

Each entry is a failure met while building gwasd2, with its cause and the fix that was made.

Modulator
---------

First OTA output common mode 90 mV low in the whole loop
   The first whole-modulator run (tt, mode H, +0.2 V) settled OTA1's output common mode at 0.81 V, so ``settle_cycles`` read 256. The Castello CMFB sets the output common mode to VCM plus the difference between the control voltage the folding sources need and the CMFB reference, and the reference replica did not match the folding sources. The small-signal decks hold ``cmfb`` with a servo and cannot see this, so only the transient shows it. After the later OTA1 changes listed below (bias devices, tail and folding sources resized) the common mode settles 20 to 35 mV below VCM at tt, inside the 50 mV band of the start-up row. The reference still did not track the folding sources, which the next entry mends.

CMFB reference 16 to 46 mV above the folding sources' gate voltage
   A Castello CMFB settles the output common mode at VCM plus the difference between the gate voltage that the folding sources need and the reference. The reference diode sat 16 to 46 mV high in ``ota1_ac`` and ``ota2_ac`` at the three corners, so the output common mode settled up to 48 mV low in the whole loop (OTA2, ss_cold, mode H). A cascode copy on the replica put its drain at the folding-node voltage but left the error at 13 to 46 mV, because the copy was scaled to a third like the replica and ran at three times the real cascode's current density, so the replica's drain sat 90 mV low. At the right density the drain matched within 4 mV and the error was still about 25 mV. That part came from the replica's narrower channel (2.67 um against 8 um), which needs about 20 mV more gate drive at the same current density in the kit's binned models. The folding sources are now three fingers of the replica's width, and the reference sits 1 to 15 mV above the needed gate voltage at every corner and in both modes (``signoff sim`` of ota1_ac and ota2_ac, schematic). The rest is the PMOS mirrors' drain voltages, about 3 % of current.

Comparator decisions wrong by up to 0.19 V
   At tt the loop wandered with x2 up to 1.7 V differential while the DC density still looked right, and 41 of 256 decisions disagreed with the sign of x2. Probing the comparator showed the latch first resolving the right way and then flipping, with node voltages alternating in sign from one time step to the next. That is trapezoidal ringing through the StrongARM's fast regeneration, taken with steps of about 0.4 ns. The modulator deck now integrates with ``method=gear``, after which no decision disagreed with x2 in a 75-cycle probe run, and the swings fell to 0.19 V (x1) and 0.35 V (x2). One 256-cycle run went from about 3.5 to about 5 minutes.

Second-integrator outputs kicked by 0.19 V
   With the loop correct, x2 still reached 0.35 V from VCM, above the project's 0.3 V row, in spikes at the start of each phase. The comparator's kickback at evaluation and the charge dump of C_I2 and C_I3 at the start of phase 1 moved both outputs together by up to 0.19 V, because OTA2's outputs had no load but C_F2 to a floating summing node. Ten 40 fF units per side now hold each output to ground, and x2 fell to 0.23 V at +0.3 V in mode H. OTA2's phase margin rose to 86 degrees and its unity-gain frequency fell to 3.9 MHz (mode L) and 10 MHz (mode H) at tt, still far above what a half period needs.

First OTA and bias
------------------

Loop gain corrupted between fixtures
   The first ``ota1_ac`` shared one VCM and reference node among all its fixtures, so the 1 A common-mode injection of one fixture leaked into the others and the feedback factor moved 60 times with frequency. Each fixture now has its own references and mode resistor.

Phase margin read as 365 degrees
   The phase unwrapping in the deck left a whole-turn offset. Margins are now taken relative to the phase at the first frequency point.

Mode-H gain of 51 dB
   The minimum-width cascode bias diodes went into strong inversion at 3x current, so the PMOS cascode bias fell to 0.17 V and the PMOS cascodes entered triode. The diodes are now a quarter of the cascode W/L and the unit PMOS is wider.

Tail PMOS out of saturation at ss_cold in mode H
   With 0.12 V across the tail at 1.71 V the low-frequency common-mode loop gain fell to about 1.4 and a figure went missing. The unit and tail PMOS went to W/L 8 and the input pair to W = 240 um, L = 1 um, which keeps its area for offset.

Folding sources dominated the thermal noise
   The in-band term was 14.4 uV. The folding sources were lengthened to W = 8 um, L = 6 um, which brought it to about 10 uV.

Sampled noise referred from the output
   The first noise deck took the wideband output noise in phase 2, multiplied it by CI1/Cs1 and divided it by the square root of the OSR. That gave 24 to 40 uV for the sampled term and missed both noise rows. The charge that Cs1 leaves on the integrator at the end of phase 2 is set by the summing-node voltage, which is the output noise times the feedback factor (about 0.5), not times CI1/Cs1 (2.5). The deck now integrates the differential summing-node noise, which gives 8.3 uV (mode L) and 11.0 uV (mode H) at tt.

Switch, clock and comparator
----------------------------

Small decisions followed the previous bit
   The NAND latch loaded the StrongARM output nodes directly, and its input capacitance depends on the stored bit, so a 10 uV input resolved to the previous decision. Two inverters per side now sit between the StrongARM and the latch.

Decision of 1.86 ns at ss_cold and 0.65 V common mode
   The pull-down through the input pair was weak at low gate drive. The input pair became lvt W = 16 um, L = 0.5 um, the tail was widened, the latch and reset PMOS were made smaller and the first buffers and NAND gates stronger, which gave 1.21 ns.

10 uV decisions wrong at 0.65 V common mode
   The solver error was as large as the input. The timing deck runs with reltol 1e-6 and vntol 1e-8, which raised one run from about 20 s to about 60 s.

Unit switch of 9.0 kohm at ss_cold
   The lvt NFET alone is 56 kohm at 0.9 V there, and the PMOS at W = 2 um was about 12 kohm. The PMOS is now W = 4 um, which gives 5.1 kohm.

Integrators
-----------

DAC switch charge on the summing node in the offset bench
   The first offset bench opened its DAC gates before p2 ended, so the DAC switches' charge injection landed on the summing nodes and gave errors of about 1.2 mV a step. The bench gates now open after p2d rises and close between the fall of p2d and the rise of p1, as the comparator's gating does.
