ALNIS datasheet
===============

ALNIS is a 10 Gb/s NRZ transmit pulse-shaping channel for an optical-link transceiver on IHP
SG13G2. It takes a differential data signal at its 50 ohm input, shapes it with a differential
seventh-order Bessel LC ladder whose -3 dB bandwidth is near 7.5 GHz, and drives a 100 ohm
differential load through 50 ohm back-terminations. The channel is non-inverting from inp to outp
and runs from a single supply of 2.375 to 2.625 V over -20 to 105 C, biased by a 200 uA reference
current.

The series inductors of each side of the ladder are one tapped coil. The coil is an ngspice model
of coupled inductors and is not drawn, because the kit has no inductor model and extraction gives
no inductance. Every other element is a kit device: npn13G2 transistors, rsil and rppd resistors
and cap_cmim capacitors.

Block diagram
-------------

::

             50R to VCC                      tapped coil per side (model)
  inp ──┬──[EF]──┐                     ┌─ L2 ─┬─ L4 ─┬─ L6 ─┐   k24 = k46 = 0.3, k26 = 0.16
  inn ──┴──[EF]──┤  degenerated        │     Lc3    Lc5      │   Lc3 = M24, Lc5 = M46
                 ├─ pair ── i ────────►C1    C3     C5      C7 ──► degenerated pair ──► outp, outn
    alnis_inbuf     alnis_predrv       Rs    (+ 6R)          RL    50R back-termination  100R diff
                                       └─── vtl ── R_CM ── VCC ┘   alnis_outdrv
  iref ──► alnis_bias (mirror, helper, supply-fed fallback) ── vbn ──► every current sink

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - current (design)
   * - alnis_inbuf
     - 50 ohm rsil termination to VCC and a five-device emitter follower per side
     - 2 x 4 mA
   * - alnis_predrv
     - emitter-degenerated pair with split tails, the Norton source of the ladder
     - 2 x 7.5 mA
   * - alnis_ladder
     - ladder capacitors C1 to C7, terminations Rs and RL, damping rsil at C5, common-mode
       resistor R_CM and bleeder on the ladder level vtl, decoupling of vtl
     - 10.1 mA (bleeder)
   * - alnis_coil
     - one tapped coil (L2, L4, L6 and their couplings) with the compensating inductances Lc3 and
       Lc5, a model
     - none
   * - alnis_outdrv
     - emitter-degenerated pair with split tails and 50 ohm back-terminations to VCC
     - 2 x 15 mA
   * - alnis_bias
     - npn mirror with a base-current helper and a supply-fed fallback reference, drives vbn
     - 0.2 mA + 0.5 mA

The top cell is ``alnis`` in ``ip/alnis.sp``, with the ports inp, inn, outp, outn, iref, vcc and
vss. It contains two coil instances, one per side, with no coupling between them, and the
estimated wire loads between the blocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - DC level, tt (over the five corners)
     - function
   * - inp, inn
     - input
     - VCC
     - data, 50 ohm to VCC per side, rated 300 to 500 mVppd differential at the pins
   * - outp, outn
     - output
     - VCC - 0.76 V (0.66 to 0.90 V below VCC)
     - data into 100 ohm differential, 707 mVppd PRBS7 swing at tt
   * - iref
     - input
     - 1.66 V (1.48 to 1.77 V)
     - 200 uA reference current into the pin
   * - vcc
     - supply
     - 2.375 to 2.625 V
     - supply
   * - vss
     - ground
     - 0 V
     - ground and substrate

The levels are the figures of the levels bench from ``make levels`` (``signoff sim`` at the five
corners, the drawn blocks extracted) on 2026-12-25, on commit 96d1423, as section Ports of the
README gives them. The swing is the prbs bench's swing_mvppd at tt in the run of the PRBS7 eye
curve below. The supply current in the levels bench is 66.0 mA at tt and 63.2 to 69.6 mA over the
corners.

Absolute maximum ratings
------------------------

