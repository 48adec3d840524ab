OTA layout
==========

The OTA cell ``ota`` of ``ip/ota.sp`` and its core ``ota_core`` of ``ip/ota_core.sp`` are drawn
as one flat cell by one gdstk script, ``layout/ota.py`` (``make gds``), which writes
``build/gds/ota.gds`` and the picture ``doc/ota_layout.png``.
Every MOS, rppd and cap_cmim is a PCell of the kit's library SG13_dev (nmosHV, pmosHV, rppd,
cmim, ptap1, ntap1), made one at a time by the klayout module from PyPI, written to
``build/gds/pcells/`` and read into gdstk. The kit's PCell library imports psutil, so
requirements.txt pins it beside klayout and gdstk. Each npn13G2 is the kit's fixed cell from
``sg13g2_pr.gds``. The script places devices in rows and draws every wire itself on fixed
tracks. Device sizes stand in one table at the top of the script, beside their netlist
names, so a size change is one edit there and one in the netlist.

The cell is 173 by 651 um (112,730 um2 by LVS). It has 62 MOS, 33 rppd (48 drawn units, see
below), 2 cap_cmim and 512 npn13G2, each a separate device.

Floorplan
---------

Rows run from the bottom up. Between two rows lies a routing channel.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Region
     - Contents
     - Matching
   * - output mirrors, two rows
     - MP3, MP3O, MP4, MP4O, eight two-finger units each, four in each row
     - ABCD DCBA twice in the lower row and DCBA ABCD twice in the upper, a dummy at each end
   * - PMOS cascodes, IY input
     - MP3OC and MP4OC (two units each), MPY, MPY2, MPNY
     - cascodes ABBA; MPY and MPY2 side by side between dummies
   * - IX sources
     - MPX1-4, MB1A-E, MB2A-E, MU1-5 (19 units of W/L 4/4), MPCP, MPR
     - interleaved so that each kind's centroid is the row's middle, a dummy at each end
   * - resistors
     - every rppd, 48 columns and a dummy at each end
     - one array; the IX source resistors interleaved as their devices; RCS1, RS (two
       units) and RCS2 side by side, so Rs is symmetric between S1 and S2
   * - transconductor
     - MI1, MNI, MNS, a dummy, MI2; MF1, MC1, MC2, MF2; MNCF, MNCN, MNC2; XCS
     - I1 sinks around their reference, MF1 MC1 MC2 MF2, dummies at the ends
   * - input pair, servo load
     - M1 and M2, two halves each in four n-wells; MPL1, MPL2; MPV; XCC
     - wells M1 M2 M2 M1, each half between dummies on its well's net
   * - NMOS mirror
     - MN5, MN6, two ten-finger units each
     - ABBA between dummies
   * - IY mirror
     - MNY and MNT (four units of W 20 um each), MNPY
     - YTTY YTTY between dummies
   * - cascodes, servo, output
     - MF1C, MC1C, MC2C, MF2C; MSA, MSR, MSB; MN3C, MN4C; MN6C; MNR
     - each pair unit by unit (ABBA), the four MN6C units side by side, dummies at the ends
   * - gain cell
     - 512 npn13G2 in 32 rows of 16, nine ptap rows
     - rows Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1 four times over, so each device's centroid is the
       array's centre

VSS is a 5 um Metal3 rail along the left edge and VDD a 5 um Metal4 rail along the top
edge. The ports VDD, VSS, INP, INN, OUT, IXI and IYI are labelled on metal in the top cell,
VSS and VDD on their rails and the others on their Metal4 trunks.

XCS sits at the end of the transconductor row, one channel above the ends of RCS1 and RCS2
that it joins, and XCC beside MPV, whose drain is VB. The devices that use A, B, C3 and C4 lie in the
row just under the gain cell and MNT one row lower, which keeps the gain-cell trunks short.

Wiring
------

Each device pin takes a stub either up on Metal2 to the channel above its row or down on
Metal4 to the channel below. A MOS gate is joined over the top of its fingers by a poly strip
with one contact per finger. In a channel every net has its own Metal3 track, 0.3 um wide
(0.8 um for VDD and VSS). A net found in more than one channel, and every port, gets one
vertical Metal4 trunk at the free column nearest the middle of its pins, 1 um from any other
trunk. VSS tracks end on the VSS rail, and VDD tracks on a 2 um VDD trunk at the right edge
that rises to the VDD rail. The script checks its own wiring as it writes the GDS and
fails on any two nets closer than the metal space.

In the gain cell each row has three straps: the collector and base strips of its 16 devices
joined on Metal1, and the emitters on a 0.3 um Metal2 strap. The middle column of the array
holds no device and carries six Metal4 trunks (C3, A, VB, T, B, C4, 1.1 um apart), each
reached from its rows by a via stack. The trunks leave the array at its bottom for the rows
below.

Matching and schematic forms
----------------------------

Each finger of an interdigitated pair is its own PCell unit, and the input pair's halves
are two units each. LVS merges parallel devices and compares total W, so the netlists keep
their one line per device. Dummies have drain, gate and source on their rail (on S1 or S2 in
the input-pair wells), and LVS drops them. The resistor dummies have both ends on VSS.

The long resistors are drawn as equal series units: RRB as 7 of 74.84 um, RCF as 5 of
69.78 um, Rs as 2 of 76.865 um, and RF1, RF2, RC1 and RC2 as 2 of
47.365 um each. Each extra pair of contact heads
adds the resistance of 0.2725 um of body, so each unit is shortened by that much and the
chain keeps the schematic's resistance. A throwaway deck of both forms, run with
``signoff sim`` at tt, slow_cold and fast_hot, gave the same resistance within 0.01 % for the
earlier RRB of 6 units (237.29 kOhm at tt); the present RRB, RCF, RF and RC chains were not
run that way.
LVS merges the series units and compares the sum of their lengths, 0.31 % short of the
schematic's at most (RCF), so the netlists are unchanged there too.

