* offset bench: input offset of one OTA at IY/IX = 0.1, untrimmed
* The OTA runs as a unity-gain follower (OUT tied to INN, INP at VREF through 1 kOhm), so
* OUT - INP is the offset, modelled as a source in series with INP. The follower reads it
* low by 1/(1 + Gm ro), under 0.4 % at Gm ro of 300 or more.

* CI judges IY/IX = 0.1; make mismatch also runs ratio = 1.
.param ratio=0.1

VDD vdd 0 {vdd}
VREF vref 0 1.2
RSIG vref inp 1k
IX vdd ix 10u
IY vdd iy {10u * ratio}

XB vdd 0 ix iy ixi1 ixi2 ixi3 ixi4 iyi1 iyi2 iyi3 iyi4 bias
XDUT vdd 0 inp out out ixi1 iyi1 ota

* idle copies into diodes like the OTA's IYI load
XLX2 ixi2 ixi2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLX3 ixi3 ixi3 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLX4 ixi4 ixi4 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY2 iyi2 iyi2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY3 iyi3 iyi3 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY4 iyi4 iyi4 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u

.control
set num_threads=1
* KLU lost this one-OTA deck's operating point at some crossings, where the sparse solver
* converges; the deck is small enough not to need KLU's speed.
option sparse
save v(out) v(inp)
op
let vos_mv = 1e3 * (v(out) - v(inp))
print vos_mv
.endc
.end
