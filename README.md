# bauxite-biquad

bauxite-biquad is a second-order gm-C Butterworth low-pass filter for the inductor-current
sense channel of a DC-DC controller. It is built on IHP SG13G2 with sg13_hv MOS, npn13G2,
rppd and cap_cmim, and runs from 3.3 V (3.0 to 3.6 V, -40 to 105 C). Its corner tunes from
20 to 200 kHz with the current ratio IY/IX, because each of its four OTAs has
Gm = (IY/IX)/Rs. The OTA is a linearized BiCMOS transconductor: a flipped-voltage-follower
PMOS pair puts the input difference across an rppd resistor Rs, and an npn13G2 translinear
gain cell scales the resulting current by IY/IX before cascode mirrors fold it to one output.

```
              +---------+ N1                      +---------+  VOUT
  VIN ------->|+  X1    |---+------+------------->|+  X3    |----+-----> VOUT (1 pF load)
  VREF ------>|-  input |   |      |        VREF->|-  integ |    |
              +---------+   |  +---------+        +---------+    |
                            |  |-  X2    |<-- N1                 |
                           C1  |+  damp  |<-- VREF              C2 = 2 C1
                            |  +---+-----+                       |
                           VSS     +--> N1     +---------+       VSS
                            N1 <---------------|   X4    |<--- VOUT (-)
                                               |   integ |<--- VREF (+)
                                               +---------+
  IX, IY ----> [ bias: cascode mirrors, one IX and one IY copy per OTA ] ----> X1..X4
```

| Port | Direction | Range |
|---|---|---|
| VIN | input | VREF +- 0.3 V, from a 1 kOhm source |
| VREF | input | 1.2 V, drives gates only |
| VOUT | output | VREF +- 0.3 V into 1 pF |
| IX | bias input | 10 uA into the pin |
| IY | bias input | 1 to 10 uA into the pin |
| VDD, VSS | supply | 3.0 to 3.6 V |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the results on the schematic and the
extracted OTA side by side, the model against the transistors, the mismatch records and the
caveats, with plots of each.

## Results