ALNIS has been simulated only within the conditions below, and no rating beyond them has been
established. The IP contains no pads and no ESD protection. Both belong to the integrator, and
the testbenches load each output with 50 fF for its pad.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - basis
   * - supply voltage VCC
     - 2.625 V
     - highest supply simulated. The vce rows hold every npn13G2 at or below 1.5 V there.
   * - collector-emitter voltage of any npn13G2
     - 1.5 V
     - the specification's limit, held at every corner with VCC rising from 0 V in 20 ns or
       longer by the rows vce, vce_edge5, vce_ramp200n, vce_ramp1u, the vce_noiref rows and
       iref_absent_vce (largest 1.431 V, vce_edge5 at slow_cold, in the run of the electrical
       characteristics). The kit's npn13G2 model card gives a measured range of Vce up to 2.0 V and
       sets its vce_max parameter to 1.6 V.
   * - differential input at the pins
     - 500 mVppd
     - the vce benches drive the rated maximum. A larger input has not been simulated.
   * - temperature
     - -20 to 105 C
     - the temperatures of the corners. Self-heating of the npn13G2 is on in every run.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply voltage VCC
     - 2.375
     - 2.5
     - 2.625
     - V
   * - temperature
     - -20
     - 27
     - 105
     - C
   * - rise time of VCC from 0 V
     - 20
     -
     -
     - ns
   * - reference current into iref
     -
     - 200
     -
     - uA
   * - differential input at the pins, common mode at VCC
     - 300
     - 400
     - 500
     - mVppd
   * - differential load between outp and outn
     -
     - 100
     -
     - ohm
   * - capacitance of each output to ground (pad)
     -
     - 50
     -
     - fF

The corners combine the kit's process corners with the ends of the supply and temperature
ranges. slow_hot and slow_cold are ss with wcs resistors, capacitors and bipolars at 2.375 V and
105 C or -20 C. fast_cold and fast_hot are ff with bcs devices at 2.625 V and -20 C or 105 C. tt is
2.5 V and 27 C.

Electrical characteristics
--------------------------

Every row of the specification's limits and every row of the project's own sign-off
configuration is listed. Each figure is measured on transistors through the whole channel,
except the sink_knee rows, whose bench is one pre-driver tail on the bias block. The testbenches
drive the input through 50 ohm per side from a source with 20 ps (10 to 90%) edges and a common
mode of VCC, and load the output with 100 ohm differential and 50 fF per side, unless the row says
otherwise.

.. electrical: generated by tools/datasheet.py (make datasheet RUN=... RUN_NAME=...), do not edit

Figures from ``signoff run signoff/alnis.toml on commit 96d1423, 2026-12-25`` (spec/values.csv of that run). The minimum and maximum are taken over the corners that the row covers, and the typical figure is that of tt. Extracted means that alnis_bias, alnis_ladder, alnis_outdrv are simulated from their extracted layouts (capacitance only) and the other blocks and the coil model from their schematics. signoff's verdict on the run was OPEN.

