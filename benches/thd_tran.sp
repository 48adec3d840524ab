* thd bench: 10 kHz sine of 0.2 V amplitude about VREF at IY/IX = 1, outside CI
.include ip/biquad.sp

* The sine starts at its mean, so the transient begins on the operating point.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 dc 1.2 sin(1.2 0.2 10k)
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* One period to settle, four for the spectrum. The filter and the OTAs' loops settle within
* 10 us of a supply ramp, so one period is ample; the post compares the window's two halves
* as a check that the output has settled.
* The step and reltol set the numerical floor; tools/thd.py runs the deck again at half
* the step and at a tenth of reltol.
save v(vin) v(vout)
tran 10n 500u
let thd_f0 = 10k
let thd_periods = 4
wrdata thd.txt v(vout) v(vin) thd_f0 thd_periods
.endc
.end