The tables below are the spec/table.md of one whole sign-off run on each configuration:
`signoff run signoff/biquad.toml -j 3` and `signoff run signoff/ota.toml -j 1` on commit
2b4fe1b.
In `signoff run signoff/biquad.toml` every row runs on the filter with four copies of the drawn
OTA, extracted with its wire capacitance and selft=0 on each npn13G2 (`make extract`); only the
bias block, which has no layout, runs on its schematic with estimated wire loads. signoff's status
column reads "on the schematic" for every row of that configuration because the bias block is in
each deck; each run's cells.spice holds the OTA as "extracted by the project". The run ended
SIGNOFF OPEN, with 18 of the 19 judged rows and the stretch row met, and the three named faults
(c2_half, cascode_vdd and c2_half_model) each caught. The one miss is our own row
headroom_every_corner, at fast_hot by 0.40 mV, where the diode-connected Q2 of X4 reads
Vce = Vbe = 0.3996 V against the op bench's 0.4 V (see the design failure note on output-mirror
headroom); it is on the pending list with its reason. The ac bench reads the -3 dB point on 200
points a decade, and our own row fc_tracking_crossings holds corner tracking at every crossing
of 3.0 and 3.6 V with -40 and 105 C, 1.93 % at worst (ss, 3.6 V, -40 C); see the design failure
note on tracking on the extracted OTA. The model rows are met at every corner: the model's fc
lies within 0.05 % and its Q within 0.01 % of the transistors', and the thd stretch row reads
-59.6 dBc at its worst (fast_hot), within 0.1 dB of the filter's THD on transistors at 10 kHz
at each corner (THD record). The last five rows are our own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Butterworth corner at IY/IX = 1, typical | at least 190, at most 210 | 200.49 | kHz | tt | 200.49 | 200.49 | met on the schematic |
| Q departs from 0.7071 over IY/IX 0.1 to 1 | at most 5 | 3.5629 | % | fast_hot | 0.97211 | 3.5629 | met on the schematic |
| corner frequency tracks IY/IX from 0.1 to 1, against IY/IX = 1 | at most 3 | 1.8899 | % | slow_cold | 0.50706 | 1.8899 | met on the schematic |
| OTA output current departs from its best-fit line over +-0.3 V differential input | at most 2 | 0.21399 | % | fast_hot | 0.14198 | 0.21399 | met on the schematic |
| Gm*Rs*IX/IY from -40 to 105 C, against its 27 C value | at most 3 | 0.35576 | % | fast_hot | 0.10425 | 0.35576 | met on the schematic |
| supply rejection, -20 log10 \|vout/vdd\| at 1 MHz with unity passband gain, IY/IX = 1 | at least 30 | 57.459 | dB | fast_hot | 57.459 | 59.743 | met on the schematic |
| OTA input offset at IY/IX = 0.1, the worst end, untrimmed, mean +- 3 sigma | at least -20, at most 20 | -16.497 | mV | tt, 3sigma of 30 samples | -16.497 | 14.934 | met on the schematic |
| supply power at IY/IX = 1, typical | at most 2.4 | 1.5628 | mW | tt | 1.5628 | 1.5628 | met on the schematic |
| least saturation margin of any device at 3.0 V, slow, -40 C | at least 0 | 45.439 | mV | slow_cold | 45.439 | 45.439 | met on the schematic |
| largest npn collector-emitter voltage at 3.6 V, 105 C | at most 1.5 | 0.55922 | V | fast_hot | 0.55922 | 0.55922 | met on the schematic |
| 10 mV step overshoot of the filter output at IY/IX = 1, where excess phase is largest | at most 10 | 5.3857 | % | fast_hot | 4.0083 | 5.3857 | met on the schematic |
| phase margin of each local feedback loop in the OTA (follower loops, VB servo) | at least 45 | 52.874 | deg | fast_hot | 52.874 | 55.207 | met on the schematic |
| output within 5 mV of its final value after the supply ramp ends, IY/IX = 1 | at most 50 | 5.8072 | us | slow_cold | 2.7888 | 5.8072 | met on the schematic |
| model corner frequency against the transistors at IY/IX = 1 | at most 5 | 0.043951 | % | fast_hot | 0.021662 | 0.043951 | met on the schematic |
| THD for 0.4 Vpp differential input at 10 kHz, IY/IX = 1, from the model | at most -50 | -59.556 | dBc | fast_hot | -62.389 | -59.556 | met on the schematic (stretch) |
| least saturation margin of any device, at every corner | at least 0 | -0.402 | mV | fast_hot | -0.402 | 45.439 | missed on the schematic |
| corner frequency tracks IY/IX from 0.1 to 1, against IY/IX = 1, at 3.0 and 3.6 V and -40 and 105 C | at most 3 | 1.9326 | % | slow_cold temp=-40 vdd=3.6 | 0.13573 | 1.9326 | met on the schematic |
| output within 5 mV of VREF after VIN returns from 0.3 V and 2.1 V, 10 us each, IY/IX = 1 | at most 20 | 7.0599 | us | slow_cold | 4.911 | 7.0599 | met on the schematic |
| model corner frequency at IY/IX = 1, typical | at least 190, at most 210 | 200.43 | kHz | tt | 200.43 | 200.43 | met on the schematic |
| model Q against the transistors, worst over IY/IX 0.1 to 1 | at most 1 | 0.0087546 | % | slow_cold | 0.0048918 | 0.0087546 | met on the schematic |

`signoff run signoff/ota.toml` judges the drawn OTA alone: the kit's DRC, LVS (609 devices and
7 ports), extraction and the lin bench on the extracted OTA at the three corners. It ended
SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA output current departs from its best-fit line over +-0.3 V differential input | at most 2 | 0.21399 | % | fast_hot | 0.14198 | 0.21399 | met |

