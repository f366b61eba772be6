Output driver wiring resistance
===============================

An RC extraction of alnis_outdrv reads about 8 ohm between each emitter node and the 15 ohm
degeneration and 3 to 4 ohm in series with each tail rsil. Most of that is how Magic lumps the
device terminals, not drawn resistance.

The extraction was run on a copy of `signoff/alnis_outdrv.toml` with `parasitics = "rc"` on the
cell (`signoff extract`, not committed), on commits b51d7c7 and 37c7d25, whose emitter wiring is
the same. Magic writes each npn13G2 as a subcircuit device with no terminal positions, so
extresist cannot give a device its own node. Every terminal of a net sits on the net's one
reference node, which is the net's first tile: all 30 devices on en (10 pair emitters, 20 tail
collectors) share the node en at (-26.1, -72.6) um, and all 20 tails of a side share tep or ten.
The reduced mesh then joins that one point to the resistor terminal through the whole array, as
if every device's current entered there. In the drawn block each device reaches the resistor
through its own jog, bus and trunk, and these paths are in parallel.

The 8 ohm is therefore a figure of the extraction, and a simulation of that netlist (56.3 mA and
0.95 dB at tt, against 64.3 mA and 5.14 dB) does not describe the drawn block. The drawn paths
have not been checked by another extraction, and the emitter side has not been redrawn with
ballast segments, so a figure that each device's path stays under 2% of its resistor is still
missing.

Series paths
------------

Two-point resistance of the extracted mesh between the nodes named, all other device terminals
open, from the extraction of commit 37c7d25. The lumped rows carry the reservation above.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistor (schematic)
     - Extracted series resistance
     - Share
   * - ep node to degeneration rsil (lumped)
     - 15 ohm composite
     - 8.08 ohm
     - 54%
   * - en node to degeneration rppd (lumped)
     - 15 ohm composite
     - 7.95 ohm
     - 53%
   * - degeneration rsil to rppd (dm)
     - 15 ohm composite
     - 1.01 ohm
     - 6.7%
   * - tep node to tail rsil (lumped)
     - 6.7 ohm
     - 3.19 ohm
     - 48%
   * - ten node to tail rsil (lumped)
     - 6.7 ohm
     - 4.34 ohm
     - 65%
   * - vcc pin to back-termination rsil, each side
     - 50.7 ohm composite
     - 0.72 ohm
     - 1.4%
   * - bp, rsil to rppd, each side
     - 50.7 ohm composite
     - 1.64 ohm
     - 3.2%
   * - rppd to the outp or outn label
     - 50.7 ohm composite
     - 0.77 ohm
     - 1.5%
   * - ep to the compensation rsil (lumped)
     - 630 ohm
     - 12.0 ohm
     - 1.9%
   * - en to the compensation rsil (lumped)
     - 630 ohm
     - 12.3 ohm
     - 2.0%
   * - compensation rsil to top plate, zp or zn
     - 630 ohm
     - 9.6 ohm
     - 1.5%

Each back-termination carries 3.1 ohm of wiring in all (6%), above the 2% that the plan allows,
from the stacks at the heads of the rsil and rppd and the edge strap. That is not repaired yet.
The dm link between the two parts of the degeneration is drawn wiring (Metal1 between the heads)
and also exceeds 2%.
