Output mirrors out of saturation
================================

The OTA's output mirrors carry i3 and i4, which run from 0.12 uA (IY/IX = 0.1, 0.3 V input)
to 8.75 uA (IY/IX = 1, 0.3 V input). Each mirror is a wide-swing cascode, so its cascode
gate must sit where both the mirror device and its cascode stay saturated over that whole
range and over the corners. The op bench judges every MOS at six points (VIN = 0.9, 1.2 and
1.5 V at IY/IX = 0.1 and 1). All figures below are from the op bench on the schematic.

We made three attempts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cascode bias
     - tt
     - slow_cold
     - fast_hot
   * - 1: one diode each for VCP and VCN2 (W/L 0.25 at 2.5 uA)
     - -123.5 mV (MP4C)
     - not finished
     - -329.7 mV (MP4C)
   * - 2: diode at IY/8 plus a floor, over a device with its gate on the diode
     - -64.3 mV (MNS)
     - not finished
     - -74.5 mV (MNS)
   * - 3: diode at IY/8 (IY/5 for VCN2) over an rppd level shift at 2.5 uA
     - +35.8 mV (MN5)
     - +47.6 mV (MN5)
     - -11.8 mV (MN5)
   * - 3, PMOS mirrors back at W/L = 20 (final)
     - +32.7 mV (MP3)
     - +47.6 mV (MU3)
     - -17.0 mV (MP4C)

Attempt 1 failed for two reasons. A diode at a fixed current must cover the whole 71:1
range of the mirror currents, and a diode in strong inversion does not follow the
weak-inversion Vgs of the cascodes over temperature, so the margin swung by about 0.3 V
between slow_cold and fast_hot. The NMOS mirror at W/L = 1.33 also had a Vdsat of 0.32 V at
8.75 uA.

For attempt 2 the bias current follows IY, so the bias covers only the 8:1 swing with input
at each IY, the bias diodes run at the density of the cascodes, the PMOS mirrors went to
W/L = 5 (30 um by 6 um, still 180 um2) to raise their Vsg at the least current, the NMOS
mirror to W/L = 3 (24 um by 8 um, 192 um2) and its cascodes to W/L = 32. The level shift under
each diode was the textbook device with its gate on the diode, which runs in triode by
design, and the op bench rightly counts it. The servo tail MNS also showed up: with A and B
held at 1.1 V, the servo pair's Vgs left its tail 0.22 V against a Vdsat of 0.29 V.

Attempt 3 replaced the triode devices by rppd resistors carrying a fixed 2.5 uA plus the
diode current, widened the servo pair (W/L 8 and 16 at L = 1 um) and raised VR from 1.1 to
1.2 V. It meets the headroom row at slow_cold, where the specification judges it, and at tt.

The W/L = 5 PMOS mirrors of attempts 2 and 3 added lag that grows with fc, and a whole
sign-off run read fc_tracking 4.53 % at fast_hot (limit 3 %). They went back to W/L = 20
(60 um by 3 um), the VCP level shift to 36 kOhm, and the tracking error at fast_hot to
2.35 % (ac bench, with the changes in the note on the follower loops). At fast_hot the PMOS
side then also misses, by 17.0 mV at MP4C.

At fast_hot the design does not meet the row. There the NMOS mirror's window is the Vgs of MN5 at the least
current, less the Vdsat of MN5 at the largest current, less the Vdsat of MN5C at the least
current, less the Vgs swing of MN5C over the 8:1 input range. At 105 C in the fast corner that
sum is about -8 mV at both IY/IX = 0.1 and 1, so no cascode bias that is fixed at each IY can
put MN5 and MN5C in saturation together. A mirror whose cascode bias follows its own input
current, or a wider window from a lower current swing, is needed. Until then the
project's own row headroom_every_corner stays pending with its best figure, -11.8 mV from
attempt 3. On the extracted OTA the op bench reads -13.0 mV at fast_hot (MP4C, .ci/run on
commit c7b777b) and -11.8 mV at the crossing ff, 105 C, 3.0 V with fast passives (crossing
records).

The rppd level shift falls at fast_hot (bcs resistors) while the Vdsat it must cover rises,
so attempt 3 gave up about 25 mV at fast_hot against attempt 2's PTAT-like triode shift.
The psrr bench at tt (schematic) fell from 81.5 to 67.3 dB with these changes, still well
above 30 dB.

The op bench at slow_cold also read -171 mV once, at VIN = 0.9 V and IY/IX = 1, because
ngspice had settled the whole filter from a cold start on a second DC solution with VOUT near
0.73 V. The bench now sets nodesets at VOUT = VIN and N1 = VREF for each VIN and reads +47.6 mV
there. A transient started on that state at slow_cold shows that it does not hold (see the
note on the second DC solution).

The mirrors of ota have since gone near weak inversion for corner tracking (see the note on
tracking on the extracted OTA), and their diode-side cascodes MP3C, MP4C and MN5C, whose window
the lower Vsg would have closed, are gone. The diodes now set their own Vds, and the output
cascodes' gates come from replicas of the mirror and its cascode at a current that follows IY,
so each output device copies at its diode's Vds at every IY and corner. The op bench on the
extracted OTA (whole run of signoff/biquad.toml on commit 2b4fe1b) finds every device of the
output stage at least 78 mV inside saturation at the three corners (the diode MN5 at fast_hot),
and no MOS short of it anywhere. The row still misses there by 0.40 mV, at the diode-connected
Q2 of X4, whose Vce is its Vbe, 0.3996 V against the bench's 0.4 V, at VIN = 1.5 V and
IY/IX = 1. ota_fd keeps the wide-swing mirrors of attempt 3, and biquad_fd's row misses as before.
