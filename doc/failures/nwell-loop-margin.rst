Follower loops short of margin with the input-pair wells
=========================================================

M1 and M2 sit in their own n-wells, tied to their sources S1 and S2. Neither the schematic
nor Magic's extraction holds the well-to-substrate capacitance, so it was added by hand:
``make nwell`` puts a capacitor from each of S1 and S2 to VSS on the extracted OTA and runs
the loop and ac benches at tt, slow_cold and fast_hot. The kit's ddnwpsub diode gives 25 fF
per half-well at 1.5 V reverse bias and 38 fF at zero bias; each S node carries two halves,
so we run 50 fF and the zero-bias bound of 80 fF.

With RF and RC at 20 kOhm, RCF at 160 kOhm and XCS at 1.48 pF (extracted OTA of commit
ef40847) the follower loops read:

=========  ===========  ===========  ========  ==============
Corner     50 fF (deg)  80 fF (deg)  No wells  Tracking, 50 fF
=========  ===========  ===========  ========  ==============
tt         46.4         44.0         51.5      0.88 %
slow_cold  49.9         47.3         55.4      2.82 %
fast_hot   43.8         41.6         48.5      2.53 %
=========  ===========  ===========  ========  ==============

Cause: the well capacitance loads S1 and S2, the output of each follower loop, and adds a
pole near its crossover. It costs about 5 deg at 50 fF, and the loops at fast_hot had only
3.5 deg to spare without it.

Attempts, each on the extracted OTA with trial netlists:

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
   * - RF and RC from 20 to 25 kOhm, which flattens the loop gain over the MF current further
     - follower loops 58.8 and 56.7 deg at fast_hot with 50 fF, tracking 2.94 %; but the op
       bench's headroom at tt fell to -10.1 mV, on MF's Vds, since VCF had not moved
   * - the same, with RCF from 160 to 180 kOhm, so VCF rises with RF's drop
     - headroom at tt 31.7 mV and at slow_cold 45.4 mV; follower loops with 50 fF 52.4, 55.3
       and 49.9 deg at tt, slow_cold and fast_hot; without wells tracking 3.08 % at fast_hot
       against the limit of 3 %
   * - XCS at 30.6 and 30.0 um square, no wells
     - tracking at fast_hot 3.37 and 3.62 %, at slow_cold 2.17 and 1.91 %: a smaller lead
       moves fast_hot the wrong way, about 0.5 % per um of side at each end
   * - XCS at 31.7 um square (1.52 pF)
     - follower loops with 50 fF 52.8, 56.6 and 50.1 deg; tracking without wells 2.69 % at
       slow_cold and 2.88 % at fast_hot, but 3.095 % at the crossing ff, 105 C, 3.0 V with
       fast passives (crossing records)
   * - XCS at 31.9 and 32.1 um square
     - at that crossing 3.012 and 2.929 %; at slow_cold without wells 2.78 and 2.86 %

Fix: RF1, RF2, RC1 and RC2 at 25 kOhm (95 um), RCF at 180 kOhm (350 um, VCF 0.05 V higher)
and XCS at 32.1 um square (1.56 pF). The layout draws RF and RC as two series units each and
RCF as five. The larger RF also degenerates MF and its copies further, and the offset sigma
fell (see the note on the offset budget).

Runs on the extracted OTA of commit ec01699: ``make nwell`` for 50 fF, ``python3 tools/nwell.py
--per-node-ff 80`` for 80 fF and ``signoff sim signoff/biquad.toml loop --corner CORNER`` for
the loops without wells. Tracking without wells is from ``signoff sim signoff/biquad.toml ac
--corner CORNER`` on commit 3850fb8, whose circuit is the same. Follower loops are the least
of the two, in deg; the servo read 54.7, 55.3 and 53.0 deg in each case.

=========  ========  =====  =====  ==================  ===============  ===============
Corner     No wells  50 fF  80 fF  Tracking, no wells  Tracking, 50 fF  Tracking, 80 fF
=========  ========  =====  =====  ==================  ===============  ===============
tt         58.6      52.9   50.1   0.83 %              0.95 %           1.02 %
slow_cold  62.5      56.6   53.7   2.86 %              2.99 %           3.06 %
fast_hot   55.4      50.1   47.5   2.72 %              2.56 %           2.47 %
=========  ========  =====  =====  ==================  ===============  ===============

Every loop keeps 45 deg. Tracking at slow_cold is thin: 2.99 % with 50 fF, and the zero-bias
bound of 80 fF reads 3.06 %, past the limit of 3 %. The wells sit at least 1.7 V above the
substrate at slow_cold (S1 at 1.77 V with 0.9 V on INP, in the loop bench's operating point on
commit ec01699), where the diode gives less than 25 fF per half-well, so 50 fF per node is
itself an upper figure.
The spread of tracking between slow_cold and the fast, hot corners is what XCS trades; a
larger XCS would move slow_cold past the limit with the wells.

The op bench's headroom at fast_hot is unchanged by this fix and stays pending (see the note
on output-mirror headroom).
