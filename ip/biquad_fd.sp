* biquad_fd: fully differential second-order gm-C Butterworth low-pass, fc = 200 kHz at IY/IX = 1
* Hand-written. Instantiates the cells bias_fd, ota_fd and cmfb.

.subckt biquad_fd VDD VSS VINP VINN VREF VOUTP VOUTN IX IY
XB VDD VSS IX IY IXI1 IXI2 IXI3 IXI4 IXI5 IXI6 IYI1 IYI2 IYI3 IYI4 IYI5 IYI6 bias_fd

* input
X1 VDD VSS VINP VINN N1P N1N CMC1 IXI1 IYI1 ota_fd
* damping, outputs crossed
X2 VDD VSS N1P N1N N1N N1P CMC1 IXI2 IYI2 ota_fd
* integrators, X4's outputs crossed
X3 VDD VSS N1P N1N VOUTP VOUTN CMC2 IXI3 IYI3 ota_fd
X4 VDD VSS VOUTP VOUTN N1N N1P CMC1 IXI4 IYI4 ota_fd

* common-mode feedback of N1 (X1, X2, X4) and of VOUT (X3)
XCM1 VDD VSS N1P N1N VREF CMC1 IXI5 IYI5 cmfb
XCM2 VDD VSS VOUTP VOUTN VREF CMC2 IXI6 IYI6 cmfb

* C1 = 2 CF1 + CG1, CF1 in two halves with their plates swapped
XCF1A N1P N1N cap_cmim w=36.9u l=36.9u $ 2.06 pF
XCF1B N1N N1P cap_cmim w=36.9u l=36.9u $ as CF1A
XCG1P N1P VSS cap_cmim w=63.2u l=63.2u $ 6 pF, common-mode loop margin of N1
XCG1N N1N VSS cap_cmim w=63.2u l=63.2u $ as CG1P

* C2 = 2 CF2 + CG2 + the 1 pF load, CF2 in four units, two of each orientation
XCF2A VOUTP VOUTN cap_cmim w=46.3u l=46.3u $ 3.23 pF
XCF2B VOUTN VOUTP cap_cmim w=46.3u l=46.3u $ as CF2A
XCF2C VOUTP VOUTN cap_cmim w=46.3u l=46.3u $ as CF2A
XCF2D VOUTN VOUTP cap_cmim w=46.3u l=46.3u $ as CF2A
XCG2P VOUTP VSS cap_cmim w=36.5u l=36.5u $ 2 pF, common-mode loop margin of VOUT
XCG2N VOUTN VSS cap_cmim w=36.5u l=36.5u $ as CG2P

* wire load estimates
CW1 N1P VSS 30f
CW2 N1N VSS 30f
CW3 VOUTP VSS 30f
CW4 VOUTN VSS 30f
CW5 VINP VSS 10f
CW6 VINN VSS 10f
CW7 VREF VSS 40f
CW8 CMC1 VSS 100f
CW9 CMC2 VSS 50f
.ends biquad_fd