.. list-table::
   :header-rows: 1
   :widths: 30 10 6 6 6 5 9 9 9 10

   * - parameter
     - row
     - min
     - typ
     - max
     - unit
     - limit
     - corners
     - netlist
     - signoff
   * - -3 dB bandwidth of the differential gain, input pins to 100 ohm load, transistors
     - ``bw``
     - 7.182
     - 7.596
     - 7.842
     - GHz
     - >= 6 and <= 9
     - every corner
     - extracted
     - met
   * - step undershoot, share of the step, worst of both edges, transistors
     - ``undershoot``
     - 0.4792
     - 0.539
     - 0.5675
     - %
     - <= 2.5
     - every corner
     - extracted
     - met
   * - step overshoot, share of the step, worst of both edges, transistors
     - ``overshoot``
     - 0.004319
     - 0.09434
     - 2.202
     - %
     - <= 2.5
     - every corner
     - extracted
     - met
   * - attenuation at 20 GHz below the DC gain, transistors
     - ``atten20``
     - 16.86
     - 20.04
     - 23.7
     - dB
     - >= 12
     - every corner
     - extracted
     - met
   * - third harmonic of a 1 GHz tone at 600 mVppd differential output, transistors
     - ``hd3``
     - -48.68
     - -47
     - -44.92
     - dBc
     - <= -40
     - every corner
     - extracted
     - met
   * - differential output noise integrated from 10 MHz to 10 GHz, transistors, from .noise
     - ``noise``
     - 384.1
     - 416.3
     - 459
     - uVrms
     - <= 500
     - every corner
     - extracted
     - met
   * - differential output return loss, worst from 10 MHz to 7.5 GHz, transistors
     - ``return_loss``
     - 12.63
     - 14.15
     - 14.15
     - dB
     - >= 10
     - every corner
     - extracted
     - met
   * - supply power with a 10 Gb/s pattern running, reference current included, transistors
     - ``power``
     - 
     - 165.1
     - 
     - mW
     - <= 180
     - tt only
     - extracted
     - met
   * - largest collector-emitter voltage of any npn13G2, over power-up and a pattern at the rated maximum input
     - ``vce``
     - 1.185
     - 1.306
     - 1.423
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - vertical eye opening, differential, 10 Gb/s PRBS7 from an 800 mVppd differential source through 50 ohm per side, transistors
     - ``main_tt``
     - 
     - 702.8
     - 
     - mV
     - >= 400
     - tt only
     - extracted
     - met
   * - vertical eye opening, differential, 10 Gb/s PRBS7 from an 800 mVppd differential source through 50 ohm per side, transistors
     - ``main``
     - 638.3
     - 702.8
     - 754.9
     - mV
     - >= 400
     - every corner
     - extracted
     - met
   * - overshoot of the output stage's tail current after a 10% step of the reference current
     - ``bias_stable``
     - 0.4808
     - 0.8788
     - 1.05
     - %
     - <= 20
     - every corner
     - extracted
     - met
   * - differential output offset at zero input, no trim, mean +- 3 sigma of 20 fixed-seed samples (reported)
     - ``offset``
     - -35.26
     - 2.826
     - 40.92
     - mV
     - reported
     - tt, 3sigma of 20 samples
     - extracted
     - stretch, gates nothing
   * - 20-80% rise time of the model against the transistors, relative error
     - ``model_rise``
     - 
     - 1.18
     - 
     - %
     - <= 10
     - tt only
     - model
     - met
   * - step undershoot at typical, transistors (stretch)
     - ``undershoot_tt``
     - 
     - 0.539
     - 
     - %
     - <= 1
     - tt only
     - extracted
     - stretch, gates nothing
   * - PRBS7 vertical eye opening as a share of the swing, on the model (stretch)
     - ``model_eye``
     - 95.26
     - 98.13
     - 98.13
     - %
     - >= 85
     - every corner
     - model
     - stretch, gates nothing
   * - largest npn13G2 collector-emitter voltage with the supply on and iref absent, late or removed
     - ``iref_absent_vce``
     - 1.169
     - 1.27
     - 1.374
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - supply current on the fallback reference as a share of that with iref, so that iref alone sets the current whenever it flows
     - ``iref_fallback``
     - 25.16
     - 32.87
     - 43.12
     - %
     - <= 90
     - every corner
     - extracted
     - met
   * - vertical eye opening, differential, 10 Gb/s PRBS7 with 300 mVppd differential at the pins (the rated minimum), source sized from the pins' own divider at the corner, transistors
     - ``eye_min``
     - 467.1
     - 528.8
     - 563.5
     - mV
     - >= 400
     - every corner
     - extracted
     - met
   * - smallest collector-emitter voltage of every current sink and signal device (bias block aside) over the pattern after power-up, 500 mVppd at the pins; the limit is the largest knee_line_v of the knee bench over the corners (0.232 V at slow_hot, the sink's current 1% below its own output slope), rounded up
     - ``headroom``
     - 0.3234
     - 0.5391
     - 0.6381
     - V
     - >= 0.24
     - every corner
     - extracted
     - met
   * - largest npn13G2 collector-emitter voltage with 5 ps pattern edges, 500 mVppd at the pins, over a 20 ns supply ramp
     - ``vce_edge5``
     - 1.184
     - 1.306
     - 1.431
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - largest npn13G2 collector-emitter voltage over a 200 ns supply ramp, then the pattern at 500 mVppd at the pins
     - ``vce_ramp200n``
     - 1.182
     - 1.295
     - 1.389
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - largest npn13G2 collector-emitter voltage over a 1 us supply ramp, then the pattern at 500 mVppd at the pins
     - ``vce_ramp1u``
     - 1.181
     - 1.292
     - 1.386
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - largest npn13G2 collector-emitter voltage with iref absent, the pattern at 500 mVppd at the pins, over a 20 ns supply ramp
     - ``vce_noiref``
     - 1.182
     - 1.282
     - 1.378
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - as vce_noiref, with 5 ps pattern edges
     - ``vce_noiref_edge5``
     - 1.181
     - 1.28
     - 1.376
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - as vce_noiref, over a 200 ns supply ramp with the input held until the supply is up
     - ``vce_noiref_ramp200n``
     - 1.18
     - 1.279
     - 1.376
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - as vce_noiref, over a 1 us supply ramp with the input held until the supply is up
     - ``vce_noiref_ramp1u``
     - 1.18
     - 1.279
     - 1.377
     - V
     - <= 1.5
     - every corner
     - extracted
     - met
   * - difference of the two pattern periods that the power figure averages, which shows the window has settled
     - ``power_settled``
     - 
     - 0.02266
     - 
     - %
     - <= 0.5
     - tt only
     - extracted
     - stretch, gates nothing
   * - dc gain from the .dc slope less the mid-band gain (ac, 100 to 300 MHz), the self-heating doublet (reported)
     - ``doublet``
     - -0.07185
     - 0.05979
     - 0.1841
     - dB
     - reported
     - every corner
     - extracted
     - stretch, gates nothing
   * - step overshoot with 5 ps input edges (printed, gates nothing)
     - ``overshoot_edge5``
     - 0.00416
     - 0.2153
     - 2.398
     - %
     - <= 2.5
     - every corner
     - extracted
     - stretch, gates nothing
   * - step undershoot with 5 ps input edges (printed, gates nothing)
     - ``undershoot_edge5``
     - 0.9721
     - 1.164
     - 1.287
     - %
     - <= 2.5
     - every corner
     - extracted
     - stretch, gates nothing
   * - collector-emitter voltage of a pre-driver tail where its current is 1% below its value at 1 V; the sink's own output slope dominates this reading (reported)
     - ``sink_knee``
     - 0.5693
     - 0.6839
     - 0.76
     - V
     - reported
     - every corner
     - extracted (alnis_bias)
     - stretch, gates nothing
   * - collector-emitter voltage of a pre-driver tail where its current is 1% below the straight line of its output slope from 0.6 to 1.2 V, the saturation knee (reported)
     - ``sink_knee_line``
     - 0.1589
     - 0.1868
     - 0.2243
     - V
     - reported
     - every corner
     - extracted (alnis_bias)
     - stretch, gates nothing
   * - output movement from 0.3 ns to 20 ns after one held edge, either way, share of the step, from self-heating; each degenerated pair carries a series rsil and cap_cmim across its degeneration against it
     - ``thermal_tail``
     - 0.002433
     - 0.3888
     - 0.9366
     - %
     - <= 1.5
     - every corner
     - extracted
     - met
   * - supply power with a 10 Gb/s pattern running, reference current included, against the 140 mW budget (the specification's limit is 180 mW)
     - ``power_budget``
     - 
     - 165.1
     - 
     - mW
     - <= 140
     - tt only
     - extracted
     - missed
   * - differential output offset at zero input, no trim, mean +- 3 sigma of 100 fixed-seed samples
     - ``offset100``
     - -39.94
     - -0.5725
     - 38.79
     - mV
     - >= -20 and <= 20
     - tt, 3sigma of 100 samples
     - extracted
     - missed
   * - undershoot of the step response of the ladder's fitted transfer function (Norton current in, a7 out, pre-driver collectors and output driver as load) with a zero rise time, model; the compensated ladder reads 1.15 to 1.45% over the five corners and the ladder without Lc3 and Lc5 3.22 to 4.41%, so 2.3% lies between (doc, Channel model)
     - ``model_undershoot``
     - 1.157
     - 1.323
     - 1.443
     - %
     - <= 2.3
     - every corner
     - model
     - met

The output offset at zero input has a mean of -0.57 mV and a sigma of 13.12 mV, so its 3 sigma range is -39.94 to 38.79 mV (tt, 3sigma of 100 samples, row ``offset100``).

.. end of electrical

The rows model_rise, model_eye and model_undershoot come from the channel model, fitted by the
model bench in the same run at each corner. The model's PRBS7 eye at tt is also drawn among the
typical performance curves. The stretch rows are printed and gate nothing. The offset is
reported with no trim.

Output offset
-------------

The offset is the differential output at zero input, from 20 fixed-seed mismatch samples of the
kit's device mismatch at tt. Its figures are in the electrical characteristics above. ALNIS has no
trim, and the offset reaches the load as it is. ``make offset-split`` runs the same bench with the
mismatch of one block at a time (Offset split by block, on the schematic, on commit d9ebfb7). The
output driver gives 46% of the variance, the pre-driver 30%, the input followers 23% and the ladder
1%, and inside the output driver its pair gives about three times the sigma of its split tails. A
receiver that cannot take about 40 mV of differential offset needs AC coupling or an offset
correction of its own.

Crossings of the corners
------------------------

The five corners move process, supply and temperature together. Six more combinations that the
specification's ranges allow were run once, outside CI, by ``make crossings`` and are recorded in
Crossing corners. That run is ``signoff run signoff/crossings/alnis_crossings.toml`` on
2026-12-25, on commit 093f043, with the drawn blocks extracted, and it ended in SIGNOFF PASS. The
table gives the worst figure of each row over the six crossings. That commit predates the thermal
cancellation branches, the re-centred ladder and the rebuilt bias block, and the crossings have
not been run again since, so the table describes the earlier design.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst over the crossings
     - result
   * - bw
     - 6 to 9 GHz
     - 6.904 GHz (fx_hot), 8.129 GHz (sx_cold)
     - met
   * - undershoot
     - at most 2.5%
     - 0.7007% (sx_cold)
     - met
   * - overshoot
     - at most 2.5%
     - 1.76% (sx_cold)
     - met
   * - atten20
     - at least 12 dB
     - 19.07 dB (sx_cold)
     - met
   * - hd3
     - at most -40 dBc
     - -41.49 dBc (sx_cold)
     - met
   * - vce
     - at most 1.5 V
     - 1.438 V (sx_cold)
     - met
   * - main
     - at least 400 mV
     - 462.3 mV (sx_cold)
     - met
   * - eye_min
     - at least 400 mV
     - 403.4 mV (sx_cold)
     - met
   * - headroom
     - at least 0.24 V
     - 0.2671 V (fx_hot)
     - met
   * - rl_outdrv
     - at least 10 dB
     - 11.61 dB (fx_hot)
     - met
   * - idrv
     - 27 to 33 mA
     - 27.17 mA (sx_cold), 32.85 mA (fx_hot)
     - met
   * - atten20_ladder
     - at least 12 dB
     - 18.5 dB (sx_cold)
     - met

The sx crossings pair slow transistors with fast passives, and the fx crossings fast transistors
with slow passives. With slow transistors and fast passives the gain falls, so the eye at the
rated minimum input of 300 mVppd at the pins keeps only 3.4 mV above 400 mV at sx_cold. The output
driver's current from the bias block (row idrv of the bias block's configuration, 30 mA within
10%) spans 27.17 to 32.85 mA over the crossings, nearly the whole window, because the reference
runs at about a quarter of the sinks' current density and the Vbe gap that its emitter rsil takes
moves with the rsil corner. rl_outdrv and atten20_ladder are the rows of the output driver's and
the ladder's own configurations.

Typical performance curves
--------------------------

The curves are at tt with the three drawn blocks extracted. Each caption names the run that made
it. ``make datasheet`` runs the benches again and redraws every curve. Every curve is simulated on
transistors except the channel model's PRBS7 eye, which is placed after the transistors' eye for
comparison.

.. curves: generated by tools/datasheet.py (make datasheet), do not edit

.. figure:: datasheet_gain_delay.png
   :alt: Differential gain from the input pins to the 100 ohm load, and its group delay

   Differential gain from the input pins to the 100 ohm load, and its group delay, at tt, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/alnis.toml ac --corner tt --out build/datasheet_ac`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. figure:: datasheet_step.png
   :alt: Step response to a 400 mVppd step at the pins with 20 ps edges

   Step response to a 400 mVppd step at the pins with 20 ps edges, at tt, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/alnis.toml step --corner tt --out build/datasheet_step`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. figure:: datasheet_eye.png
   :alt: PRBS7 eye at 10 Gb/s from an 800 mVppd source

   PRBS7 eye at 10 Gb/s from an 800 mVppd source, at tt, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/alnis.toml prbs --corner tt --out build/datasheet_prbs`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. figure:: datasheet_model_eye.png
   :alt: PRBS7 eye at 10 Gb/s of the channel model from an 800 mVppd source, with the model's seeded noise

   PRBS7 eye at 10 Gb/s of the channel model from an 800 mVppd source, with the model's seeded noise. The model is fitted at tt from the block benches of its run, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/alnis.toml model --corner tt --out build/datasheet_model`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. figure:: datasheet_noise.png
   :alt: Differential output noise density from .noise, integrated from 10 MHz to 10 GHz in the title

   Differential output noise density from .noise, integrated from 10 MHz to 10 GHz in the title, at tt, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/alnis.toml noise --corner tt --out build/datasheet_noise`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. figure:: datasheet_return_loss.png
   :alt: Differential output return loss against 100 ohm, input idle, load removed and pads kept

   Differential output return loss against 100 ohm, input idle, load removed and pads kept, at tt, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/alnis.toml rl --corner tt --out build/datasheet_rl`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. figure:: datasheet_hd3_swing.png
   :alt: HD3 of a 1 GHz tone against the differential output swing, one hd3 run per swing

   HD3 of a 1 GHz tone against the differential output swing, one hd3 run per swing, at tt, with alnis_bias, alnis_ladder, alnis_outdrv extracted and the other blocks and the coil model as schematic. From ``signoff sim signoff/datasheet/alnis_datasheet.toml hd3_swing --corner tt --at vout=0.2,0.4,0.6,0.8,1 --out build/datasheet_hd3_swing`` (make datasheet) on 2026-12-25, commit 7a97c42, whose circuits equal those of the electrical characteristics' run.

.. end of curves

The noise curve is the ``.noise`` analysis of the noise bench, whose raw file
``noise.raw`` holds the spectrum. The HD3 curve repeats the hd3 bench with the target output swing
as a parameter (``benches/hd3_swing.sp``, from ``signoff/datasheet/alnis_datasheet.toml``, which
includes the sign-off configuration and is not run by CI), so its point at 600 mVppd repeats the
hd3 row's measurement at tt. ngspice's devices are silent in transient, so the noise figures come
from ``.noise`` alone. The noise curve's title integrates the plotted density by the trapezoid
rule, which differs from the noise row's figure in the fifth digit.

Coil model
----------

Each side of the ladder has one tapped coil, ``alnis_coil`` in ``ip/alnis_coil.sp``, with the ports
n1, t3, t5 and n7. It is one winding of three sections L2, L4 and L6 with the couplings
k24 = k46 = 0.3 between adjacent sections and k26 = 0.16 between the outer ones. All three
mutuals are positive, because the winding has one sense. Every inductance carries a series
resistance for Q = 10 at 7.5 GHz and 27 C, with a TC of 3.5e-3/K.

With the adjacent couplings alone, the tapped coil is exactly a T ladder with the series arms
L2 + M24, L4 + M24 + M46 and L6 + M46, and a negative inductance of -M24 and -M46 in the branches
towards the taps. A negative inductance -M in series with a shunt capacitor C puts real-axis zeros
at s = ±1/sqrt(M·C) into the ladder, which show as undershoot. The compensating inductances
Lc3 = M24 and Lc5 = M46 are placed in series from the taps towards C3 and C5 and cancel these
branches. The alternate coupling M26 adds to both outer arms and puts a further -M26 into each tap
branch, and it also couples the current of one tap into the other tap's loop, which no T ladder
holds. The design takes M26 into the outer arms and leaves it uncompensated.

``tools/ladder_values.py --scale 1.2`` solves for the self inductances that make the three arms
equal the inductors of the equally terminated seventh-order Bessel ladder for 7.5 GHz and 50 ohm,
scaled up in frequency by 1.2, and prints the following. The scale was 1.14 while the bandwidth was
read against the AC gain at 10 kHz, which ngspice's self-heating error put below the true DC gain.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - series loss at 27 C
   * - L2, arm 0.2883 nH
     - 0.1587 nH
     - 0.748 ohm
   * - L4, arm 0.6208 nH
     - 0.3846 nH
     - 1.812 ohm
   * - L6, arm 0.9775 nH
     - 0.7598 nH
     - 3.580 ohm
   * - M24 and Lc3
     - 0.0741 nH
     - 0.349 ohm (Lc3)
   * - M46 and Lc5
     - 0.1622 nH
     - 0.764 ohm (Lc5)
   * - M26
     - 0.0556 nH
     - none
   * - C1, C3, C5, C7
     - 39.2, 185.8, 307.5, 801.7 fF
     -

C1 and C7 include the capacitances of the pre-driver's collectors (18 fF) and of the output
driver's input (105 fF), and alnis_ladder draws them smaller by these amounts, by the extracted
wiring of each node and by the terminations' own capacitance (C5 also by its damping rsil's). An rsil of about 6 ohm in series with C5 damps the ladder. The coil model holds
no capacitance between turns and no coupling to the substrate.

