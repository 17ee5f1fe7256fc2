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
