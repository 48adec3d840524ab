* step bench: 10 mV input step at IY/IX = 1
.include ip/biquad.sp

VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 pwl(0 1.2 5u 1.2 5.1u 1.21)
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The filter sits at its operating point for 5 us before the edge. A 20 ns step resolves
* the overshoot, which is about 0.4 mV.
save v(vout)
tran 20n 40u
let step_t0 = 5u
wrdata step.txt v(vout) step_t0
.endc
.end
