* psrr bench: supply rejection at 1 MHz and over 1 kHz to 10 MHz, and passband gain, IY/IX = 1
.include ip/biquad.sp

VDD vdd 0 dc {vdd} ac 1
VREF vref 0 1.2
VSIG sig 0 1.2 ac 0
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply to output
save v(vdd) v(vout)
ac lin 1 1meg 1meg
let psrr_db = -db(v(vout) / v(vdd))
print psrr_db
destroy all

* the same over frequency, for the datasheet's plot
ac dec 20 1k 10meg
wrdata psrr.txt v(vout) v(vdd)
destroy all

* input to output
alter vdd acmag = 0
alter vsig acmag = 1
save v(vin) v(vout)
ac lin 1 1k 1k
let passband_gain_db = db(v(vout) / v(vin))
print passband_gain_db
.endc
.end
