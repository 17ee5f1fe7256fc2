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

Second-integrator outputs peaked at the fall of p1
   At -0.3 V in mode H, x2 came within a few mV of the project's 0.3 V bound (0.3025 V in one CI run), which had been checked at +0.3 V only. A probe run with ammeters in the comparator's inputs showed that the StrongARM's input pair draws about 27 fC of channel charge from each x2 node when evaluation starts, so both outputs stepped down by about 55 mV, and the reset returned it at the start of phase 1. The input pair went from W 16 / L 0.5 to W 12 / L 0.35 (16 fC, a 33 mV step), and x2 fell to 0.186 V at -0.3 V and 0.209 V at +0.3 V at tt in mode H with the extracted core.

OTA2 output common mode 28 mV low through phase 1
   The Castello refresh switches were unit transmission gates with a 4 um PMOS. At the fall of p2 they left their channel charge on ``cmfb``, where the sense capacitors are less than half of the node's capacitance. The switches on the reference and control side are now minimum transmission gates, and the phase-1 sag is about 4 mV. OTA1 still shows a sag of about 17 mV in phase 1 against 5 mV in phase 2, which no row reaches because the common mode is judged late in phase 2.

First-integrator common mode 110 mV low in phase 1 at ff_hot with mismatch
   The 20 offset seeds at ff_hot on the extracted core gave no figure for 3 seeds, because OTA1's output common mode sat 0.784 to 0.790 V late in phase 1 (0.829 V late in phase 2 in one of them), outside the deck's 0.1 V window. OTA1's refresh switches on the reference and control side were still unit transmission gates, as OTA2's had been. They are now minimum gates in the schematic and the layout. On the schematic the same 20 seeds at ff_hot moved the phase-1 common mode from 0.877 to 0.904 V before to 0.891 to 0.905 V after. On the extracted core every seed now gives a figure (at most 2.49 mV), but the phase-1 common mode still spreads from 0.847 to 0.938 V, seven times the schematic's spread. The next entry gives the cause.

First-integrator common mode 23 mV off under mismatch from coupled clock lines
   Rerun with Gear integration and the mean over each phase's last tenth, the 20 seeds at ff_hot on the extracted core still gave -22.8 to +12.9 mV late in phase 1 against -6.7 to +1.3 mV on the schematic. Removing couplings from copies of the extracted netlist for the worst seed left it at -22 mV with every coupling of ``cmfb``, ``vbref`` and the outputs to the phase lines removed, and brought it to -2.3 mV with only p1 to p1b and p2 to p2b removed (53 and 56 fF). The integrator's control lines ran as one bundle of tracks 0.4 um apart. The CMFB refresh capacitors take about 5 fC of switch charge at each phase edge, and how that charge divides depends on the complementary gate edges, which the coupling moved. A vss shield now runs between every two switching lines, which cuts the coupling between clock lines from 502 to 143 fF in all, and the same seeds give -7.2 to +1.3 mV. The core grew from 48,999 to 55,273 um2.

KLU solver changed decisions
   ``.options klu`` beside ``method=gear`` ran the schematic modulator (+0.2 V, mode H, 256 cycles, six runs at once) in 218 to 224 s against 265 to 268 s with the default solver. The bitstreams agreed at tt, but 20 of 256 decisions differed at ss_cold and 14 at ff_hot, and settle_cycles at tt and headroom at ff_hot moved. A small solver difference is enough to move the loop onto another, equally valid, pattern at a DC input. The deck kept the default solver then, but moved decisions judge no setting, and the entries under Simulation give the open-loop test that replaced them and the setting that it chose.

Decimator in the modulator deck never put out a word
   The first ``d_cosim`` instance of gwasd2_sinc3 in a test deck held ``dout`` at 0 through four word periods, with no error in the log. ngspice's Icarus shim advances Icarus in whole time units, and a design compiled without a time scale runs in units of 1 s, so Icarus never moved. The RTL now carries ```timescale 1ns / 1ps``, and the first word appeared 3.4 ns after its clock edge.

Modulator transient 60 % slower with the decimator in the deck
   With the ``d_cosim`` instance added, one 256-cycle transient at tt ran more than 10 minutes of CPU where it had taken about 6.5. ngspice drops the truncation-error tolerance ``trtol`` from 7 to 1 for the whole circuit once a deck holds an XSPICE device, which forces far shorter steps in the analog part. The deck sets ``xtrtol=7`` in its control block, which keeps the tolerance that every earlier run used, and the run took about 7 minutes at tt with three other simulations on the machine, with a density error of 0 at +0.2 V in both modes and no decimator word in error.

