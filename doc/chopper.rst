Chopped first integrator
========================

With ``chop`` high, OTA1 is chopped at fs/2 in either mode. An input quad (``xchin``) sits between the
summing nodes and OTA1's gates, and an output quad (``xchout``) between OTA1's outputs and the
integrator's outputs, where CI1 and the second integrator connect. OTA1's CMFB senses its own outputs,
inside the output quad, so the common-mode loop does not see the chopping. With ``chop`` low both quads
rest in the direct state, so every locked row judges the circuit with the quads' series resistance in it.

Each position is four unit switches in parallel, 1.28 kohm at ss_cold. An input position is in series
with about 1.2 pF of OTA1's gate, and one unit alone would put that pole near OTA1's crossover.

``gwasd2_chop_clock`` divides p1d by two in a transmission-gate flip-flop, which is held at the direct
state while ``rst`` is high or ``chop`` is low. The state passes a delay line of three stages, and the
quads take their edges from its taps, so that within phase 1 the input quad opens first, the output quad
breaks and makes, and the input quad closes last. Each quad has its own pair of lines and complements, so
the non-overlap holds on the nmos and the pmos halves alike.

Offset injection budget
-----------------------

This budget was written before the 20 chopped offset seeds were run, and sets the bound of the row
``offset_chop``.

The alternating parts of OTA1's offset and of the quads' charge cancel over two cycles. What remains
per cycle is about (1 - alpha)(dQ12 + dQ34), where dQ12 and dQ34 are the injection mismatches of the
two pairs of input-quad positions that swap, and alpha is the share of the channel charge that goes to
the driven side. The input quad opens while the output quad still drives the outputs, so the summing
nodes see CI1 to a driven node, but OTA1's gates float. Alpha is therefore taken as 0.5.

The channel charge mismatch of a position follows from its gate capacitance and the kit's threshold
mismatch (``sw_mm_vth0`` in the kit's continuous mismatch models, scaled as 1/sqrt(w l) over the
position's total width). The gate oxide gives about 8.3 fF/um2.

.. list-table::
   :header-rows: 1

   * - Half of a position
     - Size (four units)
     - Channel capacitance
     - Kit constant
     - Threshold sigma
     - Charge sigma
   * - pfet_01v8_lvt
     - w 16 um, l 0.35 um
     - 46.5 fF
     - 10.89 mV um
     - 4.60 mV
     - 0.214 fC
   * - nfet_01v8_lvt
     - w 4 um, l 0.15 um
     - 5.0 fF
     - 5.456 mV um
     - 7.04 mV
     - 0.035 fC

A position then has a charge sigma of 0.217 fC, a pair of positions 0.307 fC, and the two pairs together
0.434 fC. With alpha at 0.5 the residual is 0.217 fC a cycle, which is 0.217 mV at the input with
Cs1 = 1 pF. Three sigma of the signed residual is 0.65 mV, and this is the bound of ``offset_chop`` for
every seed. The target of 0.3 mV would need about a fifth of the switch area, which the pole at OTA1's
gate does not allow, so it is kept as a stretch row.

Noise with chopping
-------------------

The noise deck holds both quads in the direct state and prints the chopped estimate beside the unchopped
one. It takes OTA1's input-referred density S(f) from the same ``.noise`` run at the odd multiples of fs/2
up to 79 fs/2, and replaces the band term by the band times (8/pi^2) times the sum of S(k fs/2)/k^2. The
weight of the higher terms goes to the last density, so a white density is unchanged. The kT/C term and
the sampled wideband term stay as they are, and the quads' own switches are inside the sampled term. Every
figure is an estimate.

.. list-table::
   :header-rows: 1

   * - Corner, mode L
     - band term
     - chopped band term
     - kT/C
     - sampled wideband
     - estimate
     - chopped estimate
   * - tt
     - 10.01 uV
     - 0.89 uV
     - 8.05 uV
     - 8.12 uV
     - 15.19 uV
     - 11.47 uV
   * - ss_cold
     - 10.20 uV
     - 0.83 uV
     - 6.94 uV
     - 7.46 uV
     - 14.42 uV
     - 10.22 uV
   * - ff_hot
     - 9.98 uV
     - 0.98 uV
     - 9.40 uV
     - 8.76 uV
     - 16.27 uV
     - 12.89 uV

The figures come from the noise deck at each corner in the CI run of commit a7ba9d2, with OTA1 and the core's wiring extracted. Chopping takes the band term from about 10 uV to under 1 uV at every corner. The input quad's positions add
their thermal noise to the summing nodes, and the sampled wideband term at ff_hot rose from 7.22 uV without
the quads to 8.76 uV with them, so the unchopped estimate rose from 15.53 to 16.27 uV there. The 10 uV
stretch row is out of reach with Cs1 = 1 pF. At ff_hot the kT/C and sampled terms alone give 12.85 uV,
and kT/C alone is 9.40 uV. The best corner is ss_cold at 10.22 uV, where both terms are lowest.

Offset with chopping
--------------------

The 20 chopped seeds at tt on the drawn core read 0.019 to 0.679 mV, with a signed mean of +0.294 mV and a
sigma of 0.158 mV (``signoff sim`` of the offset bench with ``chop`` = 1, on the tree of the chopper's
commit). The sigma lies inside the budget above, but the mean moves one seed past 0.65 mV, so
``offset_chop`` stays open. The mean is no offset of OTA1 and no charge of the switches. On the schematic,
with mismatch off, the chopped offset was +0.314 mV, and 2 mV added at OTA1's gate moved it by 2 uV, while
the same 2 mV moved the unchopped offset by 2.02 mV. Three units an input position gave +0.305 mV and two
units an output position +0.299 mV. With the bench's DAC pattern changed from +- to ++-- it fell to
0.002 mV, both chopped and unchopped. The offset bench's DAC alternates in step with the chopper, so the
mean is an fs/2 product of x1 and the chopping, which the bench reads as offset. In the loop the bits near
zero input hold much fs/2 content as well, so the product is real there. Its cause inside the integrator
was not found.

Residual at fs/2
----------------

With ``chop`` high, OTA1's offset and flicker noise reach x1 with the chopper's sign, which alternates every
cycle, so they leave the loop as a component of the bitstream at fs/2. Each stage of the sinc3 decimator
sums R consecutive samples, and R is even in both modes (256 and 128), so a component at fs/2 of any size
sums to zero in every word. In a 256-cycle transient that component cannot be told from the loop's own
pattern. In the runs at tt in mode L (cycles 33 to 256, bits as +1 and -1) the mean of the bits times
(-1)^n is 0.107 and 0.143 of full scale unchopped at +0.2 and -0.2 V (CI run of 5d6de07), and -0.018 and
-0.089 chopped (``signoff sim`` on the tree of the chopper's commit), against 0.004 of full scale for a
1.5 mV offset. The model shows what chopping does to the words' mean. With 8 mV of OTA1 offset in
``tests/test_model_chop.py``, the ones counted over cycles 33 to 256 are off by 2 to 3 unchopped and by 0
chopped.
