* lin bench: one OTA, output current over +-0.3 V differential input, IY/IX = 0.1 and 1
.include ip/bias.sp

VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig vref 0
RSIG sig inp 1k
IX vdd ix 10u
IY vdd iy 10u

* OUT held at VREF, i(vout) is the output current
VOUT out vref 0

XB vdd 0 ix iy ixi1 ixi2 ixi3 ixi4 iyi1 iyi2 iyi3 iyi4 bias
XDUT vdd 0 inp vref out ixi1 iyi1 ota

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
set wr_singlescale
set wr_vecnames
save i(vout)
foreach ratio 0.1 1
  let current = 10u * $ratio
  alter iy dc = $&current
  dc vsig -0.3 0.3 5m
  wrdata lin_r{$ratio}.txt i(vout)
  destroy all
end
.endc
.end
