Ladder re-centring
==================

The ladder's frequency scale is the one parameter of `tools/ladder_values.py --scale S --write`,
which writes the coil's self inductances, C1 to C7 and the drawn capacitor sides. Every self
inductance and capacitor goes as 1/S, so the scale moves the bandwidth in proportion and leaves
the response's shape.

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
wiring and the stages that are still changing. With the ladder extracted as well
(`signoff sim signoff/alnis.toml ac step --corner slow_hot,fast_cold` on b73823d) the bandwidth
reads 6.745 GHz at slow_hot and 7.024 GHz at fast_cold, atten20 24.46 and 17.87 dB, overshoot
0.036% and 1.641%, undershoot 0.505% and 0.682%. To repeat it at integration, pick S so that the
lowest corner sits 3 to 4% above 6.5 GHz: S_new = S x 1.035 x 6.5 GHz / bw_min.
