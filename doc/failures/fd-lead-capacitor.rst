Lead capacitor of ota_fd sized for a lag it does not have
=========================================================

ota_fd took ota's lead capacitor XCS (1.56 pF across Rs, behind RCS1 and RCS2). On the gm
bench of biquad_fd (one ota_fd, outputs held at VREF, schematic) its Gm at 200 kHz and
IY/IX = 1 read +0.73, +2.03 and -0.68 deg at tt, slow_cold and fast_hot, against -0.66, +0.75
and -2.26 deg for ota's schematic.

Cause: XCS was sized to cancel a lag that included the MN5/MN6 mirror, which ota_fd does not
have. Against ota's schematic with the same wire estimates on A, B, T and VB (a trial copy of
ip/ota.sp; the estimates moved its phase by under 0.1 deg), ota_fd lags 1.3 to 1.7 deg less at
200 kHz (IY/IX = 1) and 0.5 to 0.6 deg less at 20 kHz (IY/IX = 0.1). XCS's lead
is ten times larger at 200 kHz than at 20 kHz, so the surplus acts at the top ratio only: it
lowers Q there and moves fc at IY/IX = 1 down against the lower ratios at every corner.

As a cross-check we fitted, as the ac post does, an ideal-capacitor filter (C1 = 14.1 pF,
C2 = 28.1 pF, four equal OTAs) built from each OTA's Gm over 1 kHz to 2 MHz. This trial
calculation, kept as no bench, gives fc(0.1) / (0.1 fc(1)) - 1 and follows the filter's ac only
in its movement with XCS. With 1.56 pF ota_fd read +5.5 % at slow_cold and +1.2 % at fast_hot,
against +3.7 and -1.6 % for ota's schematic and +3.2 and -2.5 % for the extracted ota.

Attempts, XCS square of side s, ota_fd schematic. Phases are Gm's at 200 kHz, IY/IX = 1, and at
20 kHz, IY/IX = 0.1; the centre is the mean of slow_cold and fast_hot at 200 kHz.

.. list-table::
   :header-rows: 1

   * - s (um)
     - pF
     - 200 kHz, sc / fh (deg)
     - Centre (deg)
     - 20 kHz, sc / fh (deg)
     - Trial tracking, sc / fh (%)
   * - 32.1
     - 1.56
     - +2.03 / -0.68
     - +0.68
     - -0.47 / -1.10
     - +5.48 / +1.21
   * - 30
     - 1.36
     - +1.40 / -1.12
     - +0.14
     - -0.53 / -1.15
     - -
   * - 28.5
     - 1.22
     - +0.97 / -1.43
     - -0.23
     - -0.58 / -1.18
     - -
   * - 27
     - 1.10
     - +0.56 / -1.71
     - -0.58
     - -0.62 / -1.21
     - +2.86 / -1.01
   * - 26
     - 1.02
     - +0.29 / -1.90
     - -0.81
     - -0.65 / -1.23
     - +2.39 / -1.41
   * - 25
     - 0.94
     - +0.04 / -2.08
     - -1.02
     - -0.67 / -1.24
     - +1.93 / -1.80
   * - 24
     - 0.87
     - -0.21 / -2.25
     - -1.23
     - -0.70 / -1.26
     - -

Fix: XCS at 26 um square (1.02 pF). Its 200 kHz phase centres at -0.81 deg, where ota's
schematic centres (-0.76 deg), with a smaller spread between slow_cold and fast_hot (2.2
against 3.0 deg), and at slow_cold and fast_hot both phases are smaller than ota's:

.. list-table::
   :header-rows: 1

   * - OTA
     - 200 kHz, IY/IX = 1: tt / slow_cold / fast_hot (deg)
     - 20 kHz, IY/IX = 0.1: tt / slow_cold / fast_hot (deg)
   * - ota, extracted, 1.56 pF
     - -1.08 / +0.41 / -2.79
     - -1.47 / -1.11 / -1.93
   * - ota, schematic, 1.56 pF
     - -0.66 / +0.75 / -2.26
     - -1.28 / -0.95 / -1.70
   * - ota_fd, schematic, 1.56 pF
     - +0.73 / +2.03 / -0.68
     - -0.76 / -0.47 / -1.10
   * - ota_fd, schematic, 1.02 pF
     - -0.74 / +0.29 / -1.90
     - -0.91 / -0.65 / -1.23

We matched the schematics, not the extracted ota: drawing ota moved its 200 kHz phase by -0.3
to -0.5 deg and its trial tracking by -0.5 to -1.0 %, a lag that ota_fd's schematic estimates do
not hold. XCS is derived again on ota_fd's extraction once it is drawn. RCS1 and RCS2 stay at
20 kOhm. On ota's schematic, XCS at 25 um square moved the follower-loop margins by at most
0.12 deg from 1.56 pF (loop bench at tt, slow_cold and fast_hot).

Runs: ``signoff sim signoff/biquad_fd.toml gm --corner CORNER`` for ota_fd, ``signoff sim
signoff/biquad.toml gm --corner CORNER`` (extracted, ``make extract``) and the same with
``--schematic`` for ota. On the filter, fc_tracking of biquad_fd then read 0.63 % at tt and
2.15 % at slow_cold, its worst corner (whole run of signoff/biquad_fd.toml, in the README).
