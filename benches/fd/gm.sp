* fd gm bench: one ota_fd, Gm magnitude and phase at 20 and 200 kHz, IY/IX = 0.1 and 1

VDD vdd 0 {vdd}
VREF vref 0 1.2
IX vdd ix 10u
IY vdd iy 10u

* differential input vd at VSIG, split +-vd/2 about VREF, 1 kOhm source each
VSIG dsig 0 0 ac 1
ESIGP sigp vref dsig 0 0.5
ESIGN sign vref dsig 0 -0.5
RSIGP sigp inp 1k
RSIGN sign inn 1k

* OUTP and OUTN held at VREF; i(voutp) - i(voutn) is the differential output current
VOUTP outp vref 0
VOUTN outn vref 0

XB vdd 0 ix iy ixi1 ixi2 ixi3 ixi4 ixi5 ixi6 iyi1 iyi2 iyi3 iyi4 iyi5 iyi6 bias_fd
XDUT vdd 0 inp inn outp outn cmc ixi1 iyi1 ota_fd
XCM vdd 0 outp outn vref cmc ixi5 iyi5 cmfb

* idle copies into diodes like the OTA's IYI load
XLX2 ixi2 ixi2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLX3 ixi3 ixi3 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLX4 ixi4 ixi4 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLX6 ixi6 ixi6 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY2 iyi2 iyi2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY3 iyi3 iyi3 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY4 iyi4 iyi4 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
XLY6 iyi6 iyi6 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u

.control
set num_threads=1
save i(voutp) i(voutn) v(inp) v(inn)

* magnitude in uS and excess phase in degrees, by ratio and frequency
let magnitude = vector(4)
let phase = vector(4)
let run = 0
foreach current 1e-6 10e-6
  alter iy dc = $current
  * 20 kHz is point 0 and 200 kHz point 9
  ac lin 10 20k 200k
  let gm = (i(voutp) - i(voutn)) / (v(inp) - v(inn))
  let magnitude[run] = 1e6 * abs(gm[0])
  let magnitude[run + 1] = 1e6 * abs(gm[9])
  let phase[run] = 180 / pi * ph(gm[0])
  let phase[run + 1] = 180 / pi * ph(gm[9])
  let run = run + 2
end

let gm_r0p1_f20k_us = magnitude[0]
let gm_r0p1_f20k_deg = phase[0]
let gm_r0p1_f200k_us = magnitude[1]
let gm_r0p1_f200k_deg = phase[1]
let gm_r1_f20k_us = magnitude[2]
let gm_r1_f20k_deg = phase[2]
let gm_r1_f200k_us = magnitude[3]
let gm_r1_f200k_deg = phase[3]
let gm_ratio_err_pct = 100 * (magnitude[0] / (0.1 * magnitude[2]) - 1)
print gm_r0p1_f20k_us gm_r0p1_f20k_deg gm_r0p1_f200k_us gm_r0p1_f200k_deg
print gm_r1_f20k_us gm_r1_f20k_deg gm_r1_f200k_us gm_r1_f200k_deg
print gm_ratio_err_pct
.endc
.end
