Output driver emitter wiring
============================

Each pair emitter of alnis_outdrv reaches its side's emitter bus through a Metal2 jog. The buses and
the tail collector buses of each half of the array (above and below the middle band) are joined by
Metal4 trunks between the columns. The degeneration is drawn in two halves of 30 ohm each, one on
the centre line above the pair for the upper half of the array and one below it for the lower half.
Each half is reached from the centre trunks through pads stacked to Metal3 across the whole
resistor. The tails of each side share one tail rsil, which their emitters reach through a tail line
per row, a track at the edge and a feed across to the rsil.

Drawn or lumped
---------------

Magic writes each npn13G2 as a subcircuit with no terminal positions, so an RC extraction of the
whole block puts every terminal of a net on one node, the node of one device. For ep that device is
the lower-row pair device at x = 2.9 um. The 8.08 ohm that the RC extraction of commit 37c7d25 read
between ep and the degeneration rsil is that device's own path, applied to all 30 devices on ep.

The paths were read one device at a time. The layout script was run on a copy with every npn13G2
left out but one pair device and one tail device, the schematic reduced to match, and the copy
RC-extracted (`signoff extract` on a copy of `signoff/alnis_outdrv.toml` with `parasitics = "rc"`,
not committed). The two-point resistance of the extracted mesh was then taken between the device's
node and the resistor's terminal, all other terminals open. On commit 37c7d25, with the whole
degeneration above the pair, the upper-row pair devices read 3.32 to 3.54 ohm to the degeneration
rsil, and the lower-row device at x = 2.9 um read 8.08 ohm. The lower half of the pair reached the
degeneration only through the emitter links at the edge and the upper buses, so the 8 ohm is drawn,
for the lower five devices of each side, and lumping spread it to the upper five.

Part of every such figure belongs to the extraction rather than to the wiring. A test layout of one
npn13G2 whose emitter pad runs 7 um on Metal2 (1.56 um wide) and down 12 Via1 onto the head of a
2 by 10 um rsil reads 4.75 ohm between the device and the resistor terminal. By hand, with the
Process Specification's typical values (Metal2 88 mohm/sq, Via1 9 ohm each, section 2.13 and 2.14),
the cell's own 8 Via1 give 1.1 ohm and the strap and its vias about 1.1 ohm. Magic puts the device
terminal and the resistor terminal at single points, and this test shows about 2.5 ohm more than
the drawn metal and vias.

Degeneration in two halves
--------------------------

Commit d4943a2 splits the degeneration into two halves (rsil 3.5 by 3.765 um and rppd 10 by 0.5 um
each, 30.05 ohm at tt), one above the pair and one below, in the schematic and the layout script
alike. Each half carries the signal current of its own half of the array, and no pair device
reaches the degeneration through the edge links any longer.

The table gives each pair device's path through the mesh and both halves in parallel to an ideal
node on the other emitter net, less the 15.03 ohm of the halves themselves, from the one-device
extractions of commit 8767dfd (10 pair devices of each side). The p side's figures end on the rsil
heads (3.5 um) and the n side's on the rppd heads (10 um), whose terminals the extraction places
differently.

.. list-table::
   :header-rows: 1

   * - Pair devices
     - 37c7d25, to the rsil terminal
     - 8767dfd, through both halves
   * - p side, upper row
     - 3.32 to 3.54 ohm
     - 4.13 to 4.31 ohm
   * - p side, lower row
     - 8.08 ohm (one device)
     - 4.68 to 4.83 ohm
   * - n side, upper row
     - not run
     - 3.52 to 3.72 ohm
   * - n side, lower row
     - not run
     - 4.09 to 4.25 ohm

The spread within a side falls from about 4.7 ohm to 0.7 ohm. What is left is mostly the constant
part that the test layout above attributes to the extraction's point terminals and to the eight
Via1 of each cell, which lie in parallel over the ten devices of a side.

Tails
-----

The tail devices' paths to their rsil, from the same one-device extractions of commit 8767dfd
(all 40 devices), run from 3.20 to 5.41 ohm. The upper rows read about 1 ohm more than the lower
rows, which lie nearer the rsil, and within a row the device nearest its track reads about 1.1 ohm
less than the farthest. Twenty such paths in parallel come to 0.21 ohm on each side. The tails
were not redrawn with an rsil segment per device, and the tail rsil keeps its schematic length.

Series paths
------------

Two-point resistance of the RC-extracted mesh between the named nodes, all other terminals open,
from commit 8767dfd (`signoff extract` on a copy of `signoff/alnis_outdrv.toml` with
`parasitics = "rc"`, not committed). The resistor values are those of the kit's models at tt.

.. list-table::
   :header-rows: 1

   * - Path
     - Schematic value
     - RC-extracted
     - Share
   * - vcc pin to the back-termination rsil, each side
     - 50.72 ohm composite
     - 0.69 ohm
     - 1.4%
   * - rsil to rppd (bp, bn), each side
     - 50.72 ohm composite
     - 1.50 ohm
     - 3.0%
   * - rppd to the outp or outn pin
     - 50.72 ohm composite
     - 1.08 ohm
     - 2.1%
   * - pair device to the far emitter through the degeneration, per device
     - 15.03 ohm (two halves)
     - 3.52 to 4.83 ohm
     - 23 to 32%
   * - rsil to rppd within each degeneration half (dm, dl)
     - 30.05 ohm
     - 2.02 ohm
     - 6.7%
   * - tail device to the tail rsil, per device
     - 6.68 ohm (one side's 20 devices)
     - 3.20 to 5.41 ohm
     - 0.21 ohm in parallel, 3.1%
   * - tail rsil to the vss pin
     - 6.68 ohm
     - 0.54 and 0.57 ohm
     - 8.1 to 8.5%
   * - ep and en to the compensation rsil (lumped)
     - 558 ohm
     - 12.4 and 12.5 ohm
     - 2.2%
   * - compensation rsil to the top plates, zp and zn
     - 558 ohm
     - 9.6 ohm
     - 1.7%

The resistor lengths were not moved to centre these figures. The back-termination paths hold the
heads of 24 um wide resistors and their stacks, which by hand come to about 0.15 ohm a stack and
0.45 ohm for the edge strap, so the extracted 1.50 ohm of the bp link is mostly the extraction's
point terminals on 24 um heads. Shortening the resistors by the extracted figures would take the
drawn block below its schematic by up to 3 ohm a side, and it would move the sign-off simulations,
which extract capacitance only, by the same amount. The tail rsil to vss path and the dm link carry
the same reservation.

Not done
--------

- No per-device ballast segments. The pair's wiring is drawn in parallel with each device's own
  emitter resistance, and the tails' wiring is shared. A figure that every device's own path stays
  under 2% of its resistor is not met by the extraction, and is not separated from its point-terminal
  share except by the test layout above.
- The back-termination paths read 1.50 and 1.08 ohm extracted, above 1 ohm, though every stack and
  strap is under 1 ohm by hand.
