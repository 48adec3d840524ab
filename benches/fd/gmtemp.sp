* fd gmtemp bench: Gm*Rs*IX/IY of one ota_fd at -40, 27 and 105 C, IY/IX = 1 and 0.1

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

* Rs replica, the OTA's geometry with its body at VSS
* Both ends follow the OTA's source voltage at each point, because rppd resistance depends
* on the voltage to its body. i(vra) in the AC run is -1/Rs.
VRB rb 0 2.2
VRA ra rb 0 ac 1
XRSR ra rb 0 rppd w=1u l=154u b=0

.control
set num_threads=1
save i(voutp) i(voutn) v(inp) v(inn) i(vra) v(xdut.s1) v(xdut.s2)

* x = Gm Rs IX/IY, three temperatures for IY/IX = 1, then for 0.1
let x = vector(6)
let gm = vector(6)
let rs = vector(6)
let run = 0
foreach current 10e-6 1e-6
  foreach temperature -40 27 105
    option temp=$temperature
    alter iy dc = $current
    op
    let middle = (v(xdut.s1) + v(xdut.s2)) / 2
    alter vrb dc = $&middle

    * Gm and Rs as small-signal slopes at vd = 0, read at 10 Hz
    ac lin 1 10 10
    let gm[run] = real((i(voutp) - i(voutn)) / (v(inp) - v(inn)))
    let rs[run] = -1 / real(i(vra))
    let x[run] = gm[run] * rs[run] * 10e-6 / $current
    let run = run + 1
  end
end

let gm_rs_r1_m40 = x[0]
let gm_rs_r1_27 = x[1]
let gm_rs_r1_105 = x[2]
let gm_rs_r0p1_m40 = x[3]
let gm_rs_r0p1_27 = x[4]
let gm_rs_r0p1_105 = x[5]
let deviation = vector(4)
let deviation[0] = abs(x[0] / x[1] - 1)
let deviation[1] = abs(x[2] / x[1] - 1)
let deviation[2] = abs(x[3] / x[4] - 1)
let deviation[3] = abs(x[5] / x[4] - 1)
let gm_temp_dev_pct = 100 * vecmax(deviation)
let rs_m40_kohm = 1e-3 * rs[0]
let rs_27_kohm = 1e-3 * rs[1]
let rs_105_kohm = 1e-3 * rs[2]
print gm_rs_r1_m40 gm_rs_r1_27 gm_rs_r1_105
print gm_rs_r0p1_m40 gm_rs_r0p1_27 gm_rs_r0p1_105
print rs_m40_kohm rs_27_kohm rs_105_kohm
print gm_temp_dev_pct
.endc
.end