Layout
------

The output driver, the bias block and the ladder's passives are drawn with the kit's fixed
npn13G2 cell and its rsil, rppd, rhigh and cap_cmim PCells, by one KLayout script each in
``layout/`` (``make layout`` writes ``build/gds/CELL.gds``). Contacted substrate ties on vss lie
within about 10 um of every npn13G2, because the kit's npn13G2 cell has no contacts in its ring. In its own configuration of kind analog (``signoff/alnis_outdrv.toml``,
``signoff/alnis_bias.toml``, ``signoff/alnis_ladder.toml``) each block passes the kit's DRC deck
with no error and matches its schematic in LVS, and its extracted netlist holds the block's own
row, in the runs of 2026-12-25 that section Layout of the README names. The coils, the input buffer
and the pre-driver are not drawn.

.. layout: generated by tools/datasheet.py (make datasheet), do not edit

Bounding box of each top cell, read with KLayout's database module from build/gds/CELL.gds as make layout writes it from layout/CELL.py (commit 7a97c42).

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
     - instances in the top cell
   * - alnis_outdrv
     - 141.40
     - 353.91
     - 50043
     - 80
   * - alnis_bias
     - 195.46
     - 142.92
     - 27935
     - 174
   * - alnis_ladder
     - 121.32
     - 177.93
     - 21586
     - 17

