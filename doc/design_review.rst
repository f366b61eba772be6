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

Review of the first cut
-----------------------

The landed first cut (schematic, every locked row met at five corners) was read as netlists and
waveforms, and its benches were run again on a copy at the corners named in each case. The table
gives each failing case, the fix now in the design and the run or row that covers it. Figures of
the runs that stand are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - The power bench averaged from 3 ns while the channel still started: 121 mW from 3 to 6 ns,
       146.4 mW from 30 to 60 ns at tt, so 139.6 mW was printed.
     - wrong figure
     - The bench averages the last two of four PRBS7 periods and prints each period and their
       difference (power window note).
     - row power, printed row power_settled
   * - FC2
     - The smallest Vce after power-up was 0.35 V on the pre-driver tails at slow_cold and on the
       output tails and follower sinks at slow_hot, and only the largest Vce was printed.
     - thin margin
     - Every vce bench prints the smallest Vce of each device group and headroom_v. The limit
       comes from the knee bench. Read 1% below the current at 1 V, the knee falls on the sink's
       4%/V output slope at 0.56 to 0.68 V, so the limit is taken 1% below that slope, 0.23 V
       (headroom note), and the largest line reading over the corners, 0.232 V, sets the limit at
       0.24 V. The follower sinks now take their excess voltage in diodes (FC4).
     - row headroom at every corner, printed rows sink_knee and sink_knee_line
   * - FC3
     - Self-heating gives a 0.4 dB doublet, and the ac bench took its reference at 10 MHz, inside
       it.
     - reference neither DC nor mid-band
     - The ac bench sweeps from 10 kHz and prints doublet_db. A new steplong bench prints the
       tail from 0.3 ns to 20 ns after a held edge. Runs with self-heating off per block show the
       cause (thermal tail note).
     - printed rows doublet and thermal_tail
   * - FC4
     - The largest Vce was 1.477 V at slow_cold and 1.443 V with iref absent.
     - thin margin
     - The bleeder on the ladder level carries 7.4 mA instead of 5 mA, with R_CM at 28.6 ohm, so
       the pre-driver's power-up peak is lower. The follower sinks take their excess in five
       diode-connected devices instead of rsil, which holds their Vce on the fallback reference
       at fast_hot. The aim of 50 mV below 1.5 V is met by the vce row (1.447 V at slow_cold) but
       missed by 38 mV in vce_edge5 at slow_cold (1.462 V) and by 2 mV in iref_absent_vce at
       fast_hot (1.452 V). DC1, DC2 and DC5 close both, and in the run on commit 093f043 the
       largest is 1.444 V (vce_edge5 at slow_cold).
     - rows vce, vce_edge5, vce_ramp200n, vce_ramp1u, vce_noiref and its variants, iref_absent_vce
   * - FC5
     - `signoff sim` typed in a fresh shell failed with ModuleNotFoundError.
     - usability
     - `make sim BENCH=... CORNER=...` builds the environment and runs one bench at one corner.
     - README
   * - FC6
     - At 300 mVppd at the pins the eye was 372.6 mV at slow_hot, because the channel was short of
       gain.
     - breaks the rated input
     - The pre-driver's degeneration went from 48 to 40 ohm (about 1 dB). The vce benches size
       their source from the pins' own divider at the corner, and prbs_min runs 300 mVppd at the
       pins (minimum input note).
     - row eye_min at every corner, rows hd3 and vce
   * - FC7
     - ngspice stopped with 'Timestep too small' on the bias helper or the fallback device in
       neighbours of passing runs, and the fallback device sat in deep saturation.
     - evidence one step from void
     - The fallback device has a 300 kohm base resistor with a speed-up capacitor, so it holds
       0.3 V or more of Vce with iref present. The reference device has a 10 kohm base resistor
       that keeps it out of deep saturation while iref is absent. The ramped benches drive iref
       from a source that loses its current within 0.2 V of VCC, as a real mirror does (fallback
       saturation note).
     - the vce variants at every corner with iref present and absent
   * - FC8
     - With 5 ps input edges the overshoot was 1.89% and the undershoot 1.40% at fast_cold.
     - hidden by 20 ps edges
     - The README states the 20 ps edge of the rows, and step_edge5 prints the step figures at
       5 ps edges.
     - printed rows overshoot_edge5 and undershoot_edge5
   * - FC9
     - Offset sigma at tt splits into 7.3 mV from the pre-driver and ladder, 5.7 mV from the output
       driver and 4.3 mV from the follower.
     - reported figure
     - The split is made again from 20 samples with one block's mismatch at a time, and the README
       gives it with a decision on the tails (offset split record).
     - make offset-split
   * - FC10
     - The bleeder spends 13 mW on a power-up transient of the pre-driver.
     - fix at the wrong depth
     - Kept, and made larger, for the reason and run in the pre-driver power-up note.
     - rows vce and vce_noiref

