Channel model
=============

The channel model (``alnis/model.py``) is a cascade of three linear parts and one static
nonlinearity, from the differential source EMF e(t) to the differential output v(t) across the
100 ohm load:

.. math::

   I(s) = G(s)\,E(s), \qquad X(s) = Z(s)\,I(s), \qquad
   y = x + c_3 x^3 + c_5 x^5, \qquad V(s) = A(s)\,Y(s) + N(s)

.. list-table::
   :header-rows: 1

   * - part
     - blocks
     - fitted from
     - fit
   * - G(s), Norton current over source EMF
     - alnis_bias, alnis_inbuf, alnis_predrv
     - AC sweep, collectors held at the ladder's DC level by voltage sources
     - vector fit, 1 real pole and 2 complex pairs, with a constant
   * - Z(s), transimpedance a1 to a7
     - alnis_ladder, alnis_coil, with the pre-driver's collectors and the output driver as load
     - AC sweep, 1 A test current into a1p and out of a1n, input idle
     - vector fit, 2 real poles and 4 complex pairs
   * - c3, c5, compression of the output driver
     - alnis_outdrv, driven from the ladder, loaded with 100 ohm and the pads
     - DC sweep of the same test current from -6 to 6 mA (about +-280 mV at a7)
     - least squares on x, x^3 and x^5, divided by its own slope at zero
   * - A(s), output over a7
     - alnis_outdrv, as above
     - the same AC sweep as Z(s)
     - vector fit, 2 real poles and 1 complex pair, with a constant
   * - N(s), output noise
     - the whole channel
     - ``.noise`` of v(outp,outn), 10 MHz to 40 GHz
     - Gaussian noise from a seeded generator, shaped to the density

Each rational part is held in pole-residue form, H(s) = d + sum of r_k/(s - p_k), as scikit-rf's
vector fitting returns it. Its zeros are the roots of the numerator over the common denominator.
The time response advances every mode x' = p x + u exactly for an input that is linear between
samples (a first-order hold), at 1 ps steps for the pattern runs and 0.5 ps for the step. Every
run starts settled at its first sample. Noise outside 10 MHz to 40 GHz is taken as zero.

The model bench (``python3 -m alnis.modelbench``, bench ``model`` in ``signoff/alnis.toml``) writes
and runs its own decks in the run folder through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so
every part is fitted at the corner of the run, with the drawn blocks extracted. Three decks each
hold one copy of the top cell, taken from ``ip/alnis.sp`` with its wire loads: the channel (ladder
sweep, driver sweep and ``.noise``), its front end alone with its collectors held at the channel's
ladder level (G and the input impedance), and the channel without its load (the output impedance
for S22). They run one after the other, because one operating point of all three copies together
failed to converge at fast_hot, and ngspice's fallback to a transient operating point then ran for
more than 17 minutes. The AC sweeps run from 100 kHz to 100 GHz at 40 points a decade. The last
deck is ``benches/step.sp`` itself, so the transistor step and the
model's step see the same 20 ps input edges. The bench then prints the figures below, writes the
fit (``model.npz``) and a Touchstone file, and exits non-zero when ngspice reports an error, a raw
file is missing or garbled, or a fit fails.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - rise_err_pct
     - 20-80% rise of the model's step against the transistor step, relative error (row model_rise)
   * - eye_pct
     - vertical opening of the PRBS7 eye at 10 Gb/s as a share of the swing, from an 800 mVppd
       source over 635 bits, with the first 127 left out and the model's noise added from seed 20
       (row model_eye)
   * - ladder_undershoot_pct
     - undershoot of the step response of Z(s) with a zero rise time (row model_undershoot)
   * - ladder_zero_pos_ghz, ladder_zero_neg_ghz
     - the real-axis zero pair of Z(s), as s/2 pi
   * - ladder_notch_ghz, ladder_notch_sigma_ghz
     - the complex zero pair nearest the imaginary axis, imaginary and real part over 2 pi
   * - \*_fit_err_pct
     - largest error of each fit over the sweep, as a share of the sweep's largest magnitude
   * - driver_c3_per_v2, driver_c5_per_v4, driver_hd3_dbc
     - normalised compression terms, and the HD3 that they give at 600 mVppd out
   * - noise_uvrms
     - the noise density integrated from 10 MHz to 10 GHz

The records below were made on the commits that each names, before the thermal cancellation
branches, the ladder's re-centring at scale 1.2 and the rebuilt bias block, and were not run again
on the present design. The model rows of the README's results table (model_rise, model_eye,
model_undershoot) are from the signoff run on commit 96d1423. The model still fits its
low-frequency part from AC sweeps, which ngspice's self-heating error affects below about 200 MHz
(AC self-heating note).

Coupling zeros
--------------