.. end of layout

.. list-table::
   :header-rows: 1

   * - cell
     - matching
   * - alnis_outdrv
     - pair as a cross-coupled quad with a shorted dummy at each end of its rows, tails in
       checkerboard rows above and below, degeneration in two halves on the centre line above and
       below the pair, rows of substrate ties between the device rows, back-terminations mirrored
   * - alnis_bias
     - the scaling stage, the reference and the fallback device in one row of sixteen with the
       reference in the middle, a substrate tie beside every device, the scaling stage's emitter
       rppd side by side, the reference's and the fallback device's emitter rsil side by side
   * - alnis_ladder
     - the N side is the P side mirrored about the centre line, with vtl, R_CM and the decoupling
       capacitor on that line

Block pins
~~~~~~~~~~

Each drawn block brings its supply and output pins to its edge on top metal, sized for the current
that it carries at the worst corner with the input held at the rated maximum. The rated current is
the smaller of the pin's metal and the vias under it, read by the kit's ratings at 105 C. The
figures are from the current density records of the blocks (output driver, ladder level and bias
block), from ``signoff sim`` runs at the five corners on the schematics named there.

.. list-table::
   :header-rows: 1

   * - block
     - pin
     - layer and size
     - rated (mA)
     - worst case (mA)
   * - alnis_outdrv
     - vcc
     - TopMetal2, 8 x 4 um at the top edge, 8 TopVia2
     - 80
     - 31.5, slow_hot
   * - alnis_outdrv
     - vss (two)
     - TopMetal2, 6 x 6 um at each end of the vss band, 9 TopVia2 each
     - 90 each
     - 31.7, slow_hot, either pin alone
   * - alnis_outdrv
     - outp, outn
     - TopMetal2, 3 um wide at the side edges, 5 TopVia2
     - 48
     - 2.49, slow_hot
   * - alnis_ladder
     - vcc
     - TopMetal1, 36 x 9.5 um at the top edge, 72 TopVia1
     - 100.8
     - 27.13, fast_cold
   * - alnis_ladder
     - vss
     - TopMetal1, 17 x 4.05 um at the bottom edge, 32 TopVia1
     - 44.8
     - 12.64, fast_cold
   * - alnis_bias
     - vcc, vss
     - TopMetal2, 3 x 3 um at the left edge, 4 x 4 cuts a level and 2 x 2 TopVia1 below
     - 6.4
     - 2.9, fast_hot
   * - alnis_bias
     - iref, vbn
     - TopMetal2, 3 x 3 um at the right edge
     - 6.4
     - 0.2 (iref), below 0.1 (vbn, base currents)