Decimator comparison refused every run at a negative input
   In the first clean-clone CI run with the decimator in the deck, the seven runs at -0.2 and -0.3 V printed no ``decimator_word_errors``, because ``bit`` sat at 0.89 V at the first clock edge, half a period into the run and inside reset, where the measurement asked for a resolved level. The latch is still leaving the operating point there, with the CMFB nodes started at the swapped rails. The decimator ignores ``bit`` while ``rst`` is high, so the measurement now asks for a resolved bit only at edges after reset, and the seven runs read 0 word errors from their own output.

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

Comparator input pair of 4 um2 too slow at 0.65 V
   The first smaller pair against the x2 kick (W 8 / L 0.5) slowed the 1 mV decision at ss_cold and 0.65 V input common mode from 1.21 to 1.45 ns, close to the 1.5 ns bound. W 12 / L 0.35 gives 1.27 ns there with nearly the same kick.

10 uV decisions wrong at 0.65 V common mode
   The solver error was as large as the input. The timing deck runs with reltol 1e-6 and vntol 1e-8, which raised one run from about 20 s to about 60 s.

Unit switch of 9.0 kohm at ss_cold
   The lvt NFET alone is 56 kohm at 0.9 V there, and the PMOS at W = 2 um was about 12 kohm. The PMOS is now W = 4 um, which gives 5.1 kohm.

Integrators
-----------

G1 unchanged by the wiring across CI1
   The extraction holds 121 fF across CI1 (``outp`` to ``sumn``), which alone would take G1 to 0.382. It also holds 49 fF across Cs1 (``topp`` to ``botp``) in nearly the same proportion, and the first integrator's gain bench gives G1 = 0.3995 at every corner. A straight-line fit to the states of the whole-modulator run at tt gives 0.3998.

DAC switch charge on the summing node in the offset bench
   The first offset bench opened its DAC gates before p2 ended, so the DAC switches' charge injection landed on the summing nodes and gave errors of about 1.2 mV a step. The bench gates now open after p2d rises and close between the fall of p2d and the rise of p1, as the comparator's gating does.

DAC comparator of the second-integrator bench decided 20 mV wrongly
   The gain benches drive the DAC gates from a real comparator that decides a square wave of 20 mV at fs/2. In the first version of ``benches/integrator2.sp`` its inputs had only the 1 kohm sources behind them, and at ff_hot it decided the second and third cycles after reset against the square wave, so the bits did not alternate and the deck gave no figure. The StrongARM's kick at evaluation moved its own inputs. The inputs now carry 0.4 pF each, as the second integrator's hold capacitors give the loop's comparator, and every corner decides every cycle correctly.

First steps after reset twice their size in mode L
   In mode L at tt the first integrator's first five steps after reset alternated between the expected G1 (vin - y Vr) and about twice that, and the steps were regular from the seventh on. Mode H showed nothing of this. The gain benches start their 16 steps at the end of cycle 10. The cause was not looked into further, and the locked start-up row, which counts the common mode from adverse CMFB charge, is met with 10 cycles at worst.

Chopper
-------

Chopper divider toggled at the end of phase 1
   The first chopped run (tt, mode L, +0.2 V, schematic) counted 217 swaps in cycles 33 to 256 against 224, with chopper edges up to 1.9 us into phase 2 and x1 reaching 0.345 V from VCM. The divider was a transmission-gate flip-flop clocked by p1d and a local inverted copy of it. At each edge of p1d the copy's one-gate lag left the master's and the slave's input gates conducting together, so d raced through both latches and q sometimes toggled again as p1d fell. The timing bench, which looks at seven swaps, had not shown it. The master now takes phase 2 and the slave phase 1, so both latches are opaque in the dead time.

Chopper divider moved at the end of phase 2
   With the latches on p1d, p1db, p2d and p2db directly, the next run at tt in mode L counted 224 swaps, but in cycles 4 and 11 the input quad began to open at the fall of p2, before p1d rose, and closed back once the slave opened. At the end of phase 2 the master holds the toggled state, so any conduction of the slave's input gate toggles q. The latches now take local copies of p1d and p2d through two inverters each, so a line must cross mid-supply to move them. The early move stayed, once a run (cycle 11 at +0.2 V, cycle 9 at -0.2 V), each time 3.8 ns after the clock's rise, while p1d, p1db, p2d and rst were steady at their rails. That delay is the decimator bridge's 1 ns event on clk plus the divider's output buffer, and the same run at +0.2 V with the decimator taken out of the deck gave 224 swaps and no chopper edge closer than 11.5 ns to a phase edge (2,146 s of CPU, since ngspice then keeps its own trtol). The divider itself has no path from the clock's rise. The row ``chop_edge_ns`` stays open in ``signoff/pending``.

