Supply power read during start-up
=================================

The first power bench averaged the supply power from 3 ns to 15.7 ns after a 1 ns supply ramp, and
printed 139.6 mW at typical. The channel had not reached its current by then. The window from 3 to
6 ns read 121 mW and the window from 30 to 60 ns read 146.4 mW, so the printed figure was 7 mW low.

Two effects set the start-up. Every npn13G2 self-heats with a time constant near 5 ns (Nx = 1: about
11 kK/W and 0.43 pJ/K), and as the devices warm their Vbe falls and the supply current creeps up
for several time constants. The bias loop also starts on the fallback reference, whose base node is
fed through 300 kohm. Without a speed-up capacitor across that resistor the fallback device could
not follow vbn, both helpers drove vbn at once, and the supply current overshot to 89 mA for about
4 ns before falling back through 42 mA to its 60.8 mA (dev run at typical on the design before the
capacitor). With the capacitor the current rises to the fallback level, then to its final value by
about 8 ns, and creeps up the last 0.5% thermally over the next 20 ns.

The bench now runs four PRBS7 periods (50.8 ns) and averages the last two, from 25.4 ns. It prints
each period's power and their difference as settle_pct, held below 0.5% by the printed row
power_settled. The figures of the run that stands are in the README's table.