The crossings of process, temperature, supply and passives are in the crossing records
(doc/crossings.rst), the offset and filter spread over mismatch in the mismatch records
(doc/mismatch.rst), the drawn OTA, its wire capacitance and its rule figures in the OTA
layout record (doc/layout.rst), and the model's THD against a transient of the filter on
transistors at tt, slow_cold and fast_hot in the THD record (doc/thd.rst).

![The drawn OTA, 173 by 651 um, from layout/ota.py: the npn13G2 gain-cell array at the top,
the output mirrors at the bottom](doc/ota_layout.png)

## Fully differential filter (biquad_fd)

biquad_fd is the second product: the same filter with differential inputs and outputs, for a
sense signal that is itself a difference on a common mode that the switching moves. By its
symmetry it cancels the even-order distortion that sets the single-ended filter's THD (not yet
measured: the THD row comes from the model) and sees the supply as common mode. Each ota_fd shares the single-ended OTA's core (ip/ota_core.sp) and gives +id/2 into OUTP
and -id/2 into OUTN through PMOS cascode mirrors; NMOS cascode sinks of 0.4 IY on each output
take most of the common-mode current, and a trim sink of 0.1 IY on each output has its gate on
CMC. One cmfb for each node pair senses it through PMOS followers and an rppd divider, compares
the mean with VREF in a degenerated error pair, and drives CMC. A floating CF across each node
pair, in halves with their plates swapped, and a grounded CG on each side make C = 2 CF + CG:
C1 = 14.2 pF and C2 = 28.8 pF with the 1 pF loads, 33.0 pF of cap_cmim in all (C1 and C2
were set on the ac bench at tt for 200 kHz and Q = 0.7071 once XCS was derived again, and CG1
from the common-mode loop of N1). The whole filter
runs on its schematic with estimated wire loads; nothing of it is drawn yet. Its bias block,
bias_fd, is ip/bias.sp with two more IX copies and two IY copies without a cascode for the
cmfb; it is a cell of its own because copies added to the single-ended filter's block cost
that filter power and moved its mismatch draws (design failure note on the shared bias copies).

```
                 +-----------+  N1P, N1N   +-----------+  VOUTP, VOUTN
  VINP, VINN --->| X1 input  |=====+======>| X3 integ  |=====+=====> VOUTP, VOUTN (1 pF each)
                 +-----------+     |       +-----------+     |
                              CF1, CG1     +-----------+  CF2, CG2
                                   |<======| X2 damp   |<=== N1 (outputs crossed)
                                   |       +-----------+     |
                                   +<======| X4 integ  |<====+ VOUT (outputs crossed)
                                   |       +-----------+     |
                             [ CM1: cmfb ]               [ CM2: cmfb ]
                             CMC1 -> X1, X2, X4          CMC2 -> X3
  IX, IY --> [ bias_fd: six IX and IY copies ] --> X1..X4, CM1, CM2     VREF --> VCM of CM1, CM2
```

| Port | Direction | Range |
|---|---|---|
| VINP, VINN | input | each VREF +- 0.15 V (+-0.3 V differential), 1 kOhm source each |
| VREF | input | 1.2 V, gates only |
| VOUTP, VOUTN | output | each VREF +- 0.15 V into 1 pF |
| IX, IY | bias input | as biquad |
| VDD, VSS | supply | 3.0 to 3.6 V |

| cmfb port | Direction | Use |
|---|---|---|
| SENP, SENN | input | the node pair, gates only |
| VCM | input | common-mode target, from VREF, gates only |
| CMC | output | to the trim sinks of the node pair's OTAs |
| IXI | bias | an IX copy from bias_fd: followers and boost pair |
| IYI | bias | an IY copy from bias_fd: the error pair's tail, so that CMC's balance scales with IY |
| VDD, VSS | supply | |

### Results of biquad_fd

