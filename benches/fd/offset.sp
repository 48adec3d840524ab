* fd offset bench: differential input offset of one ota_fd at IY/IX = 0.1, untrimmed
* OUTP and OUTN are held at VREF, so the offset is the differential input that nulls the
* differential output current, as a source in series with INP: vos = -vd at the null. Two
* Newton steps from vd = 0 on the 10 Hz Gm reach it, and the last residual current is
* referred to the input.

* IY/IX, 0.1 for the row
.param ratio=0.1

VDD vdd 0 {vdd}
VREF vref 0 1.2
IX vdd ix 10u
IY vdd iy {10u * ratio}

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

* vd, the differential output current at vd, and Gm, kept in the const plot that every run sees
let state = vector(3)
op
let state[1] = i(voutp) - i(voutn)

* Gm at vd = 0, read at 10 Hz
ac lin 1 10 10
let state[2] = real((i(voutp) - i(voutn)) / (v(inp) - v(inn)))

* two Newton steps to the null
foreach step 1 2
  let state[0] = state[0] - state[1] / state[2]
  let vd = state[0]
  alter vsig dc = $&vd
  op
  let state[1] = i(voutp) - i(voutn)
end

let vos_mv = -1e3 * (state[0] - state[1] / state[2])
let null_residual_na = 1e9 * state[1]
let gm_us = 1e6 * state[2]
print vos_mv gm_us null_residual_na
.endc
.end
