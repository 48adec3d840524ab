Follower loops short of margin at slow_cold
===========================================

The loop bench at slow_cold (schematic) read a phase margin of 40.8 deg for the
flipped-voltage-follower loops, at IY/IX = 0.1 and a differential input of 0.3 V, against
the specification's 45 deg. At tt the same loops had 46.0 deg.

Cause: the lead capacitor XCS (0.94 pF) sits between S1 and S2. For one follower loop the
other side is held by its own loop, so XCS loads S1 like a capacitor to ground and puts a
pole of the 40 kOhm Rs and XCS at about 4 MHz, below the 8.9 MHz crossover. The lead it gives
Gm is needed only up to the top corner frequency.

Fix: XCS now has 20 kOhm of rppd in series on each side (RCS1, RCS2). Above about 4 MHz the
resistors isolate it from S1 and S2, while at 200 kHz the lead is nearly unchanged. That gave
the follower loops 50.0 deg at slow_cold but left 43.4 deg at fast_hot, at 0.3 V input and
IY/IX = 1, where MF carries 17.5 uA and the loop crosses 1 near 27 MHz. The source resistors
of MF and of its copies MC then went from 15 to 20 kOhm, which flattens the loop gain over
the MF current.

Loop bench (schematic), least margin of the two follower loops and of the servo:

=========  ===============  =====
Corner     Follower loops   Servo
=========  ===============  =====
tt         53.9 deg         50.5 deg
slow_cold  57.7 deg         50.9 deg
fast_hot   50.7 deg         49.2 deg
=========  ===============  =====

The ac bench (schematic) then read fc_tracking 0.38 % at tt and 2.35 % at fast_hot. The offset
bench (schematic, 30 samples at tt) moved its bound from 18.6 to 19.3 mV.

We also tried a capacitor on D1 and D2 (0.1 pF alone, and 0.1 pF or 0.05 pF behind 40 or
60 kOhm). Each gave the follower loops 54 to 72 deg but slowed them enough to move
fc_tracking at fast_hot to between 3.0 and 3.6 % (ac bench, schematic).

The same run first stopped on the measurement: at slow_cold, 0.3 V input and IY/IX = 1, |T|
of a follower loop crosses 1 three times (near 10.6, 15.4 and 28.3 MHz, with margins of 69,
102 and 65 deg). The bench now takes the least margin over every crossing, and still fails
where |T| is above 1 with its phase past -180 deg between crossings.
