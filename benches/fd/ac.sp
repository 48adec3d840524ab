* fd ac bench: differential response at IY/IX = 1, 0.5, 0.2 and 0.1
.include ip/biquad_fd.sp

VDD vdd 0 {vdd}
VREF vref 0 1.2
VSIGP sigp 0 1.2 ac 0.5
VSIGN sign 0 1.2 ac -0.5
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
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(xf.n1p) v(xf.n1n)

* differential output offset and output common modes at IY/IX = 0.1
alter iy dc = 1u
op
let vout_offset_mv = 1e3 * (v(voutp) - v(voutn))
let vout_cm_mv = 1e3 * ((v(voutp) + v(voutn)) / 2 - 1.2)
let n1_cm_mv = 1e3 * ((v(xf.n1p) + v(xf.n1n)) / 2 - 1.2)
print vout_offset_mv vout_cm_mv n1_cm_mv
destroy all

* 200 points a decade from 100 Hz, as benches/ac.sp
foreach ratio 1 0.5 0.2 0.1
  let current = 10u * $ratio
  alter iy dc = $&current
  ac dec 200 100 2meg
  let vout = v(voutp) - v(voutn)
  let vin = v(vinp) - v(vinn)
  wrdata ac_r{$ratio}.txt vout vin
  destroy all
end
.endc
.end
