* latch bench: the filter started on the second DC solution once seen at slow_cold, VIN = 0.9 V
.include ip/biquad.sp

* VOUT and N1 are held at the initial condition for the operating point, then let go at t = 0.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 0.9
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad
.ic v(vout)=0.73 v(xf.n1)=1.2

.control
set num_threads=1
save v(vout) v(xf.n1) v(vin)
tran 20n 40u
meas tran vout_start_v find v(vout) at=0
meas tran vout_2us_v find v(vout) at=2u
meas tran vout_10us_v find v(vout) at=10u
meas tran vout_end_v find v(vout) at=40u
meas tran n1_end_v find v(xf.n1) at=40u
meas tran vin_end_v find v(vin) at=40u
let vout_end_error_mv = 1e3 * (vout_end_v - vin_end_v)
print vout_end_error_mv
.endc
.end
