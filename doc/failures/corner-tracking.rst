Corner tracking missed at fast_hot
==================================

The first full-size filter read fc_tracking_err_pct = 3.11 % at fast_hot (ac bench,
schematic; limit 3 %) and 2.25 % at tt. The fitted f0 tracked IY/IX within 0.5 %, but Q
rose with fc, from 0.696 at IY/IX = 0.1 to 0.714 at 1, and fc at -3 dB follows Q.

Cause: the excess phase of each OTA at the corner frequency was not constant over the
range. A one-OTA AC run at tt, split by stage, gave these lags:

================================  ==================  ====================
Stage                             IY/IX = 1, 200 kHz  IY/IX = 0.1, 20 kHz
================================  ==================  ====================
to A and B (IX-biased)            0.44 deg            0.04 deg
Q3 collector node C3              0.40 deg            0.27 deg
output mirror gate G3             1.08 deg            0.37 deg
whole Gm                          2.37 deg            0.82 deg
================================  ==================  ====================

The output mirrors (W/L = 5) were in strong inversion at IY/2 = 5 uA, so their poles rose
by far less than ten times over the decade of IY.

Fix: the PMOS output mirrors went to W/L = 20 and the NMOS mirror to W/L = 8 at the same
gate area (so their matching at IY/IX = 0.1, where the offset is judged, is unchanged), the
Q3/Q4 cascodes and their bias diode MNCN to W/L = 16, and a 0.3 pF cap_cmim (XCS) across Rs
gives Gm a phase lead proportional to frequency, which cancels the part of the lag that
grows with fc. The lag difference between the two settings fell from 1.55 to 0.12 deg at
tt, -0.07 deg at slow_cold and 0.41 deg at fast_hot, and Q became flat over IY/IX.

A second cause then showed: the IY tail mirror MNY/MNT (L = 2 um) copied 0.988 IY at 10 uA
and 1.004 IY at 1 uA, because T sits 0.2 V below NY at 10 uA. That is a 1.6 % Gm ratio
error. MNY and MNT went to L = 8 um at the same W/L, which brings the ratio error to 0.6 %.