The table below is the spec/table.md of the whole run `signoff run signoff/biquad_fd.toml -j 1`
on commit 2b4fe1b, with every block on its schematic and estimated wire loads. It ended SIGNOFF
OPEN: 17 of the 19 judged rows were met, the other two stand on the pending list, and the two
named faults (c2_half_fd on fc_typical, cmfb_swapped on startup_common_mode) were each caught.
The pending rows are the model row, since the model covers the single-ended filter only, and our
own headroom_every_corner, missed at fast_hot by 14.9 mV in the output-mirror cascode MP4C of
ota_fd, which keeps the wide-swing mirrors that the single-ended OTA has left. The ac bench
reads the -3 dB point on 200 points a decade, as in the single-ended filter. The stretch row thd
has no bench yet for the same reason as the model row. The startup row reads 0 us because the
nominal circuit's differential output stays at zero through the supply ramp; the common mode
after start-up is held by our own row startup_common_mode. In the loop row the common-mode loops
read 62.9, 70.6 and 52.1 deg (N1) and 76.6, 80.3 and 70.9 deg (VOUT) at tt, slow_cold and
fast_hot; the VB servo sets the worst. The last five rows are our own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Butterworth corner of the differential response at IY/IX = 1, typical | at least 190, at most 210 | 200.54 | kHz | tt | 200.54 | 200.54 | met on the schematic |
| Q of the differential response departs from 0.7071 over IY/IX 0.1 to 1 | at most 5 | 2.1402 | % | fast_hot | 0.95497 | 2.1402 | met on the schematic |
| corner frequency tracks IY/IX from 0.1 to 1, against IY/IX = 1 | at most 3 | 2.2363 | % | slow_cold | 0.72425 | 2.2363 | met on the schematic |
| OTA differential output current departs from its best-fit line over +-0.3 V differential input | at most 2 | 0.060392 | % | fast_hot | 0.010022 | 0.060392 | met on the schematic |
| Gm*Rs*IX/IY from -40 to 105 C, against its 27 C value | at most 3 | 0.37267 | % | fast_hot | 0.09368 | 0.37267 | met on the schematic |
| supply rejection, -20 log10 \|vout_d/vdd\| at 1 MHz with unity passband gain, IY/IX = 1, on each of 30 mismatch samples | at least 30 | 80.053 | dB | fast_hot sample 4 | 80.053 | 102.33 | met on the schematic |
| OTA differential input offset at IY/IX = 0.1, the worst end, untrimmed, mean +- 3 sigma | at least -20, at most 20 | -18.764 | mV | tt, 3sigma of 30 samples | -18.764 | 17.711 | met on the schematic |
| supply power at IY/IX = 1, typical | at most 2.4 | 1.9784 | mW | tt | 1.9784 | 1.9784 | met on the schematic |
| least saturation margin of any device at 3.0 V, slow, -40 C | at least 0 | 45.424 | mV | slow_cold | 45.424 | 45.424 | met on the schematic |
| largest npn collector-emitter voltage at 3.6 V, 105 C | at most 1.5 | 0.55844 | V | fast_hot | 0.55844 | 0.55844 | met on the schematic |
| 10 mV differential step overshoot of the filter output at IY/IX = 1 | at most 10 | 4.9818 | % | fast_hot | 4.1289 | 4.9818 | met on the schematic |
| phase margin of each feedback loop: follower loops, VB servo, and the common-mode loops of N1 and VOUT in the filter | at least 45 | 48.321 | deg | fast_hot | 48.321 | 51.449 | met on the schematic |
| differential output within 5 mV of its final value after the supply ramp ends, IY/IX = 1 | at most 50 | 0 | us | tt | 0 | 0 | met on the schematic |
| model corner frequency against the transistors at IY/IX = 1 | at most 5 |  | % |  |  |  | not measured |
| THD for 0.4 Vpp differential input at 10 kHz, IY/IX = 1, from the model | at most -50 |  | dBc |  |  |  | not measured (stretch) |
| common mode of N1 and of VOUT within 50 mV of VREF over the last 10 us of the start-up transient, IY/IX = 1 | at most 50 | 21.128 | mV | slow_cold | 9.7407 | 21.128 | met on the schematic |
| least saturation margin of any device, at every corner | at least 0 | -14.856 | mV | fast_hot | -14.856 | 45.424 | missed on the schematic |
| common mode of N1 and of VOUT against VREF, worst \|error\| over IY/IX 0.1 and 1 and differential input 0 and +-0.3 V | at most 50 | 34.494 | mV | fast_hot | 11.637 | 34.494 | met on the schematic |
| output common-mode supply rejection, -20 log10 \|vout_cm/vdd\| at 1 MHz, IY/IX = 1, on each of 30 mismatch samples | at least 21.6 | 32.373 | dB | slow_cold sample 4 | 32.373 | 38.913 | met on the schematic |
| differential output within 5 mV of its rest after VINP and VINN return from 0.3 V and 2.1 V and swapped, 10 us each, IY/IX = 1 | at most 20 | 6.7933 | us | slow_cold | 4.6923 | 6.7933 | met on the schematic |

