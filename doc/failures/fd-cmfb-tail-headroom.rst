Error-pair tails of the cmfb out of saturation
=============================================

The first op bench of biquad_fd (``signoff sim signoff/biquad_fd.toml op --corner CORNER``,
schematic) judges every MOS and npn13G2 of the filter at IY/IX = 0.1 and 1 and differential
input 0 and +-0.3 V. Its least saturation margin is set at every corner by the cascodes MCY5
and MCY6 of bias_fd, the IY copies that feed the error-pair tails (IYI) of the two cmfb, at
IY/IX = 1 and every input:

=========  ==========  ==========  ===============
Corner     vds         vdss        margin
=========  ==========  ==========  ===============
tt         0.021 V     0.342 V     -321.7 mV
slow_cold  0.012 V     0.422 V     -409.5 mV
fast_hot   0.040 V     0.282 V     -242.1 mV
=========  ==========  ==========  ===============

Cause: the tail sits at FR less the Vgs of the error pair. At tt and IY = 10 uA, FR is 1.954 V
(VCM of 1.2 V plus the follower's Vsg) and MEB has a Vgs of 0.929 V at 5 uA, so the tail is at
1.025 V; the copy's stacked cascode has its gate on the IY pin at 2.272 V and its source at
1.005 V, so it needs the tail near 1.35 V. At IY = 1 uA the tail is at 1.119 V and the
cascode's source at 0.613 V, and the copy is saturated.

At fast_hot the same run also finds MP3C and MP4C of X1 and X4 at -14.9 mV (vds 0.123 V, vdss
0.138 V, IY/IX = 1, differential input -0.3 and +0.3 V), and Q1 and Q2 of X1 and X4 0.1 to
0.2 mV under the bench's least Vce of 0.4 V (IY/IX = 0.1, +-0.3 V). Q1 and Q2 are diode-connected, so their Vce is
their Vbe. All other devices keep at least 32 mV at tt and 45 mV at slow_cold.

Fix: copies 5 and 6 of IY in bias_fd, which feed the error pairs' tails, have no cascode, so
they need about 0.55 V instead of 1.35 V. Their current only sets where CMC balances, which the
loop trims. The op bench at tt (schematic) then read a least margin of 32.5 mV, in MP3 and MP4,
and the tail copies are no longer the worst devices.