The negative mutual inductance in the tap branches puts a real zero pair into Z(s). With Lc3 and
Lc5 in place the branches keep only the alternate coupling M26. The fit then finds the pair at
+20.9 and -18.0 GHz at typical, with the notch of the alternate coupling at 26.3 GHz, 2.5 GHz left
of the axis (the make touchstone run below). Without Lc3 and Lc5 it found +16.3 and -14.3 GHz and
a notch at 63.0 GHz (the fault runs below, on commit 313789d).

A nodal analysis of the ideal ladder, which contains no fitted element, places the pair where the
fit does. ``python3 tools/ladder_zeros.py`` builds it from the element values in ``ip/``, with
6 ohm in the C5 branch and no stage capacitance, and gives +20.80 and -18.07 GHz and a notch at
26.45 GHz. With ``--no-lc`` it gives +16.34 and -14.39 GHz and a notch at 64.0 GHz. Both were run
on commit 1c4330b, whose coil and ladder equal those of commit 313789d. The pair does not sit at
1/sqrt(M24 C3) (40.75 GHz, printed by the same tool), because the three couplings and both tap
branches act together. Without the compensation the pair moves towards the origin, and the
undershoot of the ladder's own step grows about threefold.

Fit errors and agreement
------------------------

The figures below are from ``make touchstone`` on commit 4c26b69 (the model bench at each corner,
extracted drawn blocks), and they come from the model except rise_transistor_ps, which is the
transistor step of the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - ladder fit
     - driver fit
     - output impedance fit
     - compression fit
     - zero pair (GHz)
     - notch (GHz)
   * - tt
     - 0.0001%
     - 0.017%
     - 0.10%
     - 0.012%
     - +20.95, -18.01
     - 26.29
   * - slow_hot
     - 0.0000%
     - 0.022%
     - 0.21%
     - 0.082%
     - +20.46, -16.68
     - 25.15
   * - slow_cold
     - 0.0001%
     - 0.020%
     - 0.13%
     - 0.011%
     - +19.95, -17.27
     - 25.12
   * - fast_cold
     - 0.0002%
     - 0.012%
     - 0.07%
     - 0.019%
     - +21.72, -18.87
     - 27.63
   * - fast_hot
     - 0.0001%
     - 0.014%
     - 0.08%
     - 0.010%
     - +22.17, -18.78
     - 27.65

.. list-table::
   :header-rows: 1

   * - corner
     - rise_transistor_ps
     - rise_model_ps
     - rise_err_pct
     - eye_mv
     - eye_pct
     - ladder_undershoot_pct
     - bench time
   * - tt
     - 33.80
     - 33.38
     - 1.23
     - 668.7
     - 98.63
     - 1.32
     - 15 s
   * - slow_hot
     - 38.66
     - 38.51
     - 0.40
     - 712.0
     - 95.52
     - 1.15
     - 22 s
   * - slow_cold
     - 35.63
     - 35.19
     - 1.24
     - 606.1
     - 97.69
     - 1.29
     - 15 s
   * - fast_cold
     - 30.95
     - 30.37
     - 1.87
     - 598.9
     - 97.73
     - 1.45
     - 15 s
   * - fast_hot
     - 32.27
     - 31.89
     - 1.15
     - 715.6
     - 98.91
     - 1.34
     - 17 s

The bench time is the four ngspice runs and the fit on one thread, with other simulations sharing
the machine. The hot corners take longest, mostly in their operating points.

At typical the transistor prbs bench (``signoff sim signoff/alnis.toml prbs --corner tt``, run by
make datasheet on the same commit) reads 656.0 mV of eye in 670.3 mVppd of swing (97.86%), and the
model 668.7 mV in 678.0 mVppd (98.63%). The model's noise_uvrms at typical reads 398.6 uVrms in
the make touchstone run, and the noise row 398.5 uVrms in the run of the README's results table
(section Results), on the same circuits. Both integrate a ``.noise`` density of the channel from 10 MHz to 10 GHz.

The self-heating doublet is modelled. Fitting from 100 kHz puts one pole and zero pair near
14 MHz into G(s), Z(s) and A(s), and between 100 kHz and 100 MHz the fitted A(s) rises by 0.31 dB
and G(s) by 0.19 dB (the tt fit of the make touchstone run). One time constant stands in for the
devices' spread of thermal time constants. The slow tail of a long held level (about 4% over
20 ns on the transistors, in Thermal tail and the gain reference) is therefore carried only in
its sum. On the PRBS7 eye the model reads 12.7 mV (1.9% of the swing) above the transistors at
typical, and this difference bounds what the single time constant and the parts listed at the end
cost there.

The model_undershoot row
------------------------

The row model_undershoot holds ladder_undershoot_pct at 2.3% at every corner. With the coil as
drawn the figure reads 1.15 to 1.45% over the five corners (table above). With Lc3 and Lc5 left
out it reads 3.22 to 4.41% (runs below), so the limit lies between the two, 0.85 points above the
highest compensated figure and 0.92 points below the lowest uncompensated one. The figure is taken
with a zero rise time because the bench's 20 ps edges hide most of the compensation's effect. Under
the fault the model's step of the whole channel with those edges (undershoot_model_pct) reads only
1.74 to 2.21%, below the 2.5% of the undershoot row.

