* ota in the form of Magic's extraction: three npn13G2 among other devices and wire capacitors
.subckt ota VDD VSS INP INN OUT IXI IYI
X0 d1 INP s1 s1 sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X1 vb vb a VSS npn13g2 nx=1
X2 c3 a t VSS npn13g2
+ nx=1
X3 c4 b t VSS npn13g2 nx=1 selft=1
X4 VDD pu1 VSS rppd l=77u w=0.5u b=0
Cw0 a VSS 1.5e-14
Cw1 t a 2f
Cw2 VSS t 0.1p
Cw3 b vb 3e-14
Cw4 vb VSS 50fF
Cw5 b VSS 1e-13
.ends ota
