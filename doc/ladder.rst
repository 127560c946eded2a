=========================
LISFA ladder resistance
=========================

1 Result
========

The flash ladder ``lisfa_ladder`` has sixteen res_high_po segments, each a
2.85 µm wide body of 3.13 µm between two contact heads. The table below
compares one segment after extraction with the hand figure. The extracted
figures come from ``make check-ladder`` on the netlist that
``signoff run signoff/lisfa_sky130.toml`` extracted with ``parasitics =
"rc"``, simulated in ngspice at tt and 27 °C with 1 V across the string.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - ohm
     - source
   * - body, 325 Ω/sq × 3.13/2.85 squares
     - 356.9
     - hand
   * - contact heads, 345.8 Ω·µm / (2.85 + 0.156) µm
     - 115.0
     - hand, head term of the kit's model card
   * - segment
     - 472.0
     - hand
   * - segment, lowest and highest of sixteen
     - 511.1 to 511.2
     - extracted, tt
   * - difference
     - +8.3 %
     - limit ±10 %

2 Difference
============

Most of the difference is known. The kit's model lengthens the body by
0.247 µm, about 28 Ω at 325 Ω/sq, which the drawn squares leave out. The
extracted netlist adds the met1 straps between the heads and the tap labels,
about 11 Ω a segment. The whole string is 8.18 kΩ at tt, close to the
8 kΩ of the plan.