Model
-----

State comparison swamped by integrated offsets
   Driven by a transistor run's own bits, the model's x2 differed from the transistor's by 150 to 190 mV rms at tt, because an input error of about 0.1 mV integrates to about 20 mV in x1 and near 1 V in x2 over 224 cycles. Fitting the first integrator's offset alone left 1.9 to 4.4 mV, since the 0.5 % difference between the gain benches' G2 and G3 and the loop's integrates in x2. One input offset is now fitted for each integrator. A constant offset can't absorb a wrong gain, which scales every step, so G1 at 0.38 still reads 9.9 mV against 0.46 mV.

G2 and G3 of the gain bench 0.5 % off the loop's
   With the model driven by the transistor runs' own bits, the second integrator's fitted offset moved with the input, from -0.60 mV at -0.2 V to +0.19 mV at +0.2 V at tt (commit 6e96f55), which is a G3 about 0.002 smaller in the loop than the 0.4020 that the gain bench gave. The bench took G2 from the drift of x2 with x1 held at +30 mV for 16 steps, so the second integrator's own input offset (about -0.1 mV) and OTA2's finite-gain leak of x2, which drifted to 0.3 V, both entered G2, and G3 was divided by it. The same bench at -30 mV gave G2 0.4 % lower in mode L, and mode H at -30 mV could not be read. Both gain benches now reverse their input every second step, so the offset cancels from the gain and x2 stays near its start. At tt this gives G2 = 0.3995 and G3 = 0.4000 in mode L (against 0.3962 and 0.4033 before) and 0.3996 and 0.4000 in mode H, and the loop's own slope gives G3 = 0.4001 at tt and 0.4003 at ss_cold and ff_hot. The offset spread rows now bound what is left.

Model recovered from overload sooner than the transistors
   With the return to +0.35 V in mode H after +0.6 V, the model took 39 cycles to window recovery at tt and its first zero came at decision 70 of the return, where the transistors took 57 cycles and 88 (stress run at tt on the uncommitted tree after 6e96f55). The model clipped both states at the output where the slew deck's summing-node error had grown by 10 mV (about 1.22 V in mode H), while the transistors' states sat at 1.71 to 1.76 V, and it kept the OTAs' small-signal gain up to that clip, while OTA1's large-signal gain falls to about 19 at 1.65 V. The slew deck's ramp now runs 16 us so that it ends flat at the hard clip, and the model takes a table of summing-node error against output from the swing to that clip and solves each cycle's charge balance with it. The table starts from the linear error at the swing, because the deck's own 10 mV there put a step into the error that held a drifting state at the swing. The model then gives 61 cycles and a first zero at 92 at tt, with SNDR at -6 dBFS unchanged.

Verilator drew other noise than Icarus
   After the error tables were added, the Verilator build of the model drew other noise values than Icarus for the same seeds, while the noiseless states agreed. Verilator took the four seed variables, which only ``$dist_normal`` updates, for unused. They are now marked ``public_flat_rw``, and both simulators again give the same bits.

Model bench out of time in CI
   The first clean-clone CI run of the model bench with the gain benches and the noise comparison (commit 6a50087) took 8.9 minutes at tt and 9.4 at ss_cold, beside seven whole-modulator transients, and was stopped at its 10-minute time-out at ff_hot while writing its last noise record. Every model row at ff_hot gave no value, and the folding-source fault could not be judged. The block simulations alone took about 5 minutes there against under 3 outside CI. The bench's time-out is now 20 minutes.

Model noise in the state comparison
   With its noise sources on, the model's random walk alone gave 4.46 mV rms between model and transistors, ten times the noiseless figure. The transistor transient has no noise, so the comparison runs the model with its noise off, and the noise is judged separately against the noise estimate.

Layout
------

Devices placed off target
   The kit's ``mos_draw`` centres the whole drawn device, poly contacts included, on the box and not the gate, so the first switch overlapped its two transistors. The script now measures each device's diffusion box and places it by that centre.

