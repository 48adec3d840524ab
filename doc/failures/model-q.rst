Model Q against the transistors
===============================

The model bench read Q at IY/IX = 1 as 0.7102 where the filter's ac on four extracted OTAs
read 0.6952, 2.2 % high and on the other side of 0.7071, and fc as 198.5 against 200.6 kHz
(`signoff sim signoff/biquad.toml model --corner tt` on commit 8373afd). The locked row
model_fc judges fc alone, so it passed.

Cause: the model carried each OTA's excess as one lag fitted to the phase of Gm alone, over
20 to 200 kHz at every IY/IX, and kept |Gm| at its DC value. The Rs bypass capacitor XCS is a
lead network, and its |Gm| rises as its phase advances; with the OTA's poles it leaves Gm as
below, from the model bench's AC table of one OTA at tt, IY/IX = 1 (commit b61af2d), beside the
excess now fitted to it (Gm0 is the slope of the DC curve):

==========  ==============  ===========  ==========  ===========
Frequency   abs(Gm) / Gm0   Phase (deg)  Fit, abs    Fit, phase
==========  ==============  ===========  ==========  ===========
66.7 kHz    1.0010          -0.34        1.0009      -0.34
105.7 kHz   1.0025          -0.54        1.0024      -0.54
210.8 kHz   1.0097          -1.14        1.0094      -1.14
420.6 kHz   1.0372          -2.72        1.0368      -2.71
594.2 kHz   1.0705          -4.58        1.0712      -4.61
==========  ==============  ===========  ==========  ===========

The corner fit reads |H| up to twice fc, where that rise lowers the transistors' Q. Written as
1/H - 1 = s a1 + s^2 a2, the filter's ac and the old model agreed within 0.15 % to 30 kHz and
parted above it, by 1.6 % in a2 and 0.9 % in a1 at 200 kHz beyond the lag's own share. In a
trial, whose folder was not kept, the old model with Gm(jw) taken point by point from a 1 kHz to
20 MHz AC run of the same OTA read fc 200.53 kHz and Q 0.6951, so the OTA's Gm near the corner
makes the whole gap, not the pins' capacitance, go or the bias block's idle loads. At
IY/IX = 0.1 |Gm| falls with one pole instead, and the old model read Q 0.7145 there against the
filter's 0.7142.

Fix: each OTA's excess is now (1 + s z)/(1 + s (tau + z) + s^2 p), fitted by least squares to
complex Gm from a third to three times each ratio's corner, against the DC curve's slope, and
it fails on a pole in the right half-plane or a miss above 0.2 % of |Gm|. tau is still the
first-order delay, and the transient keeps it alone. The model bench runs the filter's ac at
each fitted IY/IX and prints q_model_err_pct, the worst of the four, which our row q_model holds
at 1 %. The model bench on commit b61af2d, extracted OTA, bias block on its schematic:

==========  =======  ============  ===============  ================  ============
Corner      Q model  Q transistor  q_model_err_pct  fc_model_err_pct  fc_model_khz
==========  =======  ============  ===============  ================  ============
tt          0.6953   0.6952        0.020            0.048             200.46
slow_cold   0.6850   0.6848        0.029            0.037             161.68
fast_hot    0.7176   0.7177        0.014            0.064             257.51
==========  =======  ============  ===============  ================  ============

The filter's ac at the four ratios took 45 s of the bench at tt, against 11 s for IY/IX = 1 alone
on commit 8373afd, and 66 s at slow_cold.
