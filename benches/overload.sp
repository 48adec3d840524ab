* overload bench: VIN driven to VREF -+ 0.9 V for 10 us each, then back to VREF, IY/IX = 1
.include ip/biquad.sp

* 0.3 V and 2.1 V lie 0.6 V beyond each end of the input range. Edges are 100 ns.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 pwl(0 1.2 2u 1.2 2.1u 0.3 12.1u 0.3 12.2u 2.1 22.2u 2.1 22.3u 1.2)
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vout)
tran 20n 50u
let return_t0 = 22.3u
let vref_level = 1.2
wrdata overload.txt v(vout) return_t0 vref_level
.endc
.end