The start-up from both rails is recorded in doc/fd-startup.rst, and the design failures of the
first cut in doc/failures/ (the operating point, the common-mode limit cycle).

## Layout rules

Besides the kit's DRC, we measure two of its rules on the drawn OTA with our own script,
layout/rules.py, which reads the GDS with the klayout module and prints each figure as
`name = value`, with where it was found on a comment line:

    make rules

LU.b asks that every point of N+ outside a well lies within 20 um of a substrate tie. N+ is
Activ outside pSD and nSD:block, outside NWell and PWell:block, as in the kit's deck, so the
npn13G2 collector strip counts. A tie is a contact on p+ in the substrate whose metal is on
the net labelled VSS, traced from Metal1 up to TopMetal2, and the distance is taken to the
contact itself. The kit's deck also counts uncontacted p+, such as the npn13G2 cell's own
ring, and so passes an array whose ring contacts and tie rows are left out. The script
prints `lu_b_worst_um`, the largest distance from any N+ point to its nearest tie. The
figure is an upper bound, at most 1 nm above the exact distance.

The wide-metal rules give the least space beside a line wider than a threshold over a
parallel run above a length. The script prints the least space found within twice the
limit, or 1 um where that is more, and `none` where no wide line has a neighbour that close.

| Figure | Layer | Line wider than (um) | Run above (um) | Space at least (um) |
|---|---|---|---|---|
| m1_e_space_um | Metal1 | 0.3 | 1 | 0.22 |
| m2_e_space_um to m5_e_space_um | Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| m1_f_space_um to m5_f_space_um | Metal1 to Metal5 | 10 | 10 | 0.6 |
| tm2_br_space_um | TopMetal2, inductors left out | 5 | 50 | 5 |

The script exits with 1 on any violation, and with 2 on a missing, unreadable or empty GDS,
a missing top cell, no VSS label on metal or no N+ at all. Its figures on the drawn OTA are in
the OTA layout record (doc/layout.rst). tests/test_rules.py checks the script on small layouts
made at test time, among them an array of the kit's npn13G2 cells with one block left untied.

## Files

