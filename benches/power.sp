* power bench: supply power at IY/IX = 1, VIN at VREF
.include ip/biquad.sp

* IX and IY are drawn from VDD, so their 20 uA counts in the supply current.
VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIG sig 0 1.2
RSIG sig vin 1k
IX vdd ix 10u
IY vdd iy 10u
CLOAD vout 0 1p
XF vdd 0 vin vref vout ix iy biquad

.control
set num_threads=1

* Idle current comes from a transient, since a failed operating point would pass silently.
save v(vdd) i(vdd)
tran 100n 20u
let supply_power = -v(vdd) * i(vdd)
meas tran mean_power avg supply_power from=10u to=20u
let power_mw = mean_power * 1e3
print power_mw
.endc
.end
