* npn13G2 under a subcircuit of its own: one copy made with m, one made with Nx, two plain
.subckt pair C B E S
XQA C B E S npn13G2
XQB C B E S npn13G2
.ends pair
.subckt ota VDD VSS INP INN OUT IXI IYI
XP1 VB VB A VSS pair
XP2 VB VB B VSS pair m=2
XQ3 C3 A T VSS npn13G2 Nx=4
XQ4 C4 B T VSS npn13G2
+ selft=0
.ends ota