| Path | Contents |
|---|---|
| ip/ota.sp | the OTA, hand-written SPICE: its core as XCORE, the lead network and the single-ended output stage |
| ip/ota_core.sp | the OTA's core: transconductor, VB servo, gain cell and Q3/Q4 cascodes, hand-written except the gain-cell arrays |
| ip/bias.sp | the bias block, hand-written SPICE: four cascoded copies each of IX and IY, one for each OTA |
| ip/bias_fd.sp | the bias block of the fully differential filter: ip/bias.sp with two more IX copies and two uncascoded IY copies for its common-mode feedback |
| ip/gen_gaincell.py | writes the 4 x 128 npn13G2 gain-cell instances into ip/ota_core.sp |
| ip/biquad.sp | the filter: bias block, four OTAs, C1 and C2 |
| ip/ota_fd.sp | the fully differential OTA, hand-written SPICE: its core as XCORE, the lead network, PMOS cascode mirrors to OUTP and OUTN and NMOS cascode sinks with trims on CMC |
| ip/cmfb.sp | the common-mode feedback of one node pair, hand-written SPICE: followers, an rppd divider, an error pair with a bleed, and a boost pair |
| ip/biquad_fd.sp | the fully differential filter: bias_fd, four ota_fd, two cmfb, floating and grounded capacitors |
| benches/fd/ | the decks and command benches of the fully differential filter |
| tools/rails.py | biquad_fd started with its node pairs at a rail (`make rails`) |
| benches/ | ngspice decks and the Python command benches and post-processors |
| model/biquad.py, model/fit.py | the behavioural model of the filter and the fit of its parameters to block simulations |
| bauxite/ | netlist reading, ngspice runs and the measurements the benches share |
| layout/ota.py | draws the OTA into build/gds/ota.gds and doc/ota_layout.png (`make gds`) |
| layout/rules.py | our own check of LU.b and the wide-metal spacings on the drawn OTA (`make rules`) |
| tools/selft.py, tools/wirecap.py | selft=0 on each npn13G2 of the extraction, and the gain-cell wire capacitance against its budget (`make extract`) |
| tools/gmid.py | gm/ID tables of the kit's devices at the three corners (`make gmid`) |
| tools/datasheet.py, tools/datasheet_plots.py | doc/datasheet.md and its plots in doc/datasheet/, from the two whole runs and the records (`make datasheet`) |
| tools/schematic_run.py | the filter on the schematic OTA with its wire-load estimates, run whole for the datasheet's schematic column (`make schematic-run`) |
| tools/crossings.py, mk/crossings.toml | the shortest benches at the crossings and range ends (`make crossings`) |
| tools/mismatch.py, tools/offset_groups.py | offset and filter samples (`make mismatch`), and offset by device group (`make offset-groups`) |
| tools/latch.py | the filter started on its second DC solution (`make latch`) |
| tools/nwell.py | loop margin and tracking with the input-pair well capacitance (`make nwell`) |
| tools/records.py | what the record tools share: the commit a run read, RST list-tables, a row's limits in words |
| tools/thd.py | THD of the filter on transistors against the model at tt, slow_cold and fast_hot, into doc/thd.rst (`make thd`; a plan is KIND@CORNER of tran, tran_quarter, static and model at the three corners and tran_half and tran_tol at tt; `THD_ONLY=tran@slow_cold,model` runs that plan and the model at every corner, `make thd-report` writes the record again from the kept runs) |
| tools/hd2_source.py | the source of the dynamic second harmonic, from one OTA's Gm delay against vd and its output current's second harmonic, on the extracted OTA and on copies of ip/ota.sp and ip/ota_core.sp with one part changed, into build/hd2_source/result.json, which the THD record reads (`make hd2-source`) |
| mk/ | make rules for the gm/ID tables and the records outside CI |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| doc/ | the datasheet and its plots, the records of the crossings, mismatch and layout, the design review table, and one note for each design failure |
| tests/ | pytest tests of the measurements and tools, test cases and the fault patches |

## Set-up

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11, GNU
make and patch, and the sign-off command `signoff`. The first make target that needs Python
makes a venv in build/venv from the pinned packages in requirements.txt, with pip's cache in
build/pip-cache rather than under HOME, and every recipe runs with the venv's bin first on
PATH. The main job draws and extracts the OTA (`make extract`, half a minute), then runs the ac
bench at tt on the filter with four extracted OTAs and prints fc, Q and the DC gain at each IY/IX:

    make sim

