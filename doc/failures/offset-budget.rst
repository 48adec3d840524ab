Offset sigma above the plan's budget
====================================

The plan holds each OTA's input offset to a sigma of 5.0 mV at IY/IX = 0.1, so that any fresh
set of 30 samples, such as the one that the extracted OTA will draw, passes the
specification's 20 mV at mean + 3 sigma. Before this change the offset bench read a sigma of
5.38 mV over 300 samples (``signoff sim signoff/biquad.toml offset --corner tt --samples 300``,
schematic, on the netlists of commit d2ac78f), and a set of 30 then misses about 8 % of the
time.

Cause: ``make offset-groups`` runs the offset bench with mismatch on one group of devices at a
time (every other kit device gets ``mm_ok=0``), 100 fixed-seed samples each at tt on the
schematic. On the same netlists it gave:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma (mV)
     - Plan's budget (mV)
   * - output mirrors (MP3, MP3O, MP4, MP4O, MN5, MN6 and their cascodes)
     - 12
     - 4.30
     - 3.0
   * - gain cell
     - 512
     - 3.45
     - 3.5
   * - MF and its copies MC, with RF and RC
     - 12
     - 1.67
     - 1.1
   * - input pair with Rs
     - 5
     - 1.12
     - 0.9
   * - I1 sinks
     - 6
     - 0.80
     - 0.7
   * - IB pair
     - 20
     - 0.51
     - 1.0
   * - servo, cascode bias, bias block
     - 77
     - under 0.01
     - -

The output mirrors miss their share by far. The plan gave each of the three pairs 0.85 % of
current mismatch at 0.5 uA. At that current the PMOS mirrors (W/L = 20) are in weak inversion
and the NMOS mirror (W/L = 3) is close to it. Their gm/ID is about 20 per volt, so each
millivolt of threshold difference costs 2 % of current, and with 180 and 192 um2 of gate each
pair lands at 1.0 to 1.3 %.

Fix: the mirror devices keep their W/L, so their gate-source voltages, saturation voltages
and headroom stay as they were, and get about twice the gate area. MP3, MP3O, MP4 and MP4O
went from 60 um by 3 um to 81.6 um by 4.08 um (333 um2), and MN5 and MN6 from 24 um by 8 um to
34 um by 11.3 um (384 um2). The same offset run on the new netlists reads a sigma of 4.77 mV
(``make mismatch`` on commit fa5b295, whose netlists are those of ed5dbfa; see the mismatch records).

The larger gates slow the mirror poles at IY = 10 uA, where these devices are out of weak
inversion, and that lag grows with fc. With the old lead capacitor, trial ac runs at
fast_hot read a tracking error of -4.3 % with only the NMOS mirror enlarged, and -6.8 % with
all three mirrors a little larger than the final ones. The lead capacitor XCS went from 25 um
to 32.5 um square (0.94 to 1.58 pF), which re-centres the error between the corners. The sign-off benches on the schematic then read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - fc_tracking_err_pct (ac)
     - 0.81
     - 2.74
     - 2.73
   * - q_err_pct (ac)
     - 1.69
     - 3.25
     - 3.02
   * - fc_top_khz (ac)
     - 200.9
     - 161.7
     - 258.6
   * - phase_margin_deg (loop)
     - 50.6
     - 51.0
     - 49.3
   * - sat_margin_mv (op)
     - 32.6
     - 47.6
     - -15.3
   * - psrr_db (psrr)
     - 61.2
     - 59.8
     - 59.1

These come from ``signoff sim signoff/biquad.toml BENCH --corner CORNER`` on the netlists of commit ed5dbfa.
Before the change tracking read 0.38, 1.59 and 2.35 % and the least saturation margin at
fast_hot -17.0 mV.

The trade is a hard one. Halving a mirror's mismatch variance takes twice its gate area, and
so about twice the lag that grows with fc. That lag is larger at fast_hot, where fc is high
and the devices slow, than at slow_cold, so the lead capacitor can centre it but cannot take
it away. At the new sizes tracking sits at 2.7 % at both ends against the limit of 3 %, so the
mirrors cannot grow again without a lead that follows the corners.

Two other ways were tried or weighed. The input pair at twice its area (28 um by 2.8 um) would
have saved about 0.5 mV squared, but M1 and M2 sit inside the follower loops, and the loop
bench at fast_hot read 29.6 deg on a trial netlist. A smaller Rs would scale every current
error down with IX Rs without adding lag, but it changes the plan's IX Rs = 0.4 V, the input
range and C1 and C2, so it was left for a review of the plan.

On the extracted OTA those sizes missed tracking at fast_hot, so the output mirrors went back
to 1.6 times their first gate area (288 um2 PMOS, 307 um2 NMOS; see the note on tracking on the
extracted OTA). With them ``make mismatch`` on commit ef40847 read a sigma at IY/IX = 0.1 of
4.91 mV on the schematic OTA and 5.09 mV on the extracted OTA, 300 samples each at tt (the
mismatch records). The schematic meets the plan's 5.0 mV; the extracted OTA misses it by 2 %,
and a fresh set of 30 samples from it would leave 20 mV about 1.8 % of the time. The offset row
itself, on CI's 30 samples, is judged on the extracted OTA.

RF and RC later went from 20 to 25 kOhm for the follower-loop margin with the input-pair wells
(see that note), which degenerates MF and its copies MC further. ``make mismatch`` on commit
3850fb8, which also holds the larger XCS, then read 4.84 mV on the schematic OTA and 4.98 mV on
the extracted OTA, both within the plan's budget; a fresh set of 30 samples from the extracted
OTA would leave 20 mV about 2.1 % of the time.
