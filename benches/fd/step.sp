* fd step bench: 10 mV differential input step at IY/IX = 1
.include ip/biquad_fd.sp

* Each input moves 5 mV, in opposite directions, so the common mode stays at VREF.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIGP sigp 0 pwl(0 1.2 5u 1.2 5.1u 1.205)
VSIGN sign 0 pwl(0 1.2 5u 1.2 5.1u 1.195)
RSIGP sigp vinp 1k
RSIGN sign vinn 1k
IX vdd ix 10u
IY vdd iy 10u
CLOADP voutp 0 1p
CLOADN voutn 0 1p
XF vdd 0 vinp vinn vref voutp voutn ix iy biquad_fd
* Both node pairs start at VREF, where the common-mode loops hold them.
.nodeset v(voutp)=1.2 v(voutn)=1.2 v(xf.n1p)=1.2 v(xf.n1n)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The filter sits at its operating point for 5 us before the edge. A 20 ns step resolves
* the overshoot.
save v(voutp) v(voutn)
tran 20n 40u
let vout = v(voutp) - v(voutn)
let step_t0 = 5u
wrdata step.txt vout step_t0
.endc
.end
