Offset sources
==============

The first integrator's offset at tt, on the extracted core, splits into the device groups below. Every figure is an estimate from ``python3 -m study.offset_sources`` (``make offset-sources``), run on commit 6e96f55 with the merged-finger netlists of ``make merged``. The study runs ``benches/offset.sp`` with mismatch off, once as it is and once for each MOSFET of the integrator with that device's threshold (``delvto``) moved by twice its sigma in the kit's combined models, the models that the benches load. Each device's sigma contribution is its offset change per volt of threshold times that sigma, and a group's is the root sum of squares of its devices'. The capacitors were moved by 1 % for all units between the same two nets. The clock, the bias block and the bench's own load switches and capacitors were not shifted one by one, but run together with the draws of seeds 1, 2 and 3.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma contribution
     - Share of variance
   * - input pair
     - x0, x15, 240 um by 1 um lvt PMOS
     - 0.962 mV
     - 66.9 %
   * - NMOS folding sources
     - x5, x7, 8.01 um by 6 um
     - 0.534 mV
     - 20.6 %
   * - PMOS sources
     - x10, x83, 32 um by 4 um lvt PMOS
     - 0.388 mV
     - 10.8 %
   * - cascodes
     - x58, x62 (NMOS), x2, x111 (PMOS)
     - 0.126 mV
     - 1.1 %
   * - integrator switches, charge injection
     - 26 input, top-plate, DAC and reset devices
     - 0.088 mV
     - 0.6 %
   * - CMFB switches and reference
     - 16 refresh switches, x85, x99, x158
     - 0.006 mV
     - under 0.01 %
   * - tail and bias
     - x50, x42, x4, x121, x131, x181
     - 0.002 mV
     - under 0.01 %
   * - capacitors
     - Cs1, CI1, CMFB sense and refresh units
     - 0.002 mV
     - under 0.01 %
   * - clock, bias block and bench load
     - 93 devices
     - 0.012 mV (0.007 to 0.051 mV at 95 %, from 3 draws)
     - 0.01 %
   * - total
     -
     - 1.177 mV
     - 100 %

The switch term is almost all from the PMOS halves of the four top-plate switches (x33, x70, x112, x183, about 0.043 mV each). The input pair gave the same sensitivity within 0.2 % for a shift of minus two sigma, so the shifts are linear at this size.

The same run checks the estimate against the offset row's 20 seeds, run for the study through ``signoff sim signoff/gwasd2.toml offset --corner tt --samples 20`` on the extracted core. Each seed's own threshold and capacitance draws, printed from the seed's deck, through the sensitivities predict that seed's offset within 0.030 mV (0.015 mV rms), over a spread of -3.52 to +3.40 mV. The draws have an rms of 1.026 of the sigmas that the study takes from the kit's model files. Within the sensitivity method, the shares therefore hold to about 1 %.

These 20 seeds give a sigma of 1.728 mV (1.31 to 2.53 mV at 95 %), not the 1.49 mV of commit 7654ff2, because the merged netlist draws other values for each seed. The estimate of 1.177 mV lies below that interval. The seeds' input-pair draws differ by 1.52 mV rms against 0.99 mV expected, and the pair's part of these seeds' offsets has a sigma of 1.43 mV against the expected 0.96 mV. The other groups' parts are near their expected values (folding sources 0.49 mV, PMOS sources 0.41 mV, cascodes 0.15 mV).

The folding sources give 0.78 mV of offset per mV of threshold in the transient, although the operating point at the start of the same deck gives them 21.8 uS against 87.8 uS for an input device, a ratio of 0.25. The earlier budget took the ratio and so put this group at 0.15 mV. The PMOS sources and the input pair agree with their gm ratios (0.28 against 0.31, and 0.97). Why the folding sources do not was not looked into. A gm ratio is therefore not a sound sensitivity for them, and every figure above comes from the transient.

Restated budget
---------------

For the offset section of the datasheet:

   Threshold sensitivities taken from the offset deck on the extracted core, with the kit's mismatch sigmas for each device's geometry, put the expected sigma of the signed offset at 1.18 mV at tt (``make offset-sources`` on commit 6e96f55, an estimate). The input pair gives 0.96 mV, the NMOS folding sources 0.53 mV, the PMOS sources 0.39 mV, the cascodes 0.13 mV and the switches' charge injection 0.09 mV, and every other device of the integrator, clock and bias less than 0.02 mV. The folding sources move the offset by 0.78 mV per mV of threshold in the transient, three times their gm ratio at the deck's operating point, and the earlier budget of 1.09 mV took that ratio. The 20 seeds of the offset row on the merged netlist give 1.73 mV, and their offsets follow from their own draws through these sensitivities within 0.03 mV. The difference from 1.18 mV lies in those seeds' input-pair draws, whose spread is 1.5 times the expected one.

Runs
----

The seeds took 1,116 s of CPU (``signoff sim``, three at a time), and the study's 75 transients 4,955 s, about 66 s each. Its 21 short decks that print the instance values took about 1 s each. ``build/study/offset_sources/table.md`` holds every device's row.
