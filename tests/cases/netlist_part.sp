* One stage: a PMOS load, an NMOS input and an npn13G2 clamp
.subckt stage VDD VSS IN OUT
XMP OUT OUT VDD VDD sg13_hv_pmos w=2u
+ l=1u
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=1u $ input
XQ OUT OUT VSS VSS npn13G2
.ends stage
