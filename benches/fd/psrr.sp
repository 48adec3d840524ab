* fd psrr bench: differential and common-mode supply rejection at 1 MHz, IY/IX = 1
.include ip/biquad_fd.sp

VDD vdd 0 dc {vdd} ac 1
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

* One point: the operating point costs most of the run. The nominal circuit rejects the
* supply by symmetry alone, so the differential figure means something on mismatch samples.
save v(vdd) v(voutp) v(voutn)
ac lin 1 1meg 1meg
let vout_d = v(voutp) - v(voutn)
let vout_cm = (v(voutp) + v(voutn)) / 2
let psrr_db = -db(vout_d / v(vdd))
let cm_psrr_db = -db(vout_cm / v(vdd))
print psrr_db cm_psrr_db
.endc
.end
