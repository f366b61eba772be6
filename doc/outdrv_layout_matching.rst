Output driver substrate ties and matching
=========================================

The npn13G2 cell of the kit carries a p+ ring with no contact, and Magic joins the substrate to vss,
so LVS cannot see a missing tie. alnis_outdrv therefore draws contacted ties of its own: the ring
around the block and six rows of ties across the array, one above and one below each pair of
device rows. Each row is a strip of Activ and pSD with one row of contacts and a Metal1 strip that
runs out to the ring on both sides. A row lies only where no stub crosses its channel, between a
collector group and a vbn bus or between a degeneration half and a pair channel, and the two rows
that the vbn track crosses leave a 2 um gap in their Metal1 on the centre line. Two of the rows lie
between the pair rows and the tail rows, one above the pair and one below it.

Distances
---------

`python3 tools/tie_distance.py build/gds/alnis_outdrv.gds` on commit 8767dfd measures, for every
npn13G2 including the dummies, the distance to the nearest tie contact drawn in the top cell.

.. list-table::
   :header-rows: 1

   * - Device row
     - Devices
     - Largest from the outline
     - Largest from the emitter
   * - upper tails, top row
     - 10
     - 2.99 um
     - 6.32 um
   * - upper tails, second row
     - 10
     - 2.99 um
     - 6.32 um
   * - upper pair row, with its dummies
     - 12
     - 4.94 um
     - 8.27 um
   * - lower pair row, with its dummies
     - 12
     - 4.94 um
     - 8.27 um
   * - lower tails, first row
     - 10
     - 2.99 um
     - 6.32 um
   * - lower tails, bottom row
     - 10
     - 2.99 um
     - 6.32 um

The largest distance is 8.27 um, from the emitter of a pair device to the tie row beyond its base
channel.

Dummies and symmetry
--------------------

Each pair row ends in a dummy on both sides, whose base, emitter and collector are shorted in
Metal1 and taken to the nearest tie row, so it carries no current. The schematic lists the four
dummies with every terminal on vss. The back-termination rppd lies one pitch further out to make
room, and the collector walls continue over the dummies on TopMetal1 alone.

The base, emitter and vbn wiring of the p side is the n side's mirror image about the centre line,
except for the collector buses of the tail rows. Their order is set by the checkerboard, and it is
flipped between the upper and the lower tails so that vbn's nearest collector bus is en in one half
and ep in the other.

The capacitances below are from the capacitance-only extraction of commit 8767dfd (`signoff extract
signoff/alnis_outdrv.toml`), the netlist that the sign-off simulations use.

.. list-table::
   :header-rows: 1

   * - Coupling
     - p side
     - n side
   * - vbn to the pair emitters (ep, en)
     - 12.15 fF
     - 12.17 fF
   * - pair base to pair emitter (ip to ep, in to en)
     - 10.88 fF
     - 10.92 fF
   * - pair base to the other emitter (ip to en, in to ep)
     - 3.56 fF
     - 3.59 fF
   * - vbn to the tail emitters (tep, ten)
     - 39.59 fF
     - 40.18 fF
   * - output, total (outp, outn)
     - 37.0 fF
     - 38.9 fF
   * - output to vss
     - 22.2 fF
     - 24.1 fF

Before the collector buses were flipped (commit e2c1ced), vbn coupled 10.7 fF to ep and 13.6 fF to
en. The outputs differ by 1.9 fF, which is the bridge that takes outn under outp in the middle band.
outp and outn couple 2.8 fF to each other.
