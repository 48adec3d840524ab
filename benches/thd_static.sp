* thd static bench: DC transfer of the filter over VREF +- 0.25 V at IY/IX = 1, outside CI
.include ip/biquad.sp

* Sources as in the thd bench, with the sine's source swept at DC.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 dc 1.2
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 5 mV steps: linear interpolation between them errs by under 10 nV on this near-linear curve.
dc VSIG 0.95 1.45 5m
let thd_vref = 1.2
let thd_amplitude = 0.2
wrdata thd_static.txt v(vout) v(vin) thd_vref thd_amplitude
.endc
.end
