Model THD against the transistors
=================================

The model's THD for the specification's input (10 kHz, 0.2 V amplitude about VREF, IY/IX = 1)
read -83.5 dBc at tt, -85.0 dBc at slow_cold and -69.5 dBc at fast_hot, while the filter's
transient on four extracted OTAs read -68.6, -70.9 and -65.0 dBc, all from HD2 (``make thd``,
transistor runs on commit fc778a2, model runs on commit 1a8ee42). The stretch row, which judges
the model, asks -50 dBc, so both met it; but at tt the model read 15 dB under the filter.

Cause: the model carried the OTAs' DC curves, driven on the input that each OTA has in the
filter, and one lag of Gm at vd = 0. Its even terms of X1 and X4 cancel at DC, as the
transistors' do (their DC transfer gives -85.0 dBc at tt). The rest of the transistors' HD2 is
dynamic: -79.3 dBc at 2.5 kHz and -68.6 dBc at 10 kHz at tt, in proportion to the frequency and
90 deg from the static term. One OTA with OUT held at VREF shows where it comes from (``make
hd2-source``, the THD record's section on the source): Gm's delay moves with vd, by 22.9 ns/V
driven on INP and 36.0 ns/V on INN at tt, with one sign on both drives, so the dynamic second
harmonic adds between X1 and X4 where the static one cancels. The i4 branch reaches OUT through
the NMOS mirror MN5 and MN6, one mirror more than i3, and a mirror's delay falls as its current
rises. With that mirror made fast in a copy of ip/ota.sp, the skew and the dynamic part go away
and the static part stays.

Fix in the model: each drive of each OTA carries its delay skew, a polynomial in vd fitted by
the model bench to Gm's phase at 10 kHz at five DC inputs, which puts out -F'(vd) s(vd) dvd/dt.
The THD record gives the model against the transistors at the three corners.

Cures in the circuit were tried on copies of the schematic OTA at tt (``make hd2-source``, plans
g3_cap_xcs and half_nmos_g3_1p with their hd2 and project benches; the ac plans on commit 1972b34,
the others on commit c004f13 with only the tool changed since). Both balance the two output
paths' delays. The copies carry no wire loads, so their tracking reads higher than the extracted
filter's 2.86 % at slow_cold; the table compares them with the unchanged schematic OTA.

.. list-table::
   :header-rows: 1

   * - Variant
     - One-OTA dynamic HD2, INP and INN (dBc)
     - fc_tracking at slow_cold (%)
     - Q error at slow_cold (%)
     - Offset, mean - 3 sigma of 30 (mV)
   * - schematic OTA as it is
     - -74.8, -73.9
     - 3.27
     - 3.73
     - -17.4
   * - 2 pF cap_cmim from G3 to VDD, XCS from 1.56 to 1.98 pF
     - -101.9, -99.8
     - 4.21
     - 5.03
     - not run (no MOS changed)
   * - MN5 and MN6 at half their gate area, 1 pF cap_cmim from G3 to VDD
     - -90.4, -98.5
     - 3.74
     - 4.00
     - -19.4

Neither cure is taken. The capacitor on G3 adds excess phase that grows as IY falls, and takes
fc_tracking and the Q row past their limits at slow_cold on the schematic. The shorter NMOS
mirror brings the offset within 0.6 mV of its 20 mV limit and costs tracking too. Either would
also need the drawn OTA redrawn and extracted again. So the transistors stay at -68.6 dBc at tt
(the goal was -75 dBc), and the model now predicts that figure. A cure that holds tracking would
go with the work on corner tracking (see the note on corner tracking), where the excess phase at
low IY/IX is what sets the margin.

With the output mirrors near weak inversion
-------------------------------------------

The output mirrors have since gone near weak inversion and lost their diode-side cascodes, for
corner tracking (see the note on tracking on the extracted OTA). The filter's HD2 is now mostly
static: on four extracted OTAs at tt its DC transfer gives -62.2 dBc, its transient -62.2 dBc at
2.5 kHz and -61.5 dBc at 10 kHz (THD record, transistor runs on commits 2b4fe1b and 575fce2;
at DC and 10 kHz -62.6 and -62.4 dBc at slow_cold, -61.1 and -59.7 dBc at fast_hot). One OTA with OUT held shows the
static term: -64.2 dBc driven on INP and -76.1 dBc on INN at tt, against -74.0 and -71.8 dBc
before, so the static parts of X1 and X4 no longer cancel; the dynamic parts are as before
(-76.0 and -72.2 dBc). We have not run a variant that separates the source of the static term.
The model fits each drive's DC curve, so it follows: within 0.1 dB of the transistors at 10 kHz
at each of the three corners. The stretch row reads -59.6 dBc at its worst (fast_hot), against -50 dBc.