The wire-load estimates CW1 to CW15 have left ``ip/ota.sp``, since the extraction replaces
them and LVS refuses ideal elements.

Substrate and wells
-------------------

Every NMOS group stands on a contacted ptap1 strip, and every PMOS group on an ntap1 strip
in its own n-well, tied to VDD or, for the input pair, to S1 or S2. In the gain cell the
npn13G2 rings, which the kit leaves without contacts, carry a row of contacts on their top
and bottom sides, and a contacted ptap row runs every fourth row. Both join Metal1 VSS straps
across the array, which end on a VSS bar under the VSS rail. The kit's DRC counts any p+ in
PWell as a tie for LU.b. Counting contacted ties alone, with a throwaway KLayout script on
the same GDS, left no N+ area outside a well farther than 20 um from one. The substrate has
one ground, VSS.

Extraction and capacitance
--------------------------

``signoff extract signoff/ota.toml ota`` writes Magic's netlist, in which each npn13G2 lacks
the schematic's ``selft=0``. ``tools/selft.py`` writes ``build/extracted/ota_selft.spice``
with ``selft=0`` on each and fails unless it finds exactly 512. ``make extract`` runs both
and then ``tools/wirecap.py``, which sums the capacitance on the gain-cell nets, coupling
included. signoff/ota.toml signs off on that file (``extracted``), and signoff accepted it
as matching the schematic with at least half of Magic's capacitance.

Wire capacitance from the extracted layout (``make extract`` on commit 2b4fe1b):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Net
     - Wire (fF)
     - Budget (fF)
   * - A
     - 269
     - 300
   * - B
     - 266
     - 300
   * - T
     - 285
     - 300
   * - VB
     - 417
     - 500

Other nets from the same netlist, summed the same way (fF): S1 103, S2 107, D1 34, D2 34,
F1 28, F2 32, H1 32, H2 30, K1 10, K2 12, E1 12, E2 14, C3 128, C4 127, GV 48, G3 234, G4 233,
G5 308, OUT 52, M3O 55, M4O 45, M6 50, VCP 61, VCN2 69. The extraction names a net inside the core with the prefix ``xcore_``, as
``xcore_d1`` for D1. Most of these exceed the schematic's old estimates (10 fF on S1 and S2,
5 fF on D1 and D2). Neither view holds the n-well capacitance of M1 and M2 on S1 and S2; see below.

Input-pair wells
----------------

M1 and M2 stand in four n-wells, two halves each, tied to S1 and S2. Each half-well is
139 um2 with 49 um of edge. Neither Magic's IHP rules nor the PSP model hold the
well-to-substrate junction, so the extracted netlist leaves it out. The kit's ddnwpsub diode
gives 25 fF per half-well at 1.5 V reverse bias, below the lowest source voltage, and 38 fF at
zero bias. ``make nwell`` adds a capacitor from each of S1 and S2 to VSS in a copy of the
extracted OTA (50 fF, and 80 fF with ``--per-node-ff 80``) and runs the loop and ac benches at
the three corners. On commit d280791 it read (row loop_margin, the least of the OTA's loops;
tracking on the ac bench's grid of 200 points a decade):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Loop, 50 fF (deg)
     - Loop, 80 fF (deg)
     - Tracking, 50 fF (%)
     - Tracking, 80 fF (%)
   * - tt
     - 51.4
     - 48.7
     - 0.66
     - 0.75
   * - slow_cold
     - 55.0
     - 52.2
     - 2.03
     - 2.11
   * - fast_hot
     - 48.8
     - 46.3
     - 1.50
     - 1.39

Every loop keeps the specification's 45 deg, and tracking its 3 % even at the zero-bias bound.

With RF and RC at 20 kOhm the follower loops had 43.8 deg at fast_hot with 50 fF; the design
failure note on the follower loops with the input-pair wells gives the cause and the fix.

Checks
------

``signoff run signoff/ota.toml -j 1``, after ``make extract``, ended SIGNOFF PASS on commit
2b4fe1b, with 236 s in its checks: the kit's DRC found no violation, LVS matched 609 devices and
7 ports on 112,730 um2, and the lin row held on the extracted layout at every corner. The bias block and the bench's idle loads stay schematic in that deck.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row (extracted layout)
     - tt
     - slow_cold
     - fast_hot
   * - gm_linearity, at most 2 %
     - 0.142
     - 0.153
     - 0.214

Our own rule script, ``layout/rules.py`` (``make rules``, part of ``make test``), measures
LU.b counting only p+ that is contacted to the VSS net's metal, and the wide-metal spacings of
the plan. On commit 921fd75 (``make rules``) it read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Rule
     - Worst (um)
     - Limit (um)
   * - LU.b, N+ outside a well to a contacted tie
     - 16.80
     - at most 20
   * - Metal3 beside lines over 0.39 um wide, run above 1 um
     - 0.50
     - at least 0.24
   * - every other wide-metal spacing
     - no such pair
     - -

It found no violation.

Not run here: the antenna and density rules, and mismatch of the layout's own devices beyond
what the kit's statistical models give the extracted netlist.

Blocks not drawn
----------------

The bias block has no layout yet, and the filter runs it on its schematic with estimated wire
loads. Its locked limits, ``signoff/bias.limits.toml``, are kept as an exact copy of the lock, and
no configuration includes them until the block is drawn and has a configuration of its own.