Repairs after the drawn core
----------------------------

The corners work left some figures short of their aim, and the layout work left finds in files that
its helpers could not touch. Each case below was run again on the drawn core (the three drawn
blocks extracted) with `signoff sim` at the corner named. The figures of the runs that stand are
in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DC1
     - Without rshunt in the options, iref_absent read 1.468 V at fast_hot on the base-current
       helper, 5 ns into the removal of iref, when both helpers are briefly off.
     - thin margin, hidden by a simulation option
     - A 20 um by 20 um capacitor across the helper's collector resistor holds chelp. Put to
       ground first, it saturated the helper on the supply ramp, and vce_edge5 at slow_hot stopped
       with a timestep too small, so it sits on vcc. iref_absent read 1.381 V with rshunt and
       1.389 V without it at fast_hot (helper handover note, with the runs without rshunt), and
       1.394 V with rshunt in the run on commit 093f043, after DC9.
     - row iref_absent_vce
   * - DC2
     - vce_noiref_ramp200n read 1.450 V at fast_hot on the output tails, whose Vce rises as the
       fallback current falls.
     - thin margin
     - A fallback feed of 1000 um instead of 1250 um read 1.390 V, but left the operating point
       at fast_cold to ngspice's transient fallback (fallback feed note), so the feed stays at
       1250 um. The larger bleeder of DC5 lowers the tails' Vce with iref absent too, and the row
       read 1.392 V at fast_hot, and 1.405 V in the run on commit 093f043, after DC9.
     - rows vce_noiref_ramp200n, iref_fallback
   * - DC3
     - At the crossings of slow transistors with fast passives the eye at 300 mVppd at the pins
       read 386.9 mV (sx_cold) and 395.8 mV (sx_hot).
     - row missed at a crossing
     - The pre-driver's degeneration is 37 ohm instead of 40 ohm (0.6 dB). The crossing run on
       commit 64815ee reads prbs_min 402.7 mV at sx_cold and 414.2 mV at sx_hot, and hd3
       -41.3 dBc at sx_cold (crossings record).
     - make crossings, rows eye_min, hd3, noise
   * - DC4
     - The bias block's driver current read 33.06 mA at fx_hot against its 27 to 33 mA row.
     - row missed at a crossing
     - The reference's emitter rsil is 109.5 um instead of 110 um. With 109 um the mirror bench
       read 32.75 mA at fx_hot and, once the fallback feed was back at 1250 um, 26.96 mA at
       sx_cold. With 109.5 um the crossing run on commit 64815ee reads 32.85 mA and 27.08 mA,
       inside the window by 0.15 and 0.08 mA. The spread over the crossings (about 19%) takes nearly the whole window, because the
       reference runs at a quarter of the sinks' current density and its Vbe gap over the emitter
       rsil moves with the rsil corner.
     - make crossings, row idrv of the bias block
   * - DC5
     - vce_edge5 read 1.462 V at slow_cold on the pre-driver pair during the supply ramp, 38 mV
       short of the 50 mV aim.
     - thin margin
     - The bleeder is 180 ohm of rppd (10.1 mA at tt) and R_CM 26.9 ohm, so the drop in
       operation stays near 0.68 V and the drop at power-up grows. vce_edge5 reads 1.440 V at
       slow_cold, and power 160.0 mW at tt (pre-driver power-up note).
     - rows vce_edge5, vce, power
   * - DC6
     - The ladder's capacitors still subtracted the first cut's wire-load estimates, while the
       extracted wiring added 7 fF on the C5 branch and 6 fF at a7.
     - detuned filter
     - Each capacitor is sized against its node's extracted wiring, every node within 0.1% of its
       target.
     - ladder configuration, rows bw, atten20, undershoot
   * - DC7
     - The output driver's back-terminations exceeded the kit's current rating at rest, and its
       degeneration and tail rsil heads with the input held at the rated maximum.
     - reliability
     - Back-terminations 20 um wide, degeneration rsil 7 um wide with full via stacks, tail rsil
       20 um wide (output driver current density record). Return loss falls by about 1 dB.
     - output driver configuration, rows return_loss, rl_outdrv
   * - DC8
     - The ladder's R_CM and bleeder heads and its terminations exceeded the kit's current rating
       at the hot corners.
     - reliability
     - R_CM and the bleeder resized (DC5) with 36 um and 15 um heads. The terminations are
       widened (ladder current density record).
     - ladder configuration
   * - DC9
     - vce_noiref_edge5 stopped at fast_cold with a timestep too small on the reference device,
       which ran with 0.05 V of Vce with iref absent because the injection reached its collector
       through the reference diode.
     - run without a figure
     - The injection diode feeds the reference collector directly, so the reference keeps 0.86 V of
       Vce with iref absent. The three placements of the helper capacitor tried before are in the
       helper handover note (reference injection note). In the run on commit 093f043 the row
       reads 1.322 V at fast_cold and at most 1.394 V (fast_hot), and every vce run completed.
     - rows vce_noiref_edge5, iref_fallback, iref_absent_vce

