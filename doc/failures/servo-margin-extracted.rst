VB servo short of margin on the extracted OTA
=============================================

The VB servo compares the mean of A and B with VR and drives VB through MPV, with a Miller
capacitor XCC from GV to VB. With XCC at 0.8 pF it had 49.2 deg at fast_hot on the schematic,
whose wire estimate on VB was small. On the first filter with four extracted OTAs the loop
bench read 41 deg for the servo at fast_hot, against the specification's 45 deg.

Cause: VB runs to the bases and collectors of all 256 Q1 and Q2 devices through the array's
middle column, and the extraction puts about 0.4 pF of wire on it (415 fF now, against a
budget of 500 fF). That load lowers the output pole of the servo, which the 0.8 pF Miller
capacitor no longer split far enough from the crossover.

Fix: XCC went to 30.4 um square (1.4 pF), which brings the crossover near 3.3 MHz, below the
VB pole. The loop bench on the extracted OTA (``signoff sim signoff/biquad.toml loop --corner
CORNER``, netlists of commit 3a726f1) then read for the servo 54.9, 55.4 and 53.2 deg at tt,
slow_cold and fast_hot.
