Ladder re-centring
==================

The ladder's frequency scale is the one parameter of `tools/ladder_values.py --scale S --write`,
which writes the coil's self inductances, C1 to C7 and the drawn capacitor sides. Every self
inductance and capacitor goes as 1/S, so the scale moves the bandwidth in proportion and leaves
the response's shape. The bandwidth aim is 6.5 to 8.5 GHz at every corner, inside the 6 to 9 GHz
limits.

Choice of scale
---------------

The bandwidth below is that of the ac bench against the `.dc` gain, from `signoff sim` of a copy of
signoff/alnis.toml with the ladder as schematic (the output driver and bias block extracted), with
R_CM at 45 ohm and no bleeder.

.. list-table::
   :header-rows: 1

   * - Scale
     - Commit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - 1.14
     - c2391f4
     - 6.704 GHz
     - 6.404 GHz
     - 6.497 GHz
     - 6.683 GHz
     - 6.970 GHz
   * - 1.20
     - b73823d
     - 7.054 GHz
     - 6.764 GHz
     - 6.845 GHz
     - 7.021 GHz
     - 7.327 GHz

At 1.14 the two slow corners lay below 6.5 GHz. The lowest corner is slow_hot, 8% below fast_hot,
so 1.20 was taken to put slow_hot about 4% above 6.5 GHz, which leaves room for the extracted
wiring and the stages that are still changing. To repeat it at integration, pick S so that the
lowest corner sits 3 to 4% above 6.5 GHz: S_new = S x 1.035 x 6.5 GHz / bw_min.

Node capacitance
----------------

Each capacitor gives up what its node already carries: the stage capacitance that C1 and C7 absorb
(c1_absorbed 18 fF, c7_absorbed 105 fF), the terminations' own capacitance (cterm), the damping
rsil's own (cr5) and the extracted wiring (cw1 to cw7). The cap bench of signoff/alnis_ladder.toml
drives each pair of ladder nodes differentially at 1 GHz with every other node held, and reads each
node with every coupling counted to ground. cterm is the bench's term_ff, and each wiring value is
the node in the extracted run less the node in the schematic run. With cterm 12.48 fF, cw1 5.96 fF,
cw3 2.94 fF, cw5 13.10 fF, cw7 12.74 fF and cr5 1.28 fF, the drawn sides are 1.30, 10.99, 13.93 and
21.10 um.

`signoff sim signoff/alnis_ladder.toml cap --corner tt` on commit 0d791b3, extracted layout (a1 and
a7 with their absorbed stage capacitance added):

.. list-table::
   :header-rows: 1

   * - Node
     - Target (fF)
     - Extracted (fF)
     - Error
   * - a1
     - 39.2
     - 39.18
     - -0.04%
   * - a3
     - 185.8
     - 185.71
     - -0.05%
   * - a5 with d5
     - 307.5
     - 307.81
     - +0.10%
   * - a7
     - 801.7
     - 801.68
     - -0.00%

Against the values before this work, the 16 x 16 stack and TopMetal1 strap onto C5 raised the C5
branch's wiring from 8.39 fF to 13.10 fF, the 6 x 20 stack and taller strap onto C7 raised cw7 from
11.51 fF to 12.74 fF, and the 8.5 um terminations raised cterm from 11.14 fF to 12.48 fF.

Channel at five corners
-----------------------

With the bleeder restored, the resistor lengths centred on the RC extraction and the capacitors
re-balanced, the scale stays at 1.20. `signoff sim signoff/alnis.toml ac step --corner C` on commit
0d791b3, with the ladder, output driver and bias block extracted from `make layout` (capacitance
only) and the input buffer, pre-driver and coil as schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - bw
     - atten20
     - overshoot
     - undershoot
   * - tt
     - 7.062 GHz
     - 20.59 dB
     - 0.076%
     - 0.617%
   * - slow_hot
     - 6.784 GHz
     - 24.16 dB
     - 0.034%
     - 0.515%
   * - slow_cold
     - 6.869 GHz
     - 23.18 dB
     - 0.077%
     - 0.645%
   * - fast_cold
     - 7.002 GHz
     - 17.52 dB
     - 1.734%
     - 0.692%
   * - fast_hot
     - 7.318 GHz
     - 18.33 dB
     - 0.452%
     - 0.560%

Every corner lies within the 6.5 to 8.5 GHz aim, the lowest (slow_hot) 4.4% above 6.5 GHz. The
sign-off runs simulate the drawn resistors without their wiring, so R_CM, the bleeder and the
damping rsil are 1.3 to 12.5% below the values that the RC extraction gives them. With the ladder
RC-extracted the bandwidth is 1.3 to 1.8% lower, from 6.660 GHz at slow_hot to 7.223 GHz at
fast_hot (Ladder RC extraction), still inside the aim.
