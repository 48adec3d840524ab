No operating point for the whole fully differential filter
==========================================================

The first cut of biquad_fd had no operating point at tt: Newton, gmin stepping and source
stepping all failed, with or without nodesets at VREF and even from nodesets taken off a
converged neighbour. One ota_fd with its cmfb, and X1, X2 and X4 with CM1, each converged. The
whole filter converged with a differential resistor of 2 MOhm or less across VOUT, and with a
DC sweep of that resistor up to 200 MOhm, so the solution exists and is isolated; only the
solver's path to it failed.

Cause: the path passes states where the OTAs' outputs source far more than their share of IY,
and the common-mode feedback could not pull CMC high enough to sink it. The first cmfb fed CMC
from a copy of one side of its error pair, at most its tail IY and twice its share at balance.
With an ideal transconductance into CMC in place of the pair (in a scratch copy), the filter
converged when CMC could take 30 uA or more and failed when it was held to 15 uA or to IY.

Fix, in ip/cmfb.sp:

- The CMC diode carries IA - 0.75 IB: 0.125 IY at balance and up to IY, eight times as much.
  This alone converged at IY/IX = 1 but not at 0.1 or 0.5.
- A boost pair on an IX tail compares FM with FR + 0.3 V and adds up to IX into CMC. It takes
  3 nA at balance (ac bench op at tt, IY = 1 and 10 uA) and is idle in normal operation.

With both, the operating point converges at IY/IX = 0.1, 0.2, 0.5 and 1 at tt without
nodesets beyond those at VREF on the outputs. The first change raised the common-mode loop
gain sevenfold, which the next note settles.
