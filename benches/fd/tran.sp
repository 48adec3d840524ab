* fd tran bench: start-up after a 10 us supply ramp, IY/IX = 1, both inputs at VREF
.include ip/biquad_fd.sp

* The operating point takes the dc value (full supply), the transient the ramp from 0 V.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VREF vref 0 1.2
VSIGP sigp 0 1.2
VSIGN sign 0 1.2
RSIGP sigp vinp 1k
RSIGN sign vinn 1k
* IX and IY model currents from the controller, so they stay on during the ramp.
IX vdd ix 10u
IY vdd iy 10u
CLOADP voutp 0 1p
CLOADN voutn 0 1p
XF vdd 0 vinp vinn vref voutp voutn ix iy biquad_fd
.nodeset v(voutp)=1.2 v(voutn)=1.2 v(xf.n1p)=1.2 v(xf.n1n)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start-up
* The final value is the mean of the differential output over the last 10 us, not an operating
* point: with a positive common-mode loop the operating point may not be found, and the start-up
* must still show where the common mode goes.
* The step is held at 20 ns as in the single-ended deck, which stopped with 'timestep too small'
* at 100 ns.
save v(voutp) v(voutn) v(xf.n1p) v(xf.n1n)
tran 20n 100u
let ramp_end = 10u
wrdata tran.txt v(voutp) v(voutn) v(xf.n1p) v(xf.n1n) ramp_end
.endc
.end