The ladder's a1 and a7 ports are Metal1 at the heads of the Rs and RL rsil, where they join the
coil model, and carry 6.85 mA and 6.06 mA at slow_hot with the input held (7.5 mA rated).

.. figure:: alnis_outdrv_layout.png
   :alt: alnis_outdrv layout

   alnis_outdrv, from ``make layout``.

.. figure:: alnis_bias_layout.png
   :alt: alnis_bias layout

   alnis_bias, from ``make layout``.

.. figure:: alnis_ladder_layout.png
   :alt: alnis_ladder layout

   alnis_ladder, from ``make layout``.

Application information
-----------------------

Input drive and termination
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each input pin is terminated by 50 ohm of rsil to VCC, so the pins sit at VCC and the source must
have its common mode at VCC. The testbenches couple the source DC. AC coupling has not been
simulated, and its capacitor would have to pass the longest run of the data, with the thermal
tail below in mind. The rsil termination moves with the kit's corners and temperature, so the
share of a 50 ohm source that reaches the pins is 0.43 (fast_cold) to 0.59 (slow_hot), the divider
that the prbs_min bench prints in the electrical characteristics' run. That is a termination of
about 38 to 71 ohm, and an 800 mVppd source gives 345 to 471 mVppd at the pins. The rating of 300
to 500 mVppd applies at the pins, so by the same divider a 50 ohm source of about 700 to 840 mVppd
keeps the pins inside it at every corner. Above 500 mVppd at the pins the Vce of the stages has not
been checked.

