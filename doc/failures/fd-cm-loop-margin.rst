Common-mode loops of biquad_fd short of margin
==============================================

The first loop bench of biquad_fd (``signoff sim signoff/biquad_fd.toml loop --corner
CORNER``, schematic), on the cmfb whose CMC diode then carried 0.125 IY with no degeneration
in its error pair, breaks each common-mode loop at its CMC net with a Tian probe, the
cmfb on the driving side and the trim gates of the OTAs on the other. Both loops read far
below the 45 deg of row loop_margin; the N1 loop is unstable. The margins hardly move with
the differential input (within 0.1 deg from 0 to +-0.3 V), so the followers of the cmfb do
sense the common mode linearly.

=========  ===============  ===============  ===============  ===============
Corner     N1, IY/IX = 1    N1, IY/IX = 0.1  VOUT, IY/IX = 1  VOUT, IY/IX = 0.1
=========  ===============  ===============  ===============  ===============
tt         -33.2 deg        -2.7 deg         25.4 deg         48.4 deg
slow_cold  -32.0 deg        -2.7 deg         26.8 deg         49.2 deg
fast_hot   -35.1 deg        -7.9 deg         22.6 deg         43.1 deg
=========  ===============  ===============  ===============  ===============

Cause: the loops have far more gain-bandwidth than they need, and a pole at CMC near
their crossover. At tt and IY/IX = 1, |T| of the N1 loop falls as an integrator (CG and the
OTA outputs) and still reads 41 dB at 100 kHz, so it would cross 1 near 11 MHz; the phase is
-95 deg at 100 kHz, -139 deg at 1 MHz and passes -180 deg between 1.8 and 3.2 MHz. The CMC diode carries 0.125
IY and feeds six trim gates of 8 by 8 um on N1 (two on VOUT), a current gain of 4.8, so the
gate capacitance of the trims sets a pole at CMC that scales with IY as the gain does. In the
Tian probe's voltage run, which drives the trim gates from the source and leaves them off
CMC, the N1 loop read -116 deg at 1 MHz against -139 deg with them. Even without the trim
gates, the stage from DA to CMC has a pole near 3 MHz. The N1 loop, whose trims carry three
times the current of VOUT's, is the worse.

We first tried these on scratch copies at tt, differential input 0:

=======================================================  ==============  ==============
Change                                                   IY/IX = 1       IY/IX = 0.1
=======================================================  ==============  ==============
none (N1)                                                -33.2 deg       -2.7 deg
CG1 9 pF a side, the most the cap budget allows          15.7 deg        35.9 deg
trims 2 by 2 um, CMC diode 2.5 by 2 um (W/L kept)        -21.3 deg       13.1 deg
both                                                     42.0 deg        62.2 deg
none (VOUT)                                              25.4 deg        48.4 deg
CG2 5 pF a side (VOUT)                                   50.8 deg        65.7 deg
=======================================================  ==============  ==============

So CG alone cannot hold N1: dividing the measured T of N1 by a constant k, as a larger CG
does, needs k above 10 at IY/IX = 1 (43.9 deg at k = 10), while the largest CG1 that the 42 pF
budget of cap_cmim allows reads 15.7 deg. The gain-bandwidth of the N1 loop has to come down in the cmfb (a
smaller current gain from the CMC diode to the trims, or a degenerated error pair) with the
pole at CMC moved up, and CG then sized for what is left. CG2 near 5 pF holds VOUT at tt.
A larger CG also adds to C1 or C2, so CF must shrink with it to keep fc and Q.

Fix: 40 kOhm of rppd under each device of the error pair, CG1 at 4 pF a side, and the CMC
diode's bleed cut from 0.75 IB to 0.5 IB, so the diode carries 0.25 IY at W/L 2.5: the pair's
gm and the current gain from the diode to the trims both fell, and the pole at CMC rose. The
boost pair went to 2 IX so that the operating point still converges at every IY/IX. The loop
bench at tt (schematic, with the boost pair still at IX, which is idle there) read 59.7 deg on N1 and 79.3 deg on VOUT,
worst over IY/IX = 0.1 and 1 and VIN_d 0 and +-0.3 V. The first whole run then read 40.4 deg on
N1 at fast_hot, IY/IX = 0.1 and rest, crossing over at 418 kHz near the CMC pole, whose diode
carries only 0.25 uA there; CG1 went from 4 to 6 pF a side, with CF1 at 2.06 pF a half to keep
C1. The whole run on commit 3a141e1 then read 62.9,
70.6 and 52.1 deg on N1 and 76.6, 80.3 and 70.9 deg on VOUT at tt, slow_cold and fast_hot.
