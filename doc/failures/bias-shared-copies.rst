Bias copies for the fully differential filter load the single-ended one
========================================================================

When the OTA's core moved to ip/ota_core.sp, the bias block took two more copies each of IX and
IY for the common-mode feedback of biquad_fd, and biquad tied them to VDD to keep them
saturated. At tt the single-ended filter then drew 40 uA more: supply power rose from 1.5963 to
1.7283 mW and supply rejection fell from 56.865 to 56.722 dB. The 12 devices sat ahead of the
OTAs in the netlist, so every mismatch draw of the OTAs moved, and the offset row's 30 samples
read 17.674 mV at mean + 3 sigma where they had read -18.238 mV at mean - 3 sigma.

Fix: ip/bias.sp keeps its four copies, and the six-copy block is a cell of its own, bias_fd in
ip/bias_fd.sp. A test holds bias_fd to bias with copies 5 and 6 made as copy 4, except that
the IY copies 5 and 6 later lost their cascode (note on the cmfb tail headroom). The benches at
tt gave the figures of commit 122608d again. Only round-off remains, up to 1e-4 of a figure
(lin at fast_hot 0.087097 against 0.087088 %), from the extraction's net names, now xcore_d1 for
D1: the tree of 122608d with the new extraction gives the new figures.

The OTA's own schematic has the same trap. Its lead network now follows the whole core where it
stood after Rs, so the schematic OTA draws its mismatch in another order: the offset row on the
schematic reads -15.749 mV at tt in place of -17.410 mV. The extracted OTA, which every row of
signoff/biquad.toml runs, is unchanged, device order included.
