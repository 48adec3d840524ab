* fd overload bench: VINP and VINN driven to 0.3 V and 2.1 V, then swapped, 10 us each, then back to VREF, IY/IX = 1
.include ip/biquad_fd.sp

* 0.3 V and 2.1 V lie 0.75 V beyond each input's end of range, with the input common mode
* still at VREF. Edges are 100 ns.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIGP sigp 0 pwl(0 1.2 2u 1.2 2.1u 0.3 12.1u 0.3 12.2u 2.1 22.2u 2.1 22.3u 1.2)
VSIGN sign 0 pwl(0 1.2 2u 1.2 2.1u 2.1 12.1u 2.1 12.2u 0.3 22.2u 0.3 22.3u 1.2)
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

save v(voutp) v(voutn)
tran 20n 50u
let vout = v(voutp) - v(voutn)
* rest: the differential output before the overload, offset included
meas tran rest_level avg vout from=1u to=2u
* output common mode against VREF over the whole record
let vout_cm_mv = 1e3 * ((v(voutp) + v(voutn)) / 2 - 1.2)
meas tran overload_cm_min_mv min vout_cm_mv
meas tran overload_cm_max_mv max vout_cm_mv
let return_t0 = 22.3u
wrdata overload.txt vout return_t0 rest_level
.endc
.end
