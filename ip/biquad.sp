* biquad: second-order gm-C Butterworth low-pass, fc = 200 kHz at IY/IX = 1
* Hand-written. Instantiates the cells bias and ota.

.subckt biquad VDD VSS VIN VREF VOUT IX IY
XB VDD VSS IX IY IXI1 IXI2 IXI3 IXI4 IYI1 IYI2 IYI3 IYI4 bias

* input
X1 VDD VSS VIN VREF N1 IXI1 IYI1 ota
* damping
X2 VDD VSS VREF N1 N1 IXI2 IYI2 ota
* integrators
X3 VDD VSS N1 VREF VOUT IXI3 IYI3 ota
X4 VDD VSS VREF VOUT N1 IXI4 IYI4 ota

* C1 on N1, four units of 3.52 pF
* Set with C2 from the ac bench at tt, for fc near 200 kHz and a magnitude-fit Q of 0.7071 at
* IY/IX = 1. The totals include the OTA and wire loads, the 1 pF load and the OTA excess phase.
XC1A N1 VSS cap_cmim w=48.41u l=48.41u
XC1B N1 VSS cap_cmim w=48.41u l=48.41u
XC1C N1 VSS cap_cmim w=48.41u l=48.41u
XC1D N1 VSS cap_cmim w=48.41u l=48.41u

* C2 on VOUT, eight units of 3.59 pF
XC2A VOUT VSS cap_cmim w=48.84u l=48.84u
XC2B VOUT VSS cap_cmim w=48.84u l=48.84u
XC2C VOUT VSS cap_cmim w=48.84u l=48.84u
XC2D VOUT VSS cap_cmim w=48.84u l=48.84u
XC2E VOUT VSS cap_cmim w=48.84u l=48.84u
XC2F VOUT VSS cap_cmim w=48.84u l=48.84u
XC2G VOUT VSS cap_cmim w=48.84u l=48.84u
XC2H VOUT VSS cap_cmim w=48.84u l=48.84u

* wire load estimates
CW1 N1 VSS 30f
CW2 VOUT VSS 30f
CW3 VIN VSS 10f
CW4 VREF VSS 40f
.ends biquad
