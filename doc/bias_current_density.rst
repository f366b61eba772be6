Bias block current density
==========================

Every element of layout/alnis_bias.py that carries more than 0.1 mA is held here to the kit's
ratings as the output driver's current density record reads them: Metal1 1 mA/um, Metal2 to
Metal5 2 mA/um, Via1 to Via4 0.4 mA each, TopVia1 1.4 mA each, rppd 1.2 mA/um of width, and a
resistor head no stronger than the Metal1 that feeds it (its width less 0.04 um). The currents are
the largest over the five corners with 200 uA into iref, from ``signoff sim`` of a copy of the
channel bench in which each resistor of alnis_bias carries a 0 V source (schematic, commit
0c0a6a0).

.. list-table::
   :header-rows: 1

   * - element
     - drawn
     - current, worst corner
     - rating
   * - helper collector rppd xrhc
     - 2 um, heads 1.96 um of Metal1
     - 1.31 mA, fast_hot
     - 1.96 mA (head)
   * - helper bleeder xrck
     - 2 um
     - 0.81 mA, fast_cold
     - 1.96 mA (head)
   * - reference and fallback emitter rsil
     - 2 um, heads 1.96 um of Metal1
     - 0.79 mA, fast_hot
     - 1.96 mA (head)
   * - emitter rsil to the vss bus
     - 30 Via1 below, 12 x 12 cuts a level and 5 x 5 TopVia1 above
     - 0.79 mA
     - 12 mA
   * - fallback feed xrfb and collector rppd xrc
     - 1 um
     - 0.54 mA, fast_hot
     - 0.96 mA (head)
   * - vcc and vss tracks
     - 2 um of Metal3
     - 2.9 mA, fast_hot
     - 4 mA
   * - k and chelp tracks
     - 1.2 um of Metal3
     - 1.0 and 1.31 mA
     - 2.4 mA
   * - other tracks
     - 0.6 um of Metal3
     - 0.79 mA (eref)
     - 1.2 mA
   * - via stacks on a device or resistor
     - 2 x 2 cuts a level
     - 1.31 mA (xrhc)
     - 1.6 mA
   * - pin via stacks, and the vss track's stack to its TopMetal1 strap
     - 4 x 4 cuts a level, 2 x 2 TopVia1
     - 2.9 mA
     - 5.6 mA (TopVia1)
   * - diode-connected collector diodes
     - Metal1 strips on both sides, 0.75 um
     - 0.33 mA each
     - 0.75 mA

Transients at power-up are not counted.
