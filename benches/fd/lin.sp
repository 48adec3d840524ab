* fd lin bench: one ota_fd, differential output current over +-0.3 V differential input, IY/IX = 0.1 and 1

VDD vdd 0 {vdd}
VREF vref 0 1.2
IX vdd ix 10u
IY vdd iy 10u

* differential input vd at VSIG, split +-vd/2 about VREF, 1 kOhm source each
VSIG dsig 0 0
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
set wr_singlescale
set wr_vecnames
save i(voutp) i(voutn)
foreach ratio 0.1 1
  let current = 10u * $ratio
  alter iy dc = $&current
  dc vsig -0.3 0.3 5m
  let iout = i(voutp) - i(voutn)
  wrdata lin_r{$ratio}.txt iout
  destroy all
end
.endc
.end
