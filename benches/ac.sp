* ac bench: filter response at IY/IX = 1, 0.5, 0.2 and 0.1
.include ip/biquad.sp

VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 1.2 ac 1
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

* output offset at IY/IX = 0.1, where the OTA offsets are largest
alter iy dc = 1u
op
let vout_offset_mv = 1e3 * (v(vout) - v(vin))
print vout_offset_mv
destroy all

* 200 points a decade from 100 Hz, so that the -3 dB point, interpolated between two points,
* lies within 0.005 % of the exact corner. At 20 points a decade from 1 kHz it read up to 0.35 %
* low, by a different amount at each end of the IY/IX range.
foreach ratio 1 0.5 0.2 0.1
  let current = 10u * $ratio
  alter iy dc = $&current
  ac dec 200 100 2meg
  wrdata ac_r{$ratio}.txt v(vout) v(vin)
  destroy all
end
.endc
.end
