* fd power bench: supply power at IY/IX = 1, both inputs at VREF
.include ip/biquad_fd.sp

* IX and IY are drawn from VDD, so their 20 uA counts in the supply current.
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
* Both node pairs start at VREF, where the common-mode loops hold them.
.nodeset v(voutp)=1.2 v(voutn)=1.2 v(xf.n1p)=1.2 v(xf.n1n)=1.2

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