The fault compensation_missing (``tests/faults/compensation_missing.patch``) removes Lc3 and Lc5
and their loss from ``ip/alnis_coil.sp``. For the table below it was applied to a copy of the
project at commit 313789d, and ``signoff sim signoff/alnis.toml model --corner CORNER`` was run
there at each corner. Every figure is from the model. The faults check of ``signoff run signoff/alnis.toml`` on
commit 093f043 applied the same patch to a copy and caught it on model_undershoot.

.. list-table::
   :header-rows: 1

   * - corner
     - ladder_undershoot_pct
     - model_undershoot
     - zero pair (GHz)
     - notch (GHz)
     - bench time
   * - tt
     - 3.89
     - missed
     - +16.28, -14.25
     - 62.96
     - 39 s
   * - slow_hot
     - 3.22
     - missed
     - +15.90, -13.22
     - 59.93
     - 81 s
   * - slow_cold
     - 3.80
     - missed
     - +15.53, -13.63
     - 60.19
     - 43 s
   * - fast_cold
     - 4.41
     - missed
     - +16.89, -15.16
     - 66.31
     - 51 s
   * - fast_hot
     - 3.91
     - missed
     - +17.21, -14.91
     - 66.13
     - 143 s

Long records
------------

``make model-eyes`` runs the model bench at one corner (CORNER=tt by default) and then
``python3 -m alnis.records eyes`` on its fit. It runs PRBS7 (5 periods) and PRBS15 (2 periods) at
10 Gb/s from an 800 mVppd source with 20 ps edges, the model's noise added from seed 20, the first
period left out. It also writes the one-sided output spectrum of the second PRBS15 period
(``build/model_records_CORNER/prbs15_spectrum.csv``) and runs a 1 GHz tone sized to 600 mVppd out.
The figures below are from ``make model-eyes`` at tt on commit 4c26b69, and all come from the model.

.. list-table::
   :header-rows: 1

   * - record
     - figure
   * - PRBS7 eye
     - 668.7 mV in 678.0 mVppd (98.63%)
   * - PRBS15 eye
     - 665.7 mV in 679.3 mVppd (98.00%)
   * - output spectrum at 1 GHz
     - -76.6 dBm/Hz (into 1 ohm)
   * - spectrum at 5, 7.5 and 20 GHz, against 1 GHz
     - -5.3, -13.8 and -66.8 dB
   * - spectrum from 25 to 40 GHz
     - -144.0 dBm/Hz, the noise floor
   * - HD3 of a 1 GHz tone at 596 mVppd out
     - -53.3 dBc

``make touchstone`` runs the model bench at the five corners and collects
``build/touchstone/alnis_CORNER.s2p``, written with scikit-rf in real and imaginary form with a
100 ohm differential reference at both ports. S21 is twice the model's small-signal output over
the source EMF, S11 comes from the fitted input impedance and S22 from the fitted output
impedance. S12 is zero because the model is unilateral. The figures below are read back from those
files by ``python3 -m alnis.records touchstone`` (commit 4c26b69), and all come from the model.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 100 kHz
     - -3 dB bandwidth
     - attenuation at 20 GHz
     - return loss to 7.5 GHz
   * - tt
     - 4.31 dB
     - 7.71 GHz
     - 22.4 dB
     - 14.77 dB
   * - slow_hot
     - 5.66 dB
     - 6.89 GHz
     - 26.5 dB
     - 13.18 dB
   * - slow_cold
     - 3.59 dB
     - 7.48 GHz
     - 25.3 dB
     - 14.56 dB
   * - fast_cold
     - 3.06 dB
     - 8.32 GHz
     - 18.6 dB
     - 14.49 dB
   * - fast_hot
     - 4.91 dB
     - 7.89 GHz
     - 19.8 dB
     - 14.78 dB

What the model leaves out
-------------------------

* The input buffer and pre-driver are linear in the model. Their compression is about as large
  as the output driver's, so the model's HD3 (-53.3 dBc at typical) reads about 6 dB better than
  the transistor hd3 bench (-46.9 dBc, row hd3 in the README, section Results). Its swing at
  800 mVppd is about 1% larger than on the transistors.
* The pre-driver is taken as an ideal Norton source into the ladder, so the ladder's voltage does
  not act back on its input through the collector-base capacitance.
* The output driver's compression is static, and its DC sweep includes the self-heating that the
  AC sweep shows as the doublet.
* Common mode, supply and reference noise, mismatch and offset are not modelled, and S12 is zero.
* The noise is stationary and Gaussian, from ``.noise`` at the bias point, so it does not follow the
  signal.