Review of the signed-off channel
--------------------------------

The channel signed off with three drawn blocks was read again as netlists, layouts and waveforms,
and its benches were run on a copy with a one-device deck, a 20 ns step, a .dc slope and an RC
extraction of the drawn blocks added. The plan's review of its corrections found VR3 and VR4 on the
way there. Each case gives the fix in the design and the row or run that covers it now. The
figures are from the signoff run on commit 96d1423 unless the case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SC1
     - ngspice's AC analysis applies the npn13G2's self-heating with the wrong sign below the
       thermal pole. One device reads 0.77 from a .dc slope and 0.48 from AC at 1 kHz, and the
       channel's bandwidth against the true DC gain was 6.38 GHz at slow_hot where 6.86 GHz was
       printed.
     - wrong figure, margin gone
     - The ac bench takes its reference from a .dc slope and prints the mid-band gain and the
       doublet as DC less mid-band. The ladder was scaled up in frequency by 1.2 instead of 1.14
       (AC self-heating note, ladder re-centring note).
     - rows bw, atten20, doublet; bench selfheat
   * - SC2
     - A held step crept up by 4.0% at tt and 6.2% at fast_cold over 20 ns, outside the step
       bench's window.
     - hidden by the bench window
     - A series rsil and cap_cmim across the degeneration of the pre-driver and of the output
       driver lift the gain above about 15 MHz by the share that heating adds at DC, with the
       tail's own time constant of about 10 ns (thermal tail note).
     - row thermal_tail at every corner; steplong prints the shoot against the level 20 ns on
   * - SC3
     - The drawn blocks' via stacks and emitter straps add resistance that capacitance-only
       extraction never sees. With the output driver RC-extracted the channel drew 56.3 mA
       instead of 64.3 mA and lost 4.2 dB of DC gain.
     - breaks the gain and bw once counted
     - The output driver's 8 ohm was drawn for its lower pair row, which reached the degeneration
       through an edge link, and Magic's lumping gave it to every device. The degeneration is now
       in two halves above and below the pair (3.5 to 4.8 ohm per device path). The ladder's stacks
       in series with each resistor are under 2% of it and its lengths centred on the RC-extracted
       values. The bias block's emitter resistors had 37 ohm of vias and strips in series, which
       moved the drivers' current by up to 35% with RC extraction; they are redrawn on a TopMetal1
       vss bus (output driver emitter wiring, ladder RC and bias RC notes).
     - make rc, RC extraction record
   * - SC4
     - The npn13G2 cell's p+ ring has no contacts, and the devices sat up to 67 um from a
       contacted tie in the output driver.
     - integration risk
     - Contacted substrate ties beside every npn13G2 in the three drawn blocks, with a tie row
       between the pair and tail rows of the output driver.
     - the layout scripts and pictures
   * - SC5
     - Pins inside the blocks or on thin metal, and rsil heads at 99 to 148% of the kit's rating
       read strictly.
     - integration risk
     - Supply and output pins on top metal at the block edges, sized for the worst-case current,
       and every head within the strict rating (current density records of the output driver
       and the ladder).
     - datasheet pin table
   * - SC6
     - The bias block grew by local fixes after ngspice stopped, rshunt stayed in the options, the
       mirror ratio rested on a trimmed Vbe gap, and a 10 mA bleeder costs 25 mW.
     - design quality, power
     - The bias block is rebuilt: a scaling stage with ratioed emitter rppd turns iref into the
       reference's 0.75 mA, so the reference runs at the sinks' density, a common-base loop drives
       vbn through the helper, and the fallback device is kept active by a follower. rshunt is out
       of every configuration. The bleeder stays, because without it the pre-driver pair reached
       1.57 to 1.60 V during the supply ramp at the cold corners (ladder level power-up note), so
       the 140 mW budget is not met.
     - rows vce, vce_edge5, vce_ramp200n, vce_ramp1u, the vce_noiref rows, iref_absent_vce,
       iref_fallback, bias_stable, power_budget
   * - SC7
     - The model is fitted from the same netlist's AC sweeps and inherits SC1.
     - model fidelity
     - Left to the next revision of the model, which takes its low-frequency part from .dc and
       transient runs and is compared on runs that it was not fitted on.
     - row model_rise (unchanged)
   * - SC8
     - Offset sigma 10.6 mV over 20 samples, loosely estimated.
     - reported figure, loose
     - The row offset100 holds 100 samples to 3 sigma of 20 mV. It is not met and stands on the
       pending list with its analysis: the pairs would need about 2.7 times their devices, which
       C1 and the output's return loss cannot take.
     - rows offset and offset100, offset split record
   * - SC9
     - The output pair had no dummies, and vbn coupled 12.6 fF to en against 3.9 fF to ep.
     - matching
     - Shorted dummies at the ends of the output pair rows, and the lower tails' collector buses
       ordered so that vbn couples 12.15 fF to ep and 12.17 fF to en; base to emitter 10.88 and
       10.92 fF (output driver matching note).
     - offset rows, output driver layout
   * - SC10
     - A fresh clone meets a misleading error without a kit, targets rewrite committed
       documents, and the datasheet lacks rows that an integrator looks for first.
     - usability
     - Left to the next revision, which takes the integrator's path.
     - none yet
   * - SC11
     - The datasheet named no fastest supply rise (under 20 ns, xqcb of alnis_bias exceeds 1.5 V)
       and quoted the creep before the thermal branches.
     - misleads an integrator
     - 20 ns minimum rise stated; creep quoted from thermal_tail.
     - rows vce, doublet, thermal_tail
   * - VR3
     - Without the bleeder R_CM carries only the pre-driver's 15 mA, so a 26.9 ohm R_CM leaves
       the ladder 0.27 V high and the pre-driver above 1.5 V at fast_cold.
     - blocks the design
     - R_CM stays 26.9 ohm with the 180 ohm bleeder, which holds the level without a Vbe term and
       keeps the pre-driver within its window at every corner (rows vce and headroom). A 45 ohm R_CM
       without the bleeder, with diodes across it or in series, failed at power-up or on headroom
       (ladder level power-up note).
     - rows vce, headroom, power_budget
   * - VR4
     - The operating point cannot remove the thermal tail, because the 0.2 V limit on Vbc keeps
       the output pair's Vce near 0.97 V, above the flat-dissipation point.
     - breaks a row
     - The electrical cancellation of SC2, with the pair sizes unchanged, because more output
       devices cost return loss (output driver thermal note).
     - row thermal_tail
