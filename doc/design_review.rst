Design review
=============

The plan of the filter was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. A second reading of the plan later added three cases (C1 to
C3), and the plan's layout, model and datasheet sections were read against the as-built
netlists before the OTA was drawn (D1 to D8). A third reading, of the built filter's model
against its equations and the transistors, added M1 to M5, and a reading of the plan of the
fully differential filter, biquad_fd, against the built OTA added F1 to F5. This table keeps each finding, its
fix and the run that covers it. Severity is as the review set it: a serious finding would miss a
row of the specification. The third reading set none, and we give its findings the severity
that this rule gives them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OTA excess phase breaks corner tracking and Q (tt, IY/IX = 1 against 0.1).
     - serious
     - IX = 10 uA and Rs = 40 kOhm. IX-biased devices in strong inversion with rppd degeneration.
       The Q3/Q4 cascodes and the output mirrors run near weak inversion, and a lead capacitor
       across Rs (0.97 pF as drawn) cancels the lag that grows with fc.
     - rows fc_typical, fc_tracking, q_every_corner (ac bench); gm bench prints Gm phase at
       20 and 200 kHz (tt, extracted, commit 6b70628: -2.23 deg at IY/IX = 0.1 and 20 kHz,
       -2.19 deg at 1 and 200 kHz). Row model_fc (model bench), whose model carries the fitted
       lag of Gm.
   * - R2
     - Offset budget lacked the IB pair and the margin for 30 samples at mean + 3 sigma.
     - serious
     - 128 separate npn13G2 per gain-cell device, degenerated mirrors and copies, offset run
       at IY/IX = 0.1.
     - row offset (offset bench, 30 fixed-seed samples at tt)
   * - R3
     - Gain cell hung from VDD, so the Q3/Q4 cascodes could not hold Vce and a cascode gate
       tied to VDD tripped no row (fast_hot).
     - serious
     - VB is servoed from ground up (see C1) and the cascodes hold Vce near 0.8 V.
     - rows npn_vce and headroom (op bench); fault cascode_vdd
   * - R4
     - Supply rejection had two readings, and the budget left out node N1.
     - serious
     - psrr_db = -20 log10 abs(vout/vdd) at 1 MHz with unity passband gain. Every current
       output on N1 and VOUT comes from a cascode.
     - row psrr (psrr bench)
   * - R5
     - An extraction that merges the 128 parallel npn13G2 into one device with m = 128 shares
       one mismatch draw.
     - serious
     - The op bench counts the npn13G2 of each OTA in the netlist that signoff simulates, and
       fails unless there are 512 separate instances per OTA.
     - op bench (every corner); its test on a planted m = 128 case. It reruns on the
       extracted netlist once the OTA is drawn.
   * - R6
     - Q and fc move 4.8 % between 0 and 1 pF on VOUT.
     - minor
     - The load is exactly 1 pF in every filter bench and in the datasheet.
     - every filter bench
   * - R7
     - At slow_cold and IY/IX = 0.1 a step settles in about 60 us.
     - minor
     - The step bench runs 40 us at IY/IX = 1, start-up 100 us with its final value from the
       operating point.
     - rows stability and startup
   * - R8
     - Gm ro of 100 at the low end moves the corner -3.5 % at IY/IX = 0.1.
     - minor
     - Every output is cascoded.
     - rows fc_tracking and q_every_corner at IY/IX = 0.1. Gm ro itself is not printed.
   * - R9
     - The HBTs run at 4 to 140 nA, below the card's stated Vbe range.
     - minor
     - None is possible at these currents. The datasheet says so.
     - the datasheet's caveats, with the Vbe range of the op bench at each corner of the whole
       run (``make datasheet``)
   * - C1
     - fast_hot, IY = 1 uA, 0.3 V input: with T held at 0.5 V the gain-cell sinks at A and B
       sit near 0.82 V and leave saturation, and a lin run at IY/IX = 1 alone would not show it.
     - serious
     - The servo holds A and B at VR (1.2 V at tt) instead of T, so the sinks keep their
       headroom at every corner. The lin bench runs at IY/IX = 0.1 and 1 and reports the
       worse figure. Our own row headroom_every_corner judges the op bench at every corner,
       not only at slow_cold. It is pending at fast_hot, where the diode-connected Q2 (not the
       sinks) reads 0.40 mV under the bench's 0.4 V of Vce (op bench, extracted OTA, whole run
       on commit 2b4fe1b).
     - row gm_linearity (lin bench, both ratios); rows headroom and headroom_every_corner
       (op bench, six points at each corner)
   * - C2
     - The VB servo loop passes through Q3/Q4, whose gm falls ten times at IY = 1 uA, and the
       follower loops change with input. A loop run at one setting would miss it.
     - serious
     - The loop bench runs at IY/IX = 0.1 and 1, each at 0 and +-0.3 V differential input,
       and reports the least margin of all loops.
     - row loop_margin (loop bench)
   * - C3
     - Reading Q at the -90 degree point counts forward-path delay, so a filter with the
       wrong pole Q could read exact.
     - serious
     - Q and f0 come from a fit of abs(H) to a second-order low-pass up to twice fc, with no
       phase, and C1/C2 is set from that figure.
     - row q_every_corner (ac bench); the fit's tests
   * - D1
     - The extracted OTA loses selft=0 (``signoff extract`` writes ``npn13g2 nx=1``), and
       2,048 thermal nodes stall the filter's operating point.
     - serious
     - The filter and the OTA sign off on our own extraction, Magic's netlist with selft=0
       added by ``tools/selft.py`` (``make extract``, set with ``extracted``).
     - ``tools/selft.py`` fails unless it marks exactly 512 npn13G2, with its test; the op
       bench fails on any npn13G2 of an OTA without selft=0, with its test; every filter
       bench runs on that netlist.
   * - D2
     - The cascode fault patched ``ip/ota.sp`` only, which the filter no longer simulates once
       the OTA has its layout.
     - serious
     - The fault patches the layout script and the netlist of MN3C and MN4C together and
       rebuilds the GDS and its extraction (``build = "make extract"``).
     - fault cascode_vdd
   * - D3
     - Shorted dummies stay in the extracted netlist and read 0 - vdss, below zero.
     - serious
     - The op bench skips MOS whose drain and source are one net and prints how many
       (``mos_dummies``, 136 in the extracted filter).
     - rows headroom and headroom_every_corner on the extracted netlist; the test of
       ``netlist.shorted``
   * - D4
     - The extraction redraws the offset samples, so the met offset row could fail on a fresh
       set of 30 with no physical change.
     - serious
     - The output mirrors run near weak inversion at 550 um2 (PMOS) and 942 um2 (NMOS), which
       holds the sigma at IY/IX = 0.1 near the plan's 5.0 mV budget; at 359 and 399 um2 it read
       5.26 mV (design failure notes on the offset budget and on tracking on the extracted OTA).
     - row offset on the extracted OTA; ``make mismatch`` on commit 6b70628, 300
       samples at IY/IX = 0.1: sigma 4.88 mV on the extracted OTA, within the budget, and
       5.01 mV on the schematic, 0.2 % over it (mismatch records)
   * - D5
     - A substrate-tie row left out of the HBT array passes the kit's DRC, whose LU.b counts
       the npn13G2 cells' uncontacted rings as ties.
     - serious
     - Our own rule script, ``layout/rules.py``, counts only p+ that is contacted to the VSS
       net's metal, and runs in ``make test``.
     - fault gaincell_ties in signoff/ota.toml (ring contacts and tie rows left out over 12
       rows, LU.b 42.3 um); the rule script's tests, among them an uncontacted ring
   * - D6
     - One Gm(vd) curve for all four OTAs doubles even-order terms that cancel in the filter.
     - minor
     - The model's sweep drives each OTA as it is driven in the filter: X1 and X3 on INP, X2
       and X4 on INN, each with its own fitted curve.
     - the model bench (rows model_fc and thd, our own row model_fc_typical and its fault
       c2_half_model); its test that the OTA wiring of the filter is the model's loop; the THD
       record, whose DC transfer on transistors agrees with the model within 2 dB
   * - D7
     - Once the OTA has its layout, a whole run gives extracted figures only.
     - minor
     - The datasheet's schematic column comes from a named earlier run with the wire estimates.
     - the datasheet's results table, its schematic column from ``make schematic-run`` (the
       whole configuration on the schematic OTA with the wire-load estimates of ip/ota.sp
       before the OTA was drawn)
   * - D8
     - The n-well capacitance of M1 and M2 on S1 and S2 is in neither the schematic nor the
       extraction; with it the follower loops had 43.8 deg at fast_hot.
     - serious
     - A capacitor from each of S1 and S2 to VSS in a copy of the extracted OTA (``make
       nwell``); RF and RC went to 25 kOhm and RCF to 180 kOhm (design failure note on the
       follower loops with the input-pair wells).
     - ``make nwell`` on commit d280791, loop and ac benches at the three corners with
       50 fF and with 80 fF per node (OTA layout record); the test of ``tools/nwell.py``
   * - M1
     - The transistors' HD2 is dynamic (tt, 10 kHz: -68.6 dBc against the model's -83.6 dBc;
       -79.3 dBc at 2.5 kHz) and the model did not carry it.
     - minor
     - ``make hd2-source`` found the source on one extracted OTA with OUT held: Gm's delay moves
       with vd (21.7 ns/V on INP, 35.7 ns/V on INN at tt) through the i4 branch's NMOS mirror,
       which i3 does not pass. The model carries each drive's delay skew, fitted by the model bench
       at its corner. Circuit cures were tried and not taken (design failure note on the model's
       THD against the transistors).
     - the THD record (``make thd``, three corners): the model within 0.1 dB of the transistors'
       THD at 10 kHz at tt, slow_cold and fast_hot, and its section on the source; the model's
       tests of the skew
   * - M2
     - The model is not static, though the record said so: its X1 and X4 even terms cancel only
       at DC.
     - minor
     - The record gives the model's THD at DC (``biquad.static_thd``) and at 2.5, 10 and 40 kHz at
       each corner, beside the transistors' at DC, 2.5 and 10 kHz.
     - the THD record's table of THD by frequency; the tests of ``biquad.static_thd``
   * - M3
     - The finite-beta error printed was the seed paper's equation (8), not this cell's, five times
       off at IY/IX = 0.1.
     - minor
     - The cell's law, Gm Rs = (IY/IX) beta / (beta + 1 + IY/IX), is derived in model/biquad.py and
       carries Gm between fitted ratios. The model bench prints the measured Gm Rs IX/IY at
       IY/IX = 0.1 and 1 beside it.
     - the model bench at each corner (figures gm_rs_ix_iy_r0p1, gm_rs_ix_iy_r1 and their law); the
       test of the law at both ratios
   * - M4
     - The model read Q 2.2 % over the transistors at IY/IX = 1 (0.710 against 0.695 at tt), and
       Q was never compared.
     - minor
     - Each OTA's excess is a zero and two poles fitted to complex Gm from a third to three times
       each ratio's corner, so it carries the rise of abs(Gm) from XCS (design failure note on the
       model's Q).
     - our own row q_model (model bench, every corner, at most 1 % over the four ratios)
   * - M5
     - Tests would pass a factor of 2 in Q and X4's term written as -F(vout).
     - minor
     - Tests of Q and f0 against a known lag and a known rise in abs(Gm); an OTA pair with INP
       g(x + b x^2) and INN g(x - b x^2) gives no HD2 at DC, and with INN g(x + b x^2) the known
       HD2, through the DC transfer and the transient.
     - tests/test_model.py (test_q_and_f0_of_a_known_lag, test_static_thd_cancels_between_x1_and_x4,
       test_static_thd_of_x1_and_x4_bent_the_same_way, test_transient_thd_of_x1_and_x4_bent_the_same_way)
   * - F1
     - A sense pair on each output of biquad_fd is linear over about 2 n VT (+-52 mV at -40 C)
       against each output's +-0.15 V, so the common-mode error grows from about 20 to 120 mV at
       +-0.3 V differential input.
     - serious
     - ip/cmfb.sp senses linearly first: PMOS followers on SENP and SENN into an rppd divider, a
       follower on VCM, and an error pair that sees only the common-mode error.
     - our own row output_cm (op bench of biquad_fd, IY/IX = 0.1 and 1, VIN_d 0 and
       +-0.3 V, every corner)
   * - F2
     - A common-mode loop inside each OTA has no place to be broken, and N1's loop crosses over
       5 to 9 times higher than VOUT's.
     - serious
     - One cmfb for each node pair drives the trim sinks of its OTAs through CMC; CG1 and the
       error pair's degeneration are set from the loop of N1 (design failure note on the
       common-mode limit cycle).
     - row loop_margin of biquad_fd (loop bench: both common-mode loops broken at CMC with a
       Tian probe at IY/IX = 0.1 and 1, at rest and at +-0.3 V)
   * - F3
     - With the error pair's inputs swapped, a common-mode loop is positive but still has a DC
       solution near VREF, which Newton finds.
     - serious
     - The tran bench prints the common mode of N1 and VOUT over its last 10 us.
     - our own row startup_common_mode and the fault cmfb_swapped of signoff/biquad_fd.toml
   * - F4
     - XCS was sized for a lag that included the MN5/MN6 mirror, which ota_fd does not have, so
       tracking moves 1.5 to 3 % toward slow_cold.
     - serious
     - XCS derived again for ota_fd from the gm bench's phase at slow_cold and fast_hot.
     - row fc_tracking of biquad_fd (ac bench, every corner)
   * - F5
     - A symmetric filter's nominal supply rejection is solver rounding, and a mismatch row at tt
       only never meets the worst corner.
     - minor
     - Supply rejection of biquad_fd is locked on 30 mismatch samples at every corner, with no
       nominal row; the output common mode per volt of supply is our own row.
     - row psrr of biquad_fd (psrr bench, 30 samples at each corner) and our own row on the
       common mode per volt of supply
   * - T1
     - Read on 200 points a decade, tracking missed 3 % at slow_cold and two other crossings.
     - serious
     - Output mirrors near weak inversion, their cascodes biased by replicas; XCS 0.97 pF.
     - rows fc_tracking and fc_tracking_crossings (ac bench)
