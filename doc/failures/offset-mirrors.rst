Offset missed at tt
===================

The first filter with the tracking fix read an output offset of sigma 10.1 mV and a
mean + 3 sigma bound of 34.5 mV (offset bench, schematic, 30 fixed-seed samples at tt,
IY/IX = 0.1; limit 20 mV).

Cause: at IY/IX = 0.1 the output mirrors carry 0.5 uA. The tracking fix had put the PMOS
mirrors at W/L = 20 and 80 um2 and the NMOS mirror at W/L = 8 and 32 um2, near weak
inversion and with no degeneration, so their Vth mismatch passed almost whole into the
output current. The MF feedback devices and their MC copies (4 um by 1 um, 10 kOhm source
resistors) added a second share through the gain-cell currents.

Fix: the PMOS output mirrors went to 60 um by 3 um (180 um2, W/L still 20), the NMOS mirror
to 16 um by 12 um (192 um2, W/L 1.33, now out of weak inversion), MF and MC to 16 um by 2 um
with 15 kOhm source resistors, and the I1 sinks and their references to 4 um by 8 um. The
offset bench at tt then read sigma 5.54 mV and a bound of 17.9 mV.

The larger devices added lag at 200 kHz, which moved fc_typical to 213 kHz and the tracking
error to 4 %. The lead capacitor XCS went from 14 um to 25 um square (0.94 pF) and C1 and C2
were retuned; a scratch ac run at tt on the schematic then gave fc = 200.0 kHz and a tracking error of
0.21 %.
