* Gain cell merged as an extraction can leave it: four npn13G2 standing for 128 each
.subckt ota VDD VSS INP INN OUT IXI IYI
XQ1 VB VB A VSS npn13G2 m=128
XQ2 VB VB B VSS npn13G2 m=128
XQ3 C3 A T VSS npn13G2 m=128
XQ4 C4 B T VSS npn13G2 m=128
.ends ota