Output load
~~~~~~~~~~~

The outputs are DC levels near VCC - 0.76 V with 50 ohm back-terminations to VCC, and are
characterised into a floating 100 ohm differential resistor with 50 fF per side. A load that
terminates each side to a common-mode voltage changes the DC current of the back-terminations and
has not been simulated. The differential output return loss is met up to 7.5 GHz with the load
removed. The DC gain from the pins to the load is 5.16 dB at tt (from a .dc slope) and the PRBS7
swing is 707 mVppd from an 800 mVppd source (the runs of the gain and eye curves).

Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~

ALNIS draws about 66 mA from VCC (165.1 mW at tt with the pattern running, row power). Every stage
is a differential pair on constant-current tails, so the supply current moves little with the
data. The IP decouples only its internal ladder level vtl. It has no VCC decoupling of its own, and
every bench feeds VCC from an ideal source, so the integrator must place the VCC decoupling and keep
the supply's impedance low up to the ladder's bandwidth. VCC must take 20 ns or longer to rise
from 0 V, at power-up and after a brown-out to 0 V. Ramps of 20 ns, 200 ns and 1 us, with and
without iref, keep every npn13G2 at or below 1.5 V (rows vce, vce_ramp200n, vce_ramp1u and the
vce_noiref rows). A faster rise takes the common-base device of alnis_bias above 1.5 V.