The tests run the pytest suite and then `signoff run` whole on each configuration in
signoff/, all at once so that they share the cores, print each run's log in turn (kept in
build/runs/) and then the pending list:

    make test

The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list (signoff/pending), which `make test` prints.
CI (.ci/run) installs the system packages, runs `make sim` in a fresh clone of the commit with an
empty HOME, as a new user would, then makes the venv with `make venv`, checks ip/ota_core.sp
against its generator and calls `make test`.

## Model

model/biquad.py is the filter's behavioural model: four OTAs, each a fitted current
Gm(vd) with its output conductance, excess and input and output capacitance, in the
two-integrator loop with C1 and C2, the gain cell's finite beta by the cell's own law (derived in
the module's docstring), and each OTA's input-referred noise. The excess is a zero and two poles
fitted to the complex Gm of one OTA from a third to three times each IY/IX's corner, so that it
carries |Gm| as well as its phase there. Each OTA's delay also moves with vd, through the NMOS
mirror that the i4 branch passes and i3 does not, and the model carries that skew for each drive,
since it adds to the filter's second harmonic at any frequency but DC. The model bench (`signoff sim signoff/biquad.toml model
--corner tt`) fits its parameters from block simulations at its corner, writes them to
model_params.json in its run folder, and compares the model with the filter's ac on transistors
at each fitted IY/IX (0.1, 0.2, 0.5 and 1). Among its figures:

| Figure | What it is |
|---|---|
| fc_model_err_pct | fc of the model against the transistors at IY/IX = 1 (locked row model_fc) |
| q_model_err_pct | worst 100 \|Q model / Q transistors - 1\| over the four ratios (our row q_model, at most 1 %) |
| q_model, q_transistor | Q at IY/IX = 1; q_model_r0p1, q_transistor_r0p1 and so on at the others |
| gm_rs_ix_iy_r0p1, gm_rs_ix_iy_r1 | measured Gm Rs IX/IY, Rs an rppd of Rs's size at the corner; it also holds the mirrors' ratio errors |
| gm_rs_ix_iy_law_r0p1, gm_rs_ix_iy_law_r1 | the cell's law, beta/(beta + 1 + IY/IX), with beta of Q3 and Q4 |
| skew_inp_ns_per_v, skew_inn_ns_per_v | the change of Gm's delay with vd on each drive at IY/IX = 1, fitted from Gm's phase at five DC inputs |
| thd_dbc | THD of the model for the specification's sine (row thd, stretch) |

A system designer imports the model or calls it from the command line:

    from model import biquad
    params = biquad.load("build/signoff/biquad/spec/model/tt/model_params.json")
    biquad.figures(params, 0.5)          # fc, Q, DC gain, output noise at IY/IX = 0.5
    biquad.thd(params, 1.0)              # THD for a 0.2 V sine at 10 kHz
    biquad.static_thd(params, 1.0)       # the same sine through the DC transfer

    python3 -m model.biquad PARAMS.json --ratio 0.5
    python3 -m model.biquad PARAMS.json --ratio 1 --thd

## Datasheet

`make datasheet` writes doc/datasheet.md and its plots from two whole sign-off runs and the
records in doc/, and simulates nothing. The extracted column, the model and the plots come from
`signoff run signoff/biquad.toml` in build/signoff/biquad. The schematic column comes from
`make schematic-run`, which runs the same configuration whole on the schematic OTA with the
wire-load estimates that ip/ota.sp held before the OTA was drawn, read from git history, into
build/signoff/biquad-schematic. That run gates nothing. The datasheet also reads the THD record
(`make thd`) and the mismatch record (`make mismatch`). It fails on a missing run, bench, corner,
figure or record, and on a run that read other files than the tree holds:

    make schematic-run SIGNOFF_JOBS=3
    signoff run signoff/biquad.toml -j 3
    make datasheet

`make datasheet DATASHEET_FLAGS=--partial` makes a development copy from incomplete runs, which
lists what it lacks and says that it is no datasheet.
