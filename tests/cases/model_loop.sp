* A filter shaped as ip/biquad.sp, with stub cells, for the model bench's netlist checks
.subckt ota VDD VSS INP INN OUT IXI IYI
R1 INP INN 1meg
.ends ota

.subckt bias VDD VSS IX IY IXI1 IXI2 IXI3 IXI4 IYI1 IYI2 IYI3 IYI4
R1 IX IY 1meg
.ends bias

.subckt biquad VDD VSS VIN VREF VOUT IX IY
XB VDD VSS IX IY IXI1 IXI2 IXI3 IXI4 IYI1 IYI2 IYI3 IYI4 bias
X1 VDD VSS VIN VREF N1 IXI1 IYI1 ota
X2 VDD VSS VREF N1 N1 IXI2 IYI2 ota
X3 VDD VSS N1 VREF VOUT IXI3 IYI3 ota
X4 VDD VSS VREF VOUT N1 IXI4 IYI4 ota
XC1 N1 VSS cap_cmim w=48u l=48u
XC2A VOUT VSS cap_cmim w=48u l=48u
XC2B VSS VOUT cap_cmim w=48u l=48u
CW1 N1 VSS 30f
.ends biquad