Reference current
~~~~~~~~~~~~~~~~~

The reference is 200 uA sunk into the iref pin from a current source on VCC. The pin sits at 1.66 V
at tt and 1.48 to 1.77 V over the corners, so the source must keep its current with 0.60 V across
it (VCC less the pin at slow_cold, in the levels run named under Pins). The bias mirror sets every
tail from this current. A 10% step of iref moves the output tails with an overshoot of at most
1.05% (row bias_stable).

If iref is absent, late or removed, a fallback reference in alnis_bias, fed from VCC through
rppd, holds the supply current at 25 to 43% of its value with iref (row iref_fallback), and no
npn13G2 exceeds 1.5 V (rows iref_absent_vce and vce_noiref). Once iref flows, the fallback turns
itself off and iref alone sets the current. The level of an open iref pin has not been read for the rebuilt bias block. ``benches/iref_absent.sp`` brings the supply up in 20 ns with iref
absent, turns iref on from 80 to 85 ns and removes it from 125 to 130 ns. The channel's
transmission figures are characterised with iref present only. On the fallback the output is
not specified.

Self-heating and long runs
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain from a .dc slope differs from the mid-band gain (100 to 300 MHz) by -0.07 to +0.18 dB
(0.06 dB at tt). A held step moves by 0.002 to 0.94% of its height between 0.3 ns and 20 ns after
the edge (0.39% at tt), the most at fast_cold (rows doublet and thermal_tail, in the run of the
electrical characteristics). Both come from the self-heating of the npn13G2
(Thermal tail and the gain reference). The PRBS7 eye, with runs of at most seven bits, is not
closed by it. Data with long runs sees a pattern-dependent error of the same size.