Switch n-well notch
   The generator's PFET well reaches 0.31 um past the p diffusion, not 0.18 um, so it leaked below the drawn well of the switch cell. Abutting switches then broke nwell.2a and the NFET sat 0.21 um from the well. The well now starts 0.31 um below the p diffusion and the NFET moved down.

MIM capacitors 1 um apart
   Units 1 um apart broke capm.2b (1.2 um between bottom plates) and capm.11 (1.34 um to unrelated metal 3). The gap is now 1.5 um. Magic also refuses a via4 on a MIM contact ("MiM cap contacts are not stackable"), so the top plates are tapped from metal 4 tabs beside each unit.

Summing nodes 32 fF apart
   The first array pattern gave sump six metal 5 tracks and sumn four, so the two summing nodes were 250.6 and 218.2 fF in the extraction. The pattern now gives each of CI1's halves three slots per column, and the two nodes are 289.2 and 291.3 fF.

Paint landed in a child cell
   After ``getcell`` the new instance stays selected, so a later ``cellname list self`` returned the child and paint and labels went into ``gwasd2_switch``. The script clears the selection and selects the top cell before reading the parent.

Switches overlapped at half pitch
   A row of switches placed at half the cell width shorted vinn to the references and VCM, with diffusion and contact errors. The pitch is now the cell width.

Metal 3 notches between via pads
   Two 0.5 um via pads 0.6 um apart joined by a 0.3 um jog left a 0.1 um notch (met3.2), and one jog drawn on the wrong side of its pad opened sump. Jogs are now 0.5 um wide and cover both pads.


Simulation
----------

Signed-off solver settings off a tight reference
   The whole-modulator deck of 8b2e18c ran Gear at the default ``reltol`` of 1e-3 with a step limit of a hundredth of a period. Judged on the loop opened at the DAC gates (``make cost-study``, +0.2 V), its states differed from a reference run of ``reltol=1e-4`` and a 400th of a period by 0.101 mV rms in x1 at tt in mode L and 0.129 mV in x2 at ss_cold, against 0.1 mV, and the fitted input offsets reached 10.3 uV at the first integrator and 86 uV at the second, against 10 uV. Newton's tolerance is ``reltol`` times the node voltage, about 0.9 mV on nodes at VCM, and the charge that each phase moves is only as good as that. KLU alone and coarser step limits were no better. The deck now runs ``reltol=1e-4`` with KLU and ``trtol`` raised from 7 to 70, which keeps the truncation-error control of the old setting, so the timepoints stay as they were while each one is converged ten times tighter. That setting came within 0.065 mV rms and 4.7 uV at the first integrator at tt and ss_cold in mode L and at tt in mode H, and took 7 % less CPU than the signed-off setting on the same open-loop deck. Its offset at the second integrator was still 10.6 to 38.8 uV, and the reference itself differs from a run of ``reltol=1e-5`` and an 800th of a period by 6.0 uV there and by 0.053 mV rms in x2, so that bound is not met by any setting tried and stays in ``signoff/pending``.

One DAC step gained at the start of a phase 1 in the open loop
   In several open-loop runs x1 gained one whole DAC step, 0.16 V at tt and 0.18 V at ff_hot, at the clock edge that starts phase 1, with the DAC gates, p2d and the recorded bit the same as in the run without it (at tt in mode L under KLU with a 25th of a period, and under ``reltol=1e-4`` with ``trtol`` 35). Every setting at ff_hot took such a step at cycle 9, the reference included, while the closed-loop run that recorded the bits did not, and x2 then ran into the rails at -1.6 V, where the fitted drift no longer applies, so the study judges no setting at ff_hot. The step depends on the setting and the corner, not on the bits, and its cause was not found. A closed loop would correct such a step within a few cycles without a trace in any figure, which is why the settings are judged open-loop.

Merged fingers moved six decisions
   The closed-loop transient at tt, mode L, +0.2 V took the same 218 decisions on Magic's fingers and on the merged netlist, then six differed from cycle 219 on, where x2 was within 3 mV of zero, with the same density. With the loop opened on the same bits the two netlists differ by 0.034 mV rms in x1 and 0.119 mV in x2, with fitted offsets of 2.1 and -30.5 uV, which is within the spread between solver settings, and the offset deck with mismatch off gives the same offset within 0.5 uV and the same common mode within 0.024 mV. The noise estimate did move: at ff_hot in mode L the sampled wideband term rose from 6.86 to 7.22 uV on the merged netlist, with the same in-band term, and the estimate from 15.36 to 15.53 uV. Its cause in the device models was not looked into.
