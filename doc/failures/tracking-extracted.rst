Corner tracking missed at fast_hot on the extracted OTA
======================================================

With the output mirrors at twice their first gate area (333 um2 PMOS, 384 um2 NMOS) and XCS at
1.58 pF, the schematic met tracking at every corner (0.81, 2.74 and 2.73 % at tt, slow_cold and
fast_hot). On four extracted OTAs the ac bench read 3.45 % at fast_hot against the limit of
3 %, with 2.45 % at slow_cold and 0.54 % at tt, and Q 4.28 % at fast_hot
(``signoff sim signoff/biquad.toml ac --corner CORNER`` on commit cc14522, extracted layout).

Cause: the extracted wire capacitance (270 fF on A and B, 285 fF on T, against 10 fF estimates
in the schematic) adds lag at the IX-biased nodes, and that lag grows with fc. It is largest at
fast_hot, where an HBT's gm at a fixed IX is least (kT/q at 105 C), while the lead of XCS follows
Rs Cs, which is smallest there with fast passives. At fast_hot fc at IY/IX = 0.1 read 3.45 % below a tenth of fc
at 1 with Q flat over IY/IX; at slow_cold Q fell from 0.713 to 0.689 towards IY/IX = 1, and fc
at -3 dB with it. The lead capacitor moves both ends the same way, so it cannot close a
spread of 5.9 % between the corners into 3 % either side.

Attempts, each an extracted ac run at three corners:

.. list-table::
   :header-rows: 1

   * - Mirrors (PMOS, NMOS gate area)
     - XCS
     - Tracking fast_hot / slow_cold / tt (%)
     - Offset sigma (mV)
     - Outcome
   * - W/L 20 and 3, 180 and 192 um2 (first sizes)
     - 0.94 pF
     - 2.85 / 1.39 / -
     - 5.38 (schematic, 300)
     - every row met, offset over the plan's budget
   * - W/L 80, 333 um2 PMOS
     - 1.2 pF
     - 2.22 / 2.08 / 0.52
     - 5.73 (extracted, 100)
     - offset worse in weak inversion; MP4C 89 mV short of saturation at fast_hot
   * - W/L 80, three times the first area
     - 1.58 pF
     - 3.41 / 1.46 / -
     - 5.45 (extracted, 100)
     - tracking missed
   * - W/L 40, twice the first area
     - 1.58 pF
     - 1.69 / 3.29 / -
     - -
     - tracking missed at slow_cold
   * - W/L 20 and 3, 333 and 384 um2
     - 1.58 pF
     - 3.45 / 2.45 / 0.54
     - 4.77 (schematic, 300)
     - tracking missed at fast_hot
   * - W/L 20 and 3, 288 and 307 um2 (kept)
     - 1.45 pF
     - 2.79 / 2.49 / 0.64
     - 4.91 (schematic, 300)
     - every row met

The trial runs before the last two have no kept run folder; their figures are as read at the
time. The offset sigma of the kept sizes on the extracted OTA is in the mismatch records.

Fix: the mirrors went to 1.6 times their first gate area, W/L unchanged: MP3, MP3O, MP4 and
MP4O to 75.9 um by 3.79 um, MN5 and MN6 to 30.4 um by 10.1 um, and XCS to 31 um square
(1.45 pF). The crossings then read 3.005 % at ff, 105 C, 3.0 V with fast passives (see the
crossing records), and XCS went to 31.3 um square (1.48 pF), which moves a little of the
spread from the fast corners to slow_cold. On four extracted OTAs
(``signoff sim CONFIG ac --corner CORNER``, netlists of commit 0bc1ee2, with CONFIG
signoff/biquad.toml, or mk/crossings.toml for the crossing):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ff, 105 C, 3.0 V, bcs
   * - fc_tracking_err_pct
     - 0.76
     - 2.70
     - 2.68
     - 2.90
   * - q_err_pct
     - 1.35
     - 2.64
     - 3.30
     - 3.32
   * - fc_top_khz
     - 200.7
     - 162.0
     - 257.4
     - 257.6

The other rows on these sizes are in the whole sign-off run that the README names, and in the
crossing records. The margin left on tracking is 0.1 to 0.3 % at the hot and cold ends: the
mirrors cannot grow further without a lead that follows the HBTs over temperature rather than
Rs Cs.

Missed again when read finely
-----------------------------

The ac bench then swept 20 points a decade from 1 kHz and took the -3 dB point by linear
interpolation in dB over log f between two points. That reads a second-order corner up to
0.35 % low, by a different amount at each end of the IY/IX range (the test of the bench's grid in
tests/test_measure.py). The bench now sweeps 200 points a decade from 100 Hz, which reads it
within 0.005 %, and our own row fc_tracking_crossings judges tracking at every crossing of
3.0 and 3.6 V with -40 and 105 C at each corner. On the netlists of commit 7ccfc8f (extracted
layout, ``signoff sim signoff/biquad.toml ac --corner CORNER`` with the benches of commit
39b270c) the filter read:

.. list-table::
   :header-rows: 1

   * - Point
     - fc_tracking_err_pct
   * - slow_cold (ss, 3.0 V, -40 C, wcs)
     - 3.02 (missed)
   * - ss, 3.6 V, -40 C, wcs
     - 3.07 (missed)
   * - ss, 3.0 and 3.6 V, 105 C, wcs
     - 1.42 and 1.47
   * - ff, 3.0 V, 105 C, bcs
     - 3.08 (missed)
   * - fast_hot (ff, 3.6 V, 105 C, bcs)
     - 2.88

