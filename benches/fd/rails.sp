* fd rails bench: start-up with both outputs of each node pair at one rail, IY/IX = 1
.include ip/biquad_fd.sp

* N1P, N1N, VOUTP and VOUTN are held at the rail by .ic for the operating point, then let go
* at t = 0. The rail is the parameter rail: 0 for VSS, 1 for VDD.
.param rail=0
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIGP sigp 0 1.2
VSIGN sign 0 1.2
RSIGP sigp vinp 1k
RSIGN sign vinn 1k
IX vdd ix 10u
IY vdd iy 10u
CLOADP voutp 0 1p
CLOADN voutn 0 1p
XF vdd 0 vinp vinn vref voutp voutn ix iy biquad_fd
.ic v(voutp)={rail*vdd} v(voutn)={rail*vdd} v(xf.n1p)={rail*vdd} v(xf.n1n)={rail*vdd}

.control
set num_threads=1
save v(voutp) v(voutn) v(xf.n1p) v(xf.n1n)
tran 20n 60u
let vout_cm = (v(voutp) + v(voutn)) / 2
let n1_cm = (v(xf.n1p) + v(xf.n1n)) / 2
let vout_d = v(voutp) - v(voutn)
meas tran vout_cm_start_v find vout_cm at=0
meas tran n1_cm_start_v find n1_cm at=0
meas tran vout_cm_end_v find vout_cm at=60u
meas tran n1_cm_end_v find n1_cm at=60u
meas tran vout_d_end_mv find vout_d at=60u
meas tran vout_cm_10us_v find vout_cm at=10u
meas tran n1_cm_10us_v find n1_cm at=10u
.endc
.end
