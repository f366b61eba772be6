Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked by reading and hand calculation. Each finding below gives the failing case, its
severity, the fix taken into the first cut and what covers it now. A second set of cases, also
found by reading, is listed after the first.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - One vbn feeds every sink at equal current density. With 0.1 V on every emitter rsil the
       follower sinks reach 1.69 V Vce at fast_hot, and with 0.55 V the pre-driver's tails have
       no headroom at slow_cold.
     - blocks the design
     - Every sink carries 0.1 V on its emitter rsil. The follower sinks take about 0.5 V more in
       a collector rsil.
     - row vce at every corner
   * - DR2
     - In the bias block the reference's Vce is two Vbe and the helper's is VCC - vbn, both above
       1.5 V. With no reference current vbn floats.
     - breaks vce
     - A diode in the reference's collector path, which holds its Vce at one Vbe at any
       current, a resistor in the helpers' collector and a pull-down on vbn. vbn is also held by
       the fallback reference of SR1.
     - row vce (bias devices are probed), rows iref_absent_vce and iref_fallback
   * - DR3
     - The pre-driver's Vce is the ladder level less VCC - 2Vbe. It reaches 1.56 V at fast_cold
       with a twice-nominal input and falls to 0.47 V at slow_hot.
     - breaks vce
     - Composite R_CM, a rated input of 300 to 500 mVppd, and the vce bench at 500 mVppd. The
       kit's Vbe at 0.75 mA moves only 0.1 V between -20 and 105 C (0.901 V at slow_cold,
       0.800 V at slow_hot), so a fixed ladder level of VCC - 0.8 V keeps the pre-driver between
       about 0.75 and 1.0 V, and no Vbe tracking is used.
     - row vce at every corner
   * - DR4
     - The HD3 budget had no basis. The chain reaches -37.5 to -38.5 dBc with a 37 ohm rsil
       back-termination at fast_cold.
     - breaks hd3
     - Output 2 x 15 mA and pre-driver 2 x 7.5 mA with the degeneration of the budget, and a
       low-TC back-termination.
     - row hd3 at every corner
   * - DR5
     - With rsil terminations and the output pole left out, the bandwidth at slow_hot is 5.5 to
       6.0 GHz and the overshoot at fast_cold is 2.4%.
     - breaks bw
     - Composite rsil and rppd terminations, and the ladder scaled about 1.2 in frequency and
       designed with the output pole.
     - rows bw, overshoot and undershoot at every corner
   * - DR6
     - The rl bench as planned kept the 100 ohm load and measured Zout // 100 ohm, so a perfect
       driver would read 9.5 dB.
     - breaks return_loss
     - The rl bench has no load but keeps the pad. The back-termination is composite.
     - row return_loss, and the pytest case with the load left in
   * - DR7
     - The noise budget left out rb and shot noise, which gives 528 to 603 uV at the hot corners
       with a 200 mVppd ladder swing.
     - breaks noise
     - A 300 mVppd ladder swing, five devices per follower side and eight in the pre-driver.
     - row noise at every corner
   * - DR8
     - Leaving out Lc3 and Lc5 is not caught by the undershoot row, because the bench's 20 ps
       edges filter the zeros that it adds.
     - blocks the faults check
     - The circuit fault is a reversed coil coupling. Leaving out the compensation becomes the
       fault that moves the model.
     - fault coil_dot_reversed; the model fault is not built yet
   * - DR9
     - A layout fault in the kind-models configuration has no DRC or LVS check to fail.
     - blocks the faults check
     - The layout fault belongs in the analog configuration of the drawn block.
     - not built yet (layout)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - With the supply on and no reference current, nothing conducts. The bias helper, the
       follower sinks and the output tails then see nearly their full collector voltage, up to
       2.5 V at fast_cold (iref_absent bench before the fix). The vce bench had the reference
       from the start and never reached this state.
     - breaks vce
     - A fallback reference fed from the supply through rsil holds the stages at about 40 to 80% of
       their current while iref is late or missing, and turns itself off once iref flows. The
       reference and the fallback each sit on a diode, so neither sees two Vbe.
     - bench iref_absent at every corner, rows iref_absent_vce and iref_fallback. The pre-driver
       pair then still reached 1.57 V during the supply ramp; a bleeder on the ladder level
       fixed that (pre-driver power-up note), and the row vce holds it at every corner.
