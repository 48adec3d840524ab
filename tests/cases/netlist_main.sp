* Top of a small hierarchy, read across an include
.include netlist_part.sp
.subckt top VDD VSS IN OUT
X1 VDD VSS IN MID stage
X2 VDD VSS MID OUT stage
C1 OUT VSS 1p ; load
.ends top