Cause: XCS cancels the part of each OTA's lag that grows with fc, and that part did not follow
XCS over the corners. A scratch AC deck of one extracted OTA without XCS, OUT held at VREF, read
the phase of each stage's node pair against the input at IY/IX = 1 and the corner's own top fc,
and at IY/IX = 0.1 and a tenth of that fc. The growth from the bottom corner to the top one was
(deg):

.. list-table::
   :header-rows: 1

   * - Stage
     - slow_cold
     - fast_hot
   * - follower loops (S1 - S2)
     - 0.43
     - 1.11
   * - copies and gain-cell input (A - B)
     - 0.33
     - 0.67
   * - Q3/Q4 collectors (C3 - C4)
     - 0.14
     - 0.21
   * - PMOS mirror diodes (G3 - G4)
     - 0.72
     - 1.45
   * - NMOS mirror and output (OUT)
     - 0.92
     - 1.83
   * - whole Gm
     - 2.53
     - 5.27

At all twelve crossings the growth went as the corner's own fc, within 1 % at each
temperature, and rose by a third from -40 to 105 C. The lead of XCS, w Rs Cs, is the same at
every corner's own fc, since fc goes as 1/(Rs C), so it can only move the spread of 2.7 deg from
one end to the other. Two thirds of the growth came from the output mirrors, which ran in
moderate inversion at 5 uA: gm/ID was 11.9 for MP3 and 8.9 for MN5 at tt, against 21.3 and 18.6
at 0.5 uA, so their poles rose by five times, not ten, over the decade of IY.

Fix: the output mirrors went near weak inversion, so that their lag is nearly the same at both
ends of the IY/IX range. With their diode-side cascodes kept on a bias fixed at each IY, a scratch
op run at fast_hot found MP4C and MN5C more than 100 mV short of saturation, since the lower Vsg
of a mirror near weak inversion leaves its wide-swing cascode no window. Those cascodes (MP3C,
MP4C and MN5C) are gone, and the output cascodes take their gates from replicas (ip/ota.sp):
MPR, a copy of MP3 at IY/8, under MPCP, a copy of MP3OC, sets VCP, and MNR under MNC2 sets VCN2
at IY/5. M3O, M4O and M6 then sit within 3 mV of their diodes' gates at every corner, so the
mirrors copy at equal Vds. A scratch trial without the replicas, its output cascodes on the old
biases, read a mean offset of about 4 mV from the Vds of MP3O and MN6 against their diodes.

The sizes before and the two drawn versions ran whole (extracted layout, make mismatch for the
offset):

.. list-table::
   :header-rows: 1

   * - Mirrors, PMOS and NMOS
     - XCS
     - Growth without XCS, slow_cold / fast_hot (deg)
     - Worst tracking (%)
     - Offset sigma at IY/IX = 0.1, 300 samples (mV)
     - Outcome
   * - W/L 20 and 3, 288 and 307 um2, with diode-side cascodes
     - 1.56 pF
     - 2.53 / 5.27
     - 3.08 (ff, 3.0 V, 105 C)
     - 4.98 (commit 3850fb8)
     - tracking missed
   * - W/L 120 and 40, 359 and 399 um2
     - 0.82 pF
     - 1.56 / 3.10
     - 1.77 (ss, 3.6 V, -40 C)
     - 5.26
     - offset over the plan's 5.0 mV; split by device group (100 scratch samples), MN5 and MN6
       gave 2.92 mV of it at gm/ID 27 and 0.5 uA, the PMOS mirrors 2.47 mV and the core 3.89 mV
   * - W/L 120 and 100, 550 and 942 um2 (kept)
     - 0.97 pF
     - 1.84 / 3.51
     - 1.93 (ss, 3.6 V, -40 C), commit 2b4fe1b
     - 4.88 (commit 6b70628; 5.01 on the schematic OTA)
     - every row met but headroom_every_corner

The second version was not kept, and neither its commit nor its run folders are; its figures are
as read at the time.

MP3, MP3O, MP4 and MP4O are 256.8 um by 2.14 um and MN5 and MN6 307 um by 3.07 um, XCS is
25.4 um square, and C1 and C2 are units of 48.41 and 48.84 um square, set for 200 kHz and a Q
near 0.7071 at tt. Of the growth that is left, the output mirrors give 0.96 deg at slow_cold and
1.56 deg at fast_hot; the rest is IX-biased and slows with temperature, so at every process
tracking reads highest cold and lowest hot.

The whole run of signoff/biquad.toml on commit 2b4fe1b (extracted layout) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - worst of the twelve crossings
   * - fc_tracking_err_pct
     - 0.51
     - 1.89
     - 1.67
     - 1.93 (ss, 3.6 V, -40 C)
   * - q_err_pct
     - 0.97
     - 1.59
     - 3.56
     -
   * - fc_top_khz
     - 200.5
     - 162.1
     - 257.6
     -

Row fc_tracking_crossings of the same run, at each crossing of supply and temperature (%):

.. list-table::
   :header-rows: 1

   * - Process and passives
     - -40 C, 3.0 V
     - -40 C, 3.6 V
     - 105 C, 3.0 V
     - 105 C, 3.6 V
   * - tt, typical
     - 0.92
     - 0.97
     - 0.23
     - 0.14
   * - ss, wcs
     - 1.89
     - 1.93
     - 1.04
     - 1.14
   * - ff, bcs
     - 0.36
     - 0.29
     - 1.86
     - 1.67

The new mirrors also cleared the output-mirror headroom miss at fast_hot (see the note on
output-mirror headroom), and the offset row read -16.50 to 14.93 mV at mean +- 3 sigma on its 30
samples.
