Headroom of the sinks and signal devices
========================================

The vce benches print the smallest collector-emitter voltage of every device group outside the
bias block over the pattern after power-up (vce_min_GROUP), and headroom_v, the smallest of them.
The row headroom holds headroom_v of the vce bench (500 mVppd at the pins) at every corner.

The limit comes from the knee bench, which sweeps the collector of one pre-driver tail (ten
npn13G2 on their shared emitter rsil, base on vbn from the bias block with 200 uA) from 0.1 to
1.2 V at each corner. It prints two readings.

.. list-table::
   :header-rows: 1

   * - corner
     - knee_v (1% below the current at 1 V)
     - knee_line_v (1% below the output slope)
     - output slope
   * - slow_cold
     - 0.684 V
     - 0.184 V
     - 4.6%/V
   * - slow_hot
     - 0.564 V
     - 0.228 V
     - 3.5%/V

The sink's current grows by 3.5 to 4.6% per volt above its knee (Early effect and self-heating),
so a current 1% below its value at 1 V is reached on that slope, 0.3 to 0.4 V before the device
leaves its active region, and says nothing of the headroom. At 0.35 V the slow_cold tail still
carries its full current within 0.02% of the line through its output slope, and it falls 3% below
that line at 0.16 V. The limit of the headroom row is therefore the largest knee_line_v over
the corners, 0.232 V at slow_hot in the run named in the README's table, rounded up to 0.24 V. Both readings are printed at every corner by the rows sink_knee and sink_knee_line,
which gate nothing. Note that a sink's output slope also modulates a split tail with the emitter's
swing, but equally at every collector voltage above the knee, so headroom does not change it.

The figures in the table above are from the knee bench on the schematic of an earlier state of the
bias block (signoff sim at slow_cold and slow_hot, 2026-12-25); the figures of the run that stands
are in the README's table (rows sink_knee and sink_knee_line).
