* tran bench: start-up after a 10 us supply ramp, IY/IX = 1, VIN at VREF
.include ip/biquad.sp

* The operating point takes the dc value (full supply), the transient the ramp from 0 V.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VREF vref 0 1.2
VSIG sig 0 1.2
RSIG sig vin 1k
* IX and IY model currents from the controller, so they stay on during the ramp.
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final value
save v(vout)
op
wrdata tran_final.txt v(vout)
destroy all

* start-up
* At a 100 ns step ngspice stops with 'timestep too small' in the gain cell near the end of
* the ramp, so the step is held at 20 ns.
save v(vout)
tran 20n 100u
let ramp_end = 10u
wrdata tran.txt v(vout) ramp_end
.endc
.end
