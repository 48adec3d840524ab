Corner tracking missed at fast_hot on the extracted OTA
======================================================

With the output mirrors at twice their first gate area (333 um2 PMOS, 384 um2 NMOS) and XCS at
1.58 pF, the schematic met tracking at every corner (0.81, 2.74 and 2.73 % at tt, slow_cold and
fast_hot). On four extracted OTAs the ac bench read 3.45 % at fast_hot against the limit of
3 %, with 2.45 % at slow_cold and 0.54 % at tt, and Q 4.28 % at fast_hot
(``signoff sim signoff/biquad.toml ac --corner CORNER`` on commit cc14522, extracted layout).

Cause: the extracted wire capacitance (270 fF on A and B, 285 fF on T, against 10 fF estimates
in the schematic) adds lag at the IX-biased nodes, and that lag grows with fc. It is largest at
fast_hot, where an HBT's gm at a fixed IX is least (kT/q at 105 C), while the lead of XCS follows
Rs Cs, which is smallest there with fast passives. At fast_hot fc at IY/IX = 0.1 read 3.45 % below a tenth of fc
at 1 with Q flat over IY/IX; at slow_cold Q fell from 0.713 to 0.689 towards IY/IX = 1, and fc
at -3 dB with it. The lead capacitor moves both ends the same way, so it cannot close a
spread of 5.9 % between the corners into 3 % either side.

Attempts, each an extracted ac run at three corners:

.. list-table::
   :header-rows: 1

   * - Mirrors (PMOS, NMOS gate area)
     - XCS
     - Tracking fast_hot / slow_cold / tt (%)
     - Offset sigma (mV)
     - Outcome
   * - W/L 20 and 3, 180 and 192 um2 (first sizes)
     - 0.94 pF
     - 2.85 / 1.39 / -
     - 5.38 (schematic, 300)
     - every row met, offset over the plan's budget
   * - W/L 80, 333 um2 PMOS
     - 1.2 pF
     - 2.22 / 2.08 / 0.52
     - 5.73 (extracted, 100)
     - offset worse in weak inversion; MP4C 89 mV short of saturation at fast_hot
   * - W/L 80, three times the first area
     - 1.58 pF
     - 3.41 / 1.46 / -
     - 5.45 (extracted, 100)
     - tracking missed
   * - W/L 40, twice the first area
     - 1.58 pF
     - 1.69 / 3.29 / -
     - -
     - tracking missed at slow_cold
   * - W/L 20 and 3, 333 and 384 um2
     - 1.58 pF
     - 3.45 / 2.45 / 0.54
     - 4.77 (schematic, 300)
     - tracking missed at fast_hot
   * - W/L 20 and 3, 288 and 307 um2 (kept)
     - 1.45 pF
     - 2.79 / 2.49 / 0.64
     - 4.91 (schematic, 300)
     - every row met

The trial runs before the last two have no kept run folder; their figures are as read at the
time. The offset sigma of the kept sizes on the extracted OTA is in the mismatch records.

Fix: the mirrors went to 1.6 times their first gate area, W/L unchanged: MP3, MP3O, MP4 and
MP4O to 75.9 um by 3.79 um, MN5 and MN6 to 30.4 um by 10.1 um, and XCS to 31 um square
(1.45 pF). The crossings then read 3.005 % at ff, 105 C, 3.0 V with fast passives (see the
crossing records), and XCS went to 31.3 um square (1.48 pF), which moves a little of the
spread from the fast corners to slow_cold. On four extracted OTAs
(``signoff sim CONFIG ac --corner CORNER``, netlists of commit 0bc1ee2, with CONFIG
signoff/biquad.toml, or mk/crossings.toml for the crossing):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ff, 105 C, 3.0 V, bcs
   * - fc_tracking_err_pct
     - 0.76
     - 2.70
     - 2.68
     - 2.90
   * - q_err_pct
     - 1.35
     - 2.64
     - 3.30
     - 3.32
   * - fc_top_khz
     - 200.7
     - 162.0
     - 257.4
     - 257.6

The other rows on these sizes are in the whole sign-off run that the README names, and in the
crossing records. The margin left on tracking is 0.1 to 0.3 % at the hot and cold ends: the
mirrors cannot grow further without a lead that follows the HBTs over temperature rather than
Rs Cs.
