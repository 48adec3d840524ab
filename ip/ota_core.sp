* ota_core: transconductor, VB servo, gain cell and Q3/Q4 cascodes, shared by ota and ota_fd
* Hand-written, except the gain-cell arrays between the markers (ip/gen_gaincell.py).
* Junction areas: as = ad = w * 0.34 um and ps = pd = 2 (w + 0.34 um), one finger unless ng is given.
* S1 and S2 take each output stage's own lead network. A, B, T and VB are ports for the probes
* and the wire loads of a schematic around the core.

.subckt ota_core VDD VSS INP INN IXI IYI S1 S2 A B T VB G3 G4 NY NI IU

* IX reference, 4 units of 2.5 uA
* rppd degeneration of 0.1 V on every unit takes the pair matching from the resistors
XMPX1 IXI IXI PS1 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 5 unit at 2.5 uA, 16 um2
XMPX2 IXI IXI PS2 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX3 IXI IXI PS3 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX4 IXI IXI PS4 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRPX1 VDD PS1 VSS rppd w=0.5u l=77u b=0 $ 40 kOhm, 0.1 V, sets unit matching
XRPX2 VDD PS2 VSS rppd w=0.5u l=77u b=0
XRPX3 VDD PS3 VSS rppd w=0.5u l=77u b=0
XRPX4 VDD PS4 VSS rppd w=0.5u l=77u b=0

* IB1 = IB2 = 1.25 IX, 5 units each
XMB1A S1 IXI PB1A VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit as MPX1
XMB1B S1 IXI PB1B VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1C S1 IXI PB1C VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1D S1 IXI PB1D VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1E S1 IXI PB1E VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB1A VDD PB1A VSS rppd w=0.5u l=77u b=0
XRB1B VDD PB1B VSS rppd w=0.5u l=77u b=0
XRB1C VDD PB1C VSS rppd w=0.5u l=77u b=0
XRB1D VDD PB1D VSS rppd w=0.5u l=77u b=0
XRB1E VDD PB1E VSS rppd w=0.5u l=77u b=0
XMB2A S2 IXI PB2A VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2B S2 IXI PB2B VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2C S2 IXI PB2C VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2D S2 IXI PB2D VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2E S2 IXI PB2E VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB2A VDD PB2A VSS rppd w=0.5u l=77u b=0
XRB2B VDD PB2B VSS rppd w=0.5u l=77u b=0
XRB2C VDD PB2C VSS rppd w=0.5u l=77u b=0
XRB2D VDD PB2D VSS rppd w=0.5u l=77u b=0
XRB2E VDD PB2E VSS rppd w=0.5u l=77u b=0

* unit copies for the local bias branches
XMU1 NI IXI PU1 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit as MPX1
XMU2 VCF IXI PU2 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU3 VCN IXI PU3 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU4 VCN IXI PU4 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU5 IU IXI PU5 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRU1 VDD PU1 VSS rppd w=0.5u l=77u b=0
XRU2 VDD PU2 VSS rppd w=0.5u l=77u b=0
XRU3 VDD PU3 VSS rppd w=0.5u l=77u b=0
XRU4 VDD PU4 VSS rppd w=0.5u l=77u b=0
XRU5 VDD PU5 VSS rppd w=0.5u l=77u b=0

* NMOS reference for the I1 sinks, 2.5 uA
XMNI NI NI NS0 VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 0.5, gm/ID 5 at 2.5 uA, 32 um2 for offset
XRNI NS0 VSS VSS rppd w=0.5u l=77u b=0 $ 40 kOhm, 0.1 V

* input pair, held at I1 = 2.5 uA by the follower loops
* Wells tied to sources, so the input difference lands on Rs with no body effect.
XM1 D1 INP S1 S1 sg13_hv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u $ W/L 40 at 2.5 uA, Vsg low for input range
XM2 D2 INN S2 S2 sg13_hv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u $ as M1
XRS S1 S2 VSS rppd w=1u l=154u b=0 $ 40 kOhm, IX Rs = 0.4 V, 154 squares

* I1 sinks
XMI1 D1 NI NS1 VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MNI
XMI2 D2 NI NS2 VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MNI
XRI1 NS1 VSS VSS rppd w=0.5u l=77u b=0 $ as RNI
XRI2 NS2 VSS VSS rppd w=0.5u l=77u b=0 $ as RNI

* feedback devices MF carry IX -+ vd/Rs, 2.5 to 17.5 uA
XMF1 F1 D1 K1 VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ W/L 8, 32 um2 for offset, Vgs within D1 range at 17.5 uA
XMF2 F2 D2 K2 VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ as MF1
XMF1C S1 VCF F1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short L, pole well above 30 MHz
XMF2C S2 VCF F2 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MF1C
* RF and RC at 25 kOhm keep the follower loops above 45 deg with the n-well capacitance of M1
* and M2 on S1 and S2, which the extraction leaves out.
XRF1 K1 VSS VSS rppd w=1u l=95u b=0 $ 25 kOhm, 0.25 V at IX, matching; flattens the follower loop gain over MF current
XRF2 K2 VSS VSS rppd w=1u l=95u b=0 $ as RF1

* copies to the gain cell, cascoded so their Vds equals MF's
XMC1 H1 D1 E1 VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ copy of MF1
XMC2 H2 D2 E2 VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ copy of MF2
XMC1C A VCF H1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MF1C, Vds equal to MF
XMC2C B VCF H2 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MF1C
XRC1 E1 VSS VSS rppd w=1u l=95u b=0 $ as RF1
XRC2 E2 VSS VSS rppd w=1u l=95u b=0 $ as RF1

* cascode gate VCF, a diode over 0.45 V of rppd, as much above RF's drop as before
XMNCF VCF VCF KF VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 0.25, VCF one Vgs above 0.45 V
XRCF KF VSS VSS rppd w=0.5u l=350u b=0 $ 180 kOhm, 0.45 V at 2.5 uA

* servo reference: VR = 5 uA x 270 kOhm, VRT 0.05 V above it
* MNCN matches the Q3/Q4 cascodes at 5 uA, so their sources sit near VRT.
XMNCN VCN VCN VRT VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ as MN3C at 5 uA
XRRT VRT VR VSS rppd w=0.5u l=19.25u b=0 $ 10 kOhm, 0.05 V
XRRB VR VSS VSS rppd w=0.5u l=525.5u b=0 $ 270 kOhm, VR = 1.35 V leaves the servo tail its Vds

* VB servo: A and B against VR, one stage and a PMOS driver
XMSA SL A TS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ half of MSR, compares mean of A, B
XMSB SL B TS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as MSA
XMSR GV VR TS VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ W/L 16, low Vgs keeps MNS saturated
XMNS TS NI NSS VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MNI, 2.5 uA tail
XRNS NSS VSS VSS rppd w=0.5u l=77u b=0 $ as RNI
XMPL1 SL SL VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 2, load at 1.25 uA
XMPL2 GV SL VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MPL1
XMPV VB GV VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ W/L 20, carries 2 IX into Q1, Q2
* Miller capacitor, 1.4 pF
* Sized on the extracted OTA, where 0.4 pF of wire on VB left the servo 41 deg at fast_hot with 0.8 pF.
XCC GV VB cap_cmim w=30.4u l=30.4u $ 1.4 pF Miller, servo crossover near 3.3 MHz

* IY reference and tail
XMPY IYI IYI VDD VDD sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ W/L 4, 128 um2 for IY matching
XMPY2 NY IYI VDD VDD sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ as MPY
XMNY NY NY VSS VSS sg13_hv_nmos w=80u l=8u ng=8 as=27.2p ad=27.2p ps=162.7u pd=162.7u $ W/L 10, long L: T and NY differ by 0.2 V at 10 uA
XMNT T NY VSS VSS sg13_hv_nmos w=80u l=8u ng=8 as=27.2p ad=27.2p ps=162.7u pd=162.7u $ as MNY

* begin gain cell, generated by ip/gen_gaincell.py
* 128 separate instances per device, since copies made with m or Nx share one mismatch draw.
* Self-heating is off (selft=0). At 4 to 140 nA it heats a device by about a millikelvin, and the thermal
* node of 2,048 devices stalls the operating point.
* Q1
XQ1_000 VB VB A VSS npn13G2 selft=0
XQ1_001 VB VB A VSS npn13G2 selft=0
XQ1_002 VB VB A VSS npn13G2 selft=0
XQ1_003 VB VB A VSS npn13G2 selft=0
XQ1_004 VB VB A VSS npn13G2 selft=0
XQ1_005 VB VB A VSS npn13G2 selft=0
XQ1_006 VB VB A VSS npn13G2 selft=0
XQ1_007 VB VB A VSS npn13G2 selft=0
XQ1_008 VB VB A VSS npn13G2 selft=0
XQ1_009 VB VB A VSS npn13G2 selft=0
XQ1_010 VB VB A VSS npn13G2 selft=0
XQ1_011 VB VB A VSS npn13G2 selft=0
XQ1_012 VB VB A VSS npn13G2 selft=0
XQ1_013 VB VB A VSS npn13G2 selft=0
XQ1_014 VB VB A VSS npn13G2 selft=0
XQ1_015 VB VB A VSS npn13G2 selft=0
XQ1_016 VB VB A VSS npn13G2 selft=0
XQ1_017 VB VB A VSS npn13G2 selft=0
XQ1_018 VB VB A VSS npn13G2 selft=0
XQ1_019 VB VB A VSS npn13G2 selft=0
XQ1_020 VB VB A VSS npn13G2 selft=0
XQ1_021 VB VB A VSS npn13G2 selft=0
XQ1_022 VB VB A VSS npn13G2 selft=0
XQ1_023 VB VB A VSS npn13G2 selft=0
XQ1_024 VB VB A VSS npn13G2 selft=0
XQ1_025 VB VB A VSS npn13G2 selft=0
XQ1_026 VB VB A VSS npn13G2 selft=0
XQ1_027 VB VB A VSS npn13G2 selft=0
XQ1_028 VB VB A VSS npn13G2 selft=0
XQ1_029 VB VB A VSS npn13G2 selft=0
XQ1_030 VB VB A VSS npn13G2 selft=0
XQ1_031 VB VB A VSS npn13G2 selft=0
XQ1_032 VB VB A VSS npn13G2 selft=0
XQ1_033 VB VB A VSS npn13G2 selft=0
XQ1_034 VB VB A VSS npn13G2 selft=0
XQ1_035 VB VB A VSS npn13G2 selft=0
XQ1_036 VB VB A VSS npn13G2 selft=0
XQ1_037 VB VB A VSS npn13G2 selft=0
XQ1_038 VB VB A VSS npn13G2 selft=0
XQ1_039 VB VB A VSS npn13G2 selft=0
XQ1_040 VB VB A VSS npn13G2 selft=0
XQ1_041 VB VB A VSS npn13G2 selft=0
XQ1_042 VB VB A VSS npn13G2 selft=0
XQ1_043 VB VB A VSS npn13G2 selft=0
XQ1_044 VB VB A VSS npn13G2 selft=0
XQ1_045 VB VB A VSS npn13G2 selft=0
XQ1_046 VB VB A VSS npn13G2 selft=0
XQ1_047 VB VB A VSS npn13G2 selft=0
XQ1_048 VB VB A VSS npn13G2 selft=0
XQ1_049 VB VB A VSS npn13G2 selft=0
XQ1_050 VB VB A VSS npn13G2 selft=0
XQ1_051 VB VB A VSS npn13G2 selft=0
XQ1_052 VB VB A VSS npn13G2 selft=0
XQ1_053 VB VB A VSS npn13G2 selft=0
XQ1_054 VB VB A VSS npn13G2 selft=0
XQ1_055 VB VB A VSS npn13G2 selft=0
XQ1_056 VB VB A VSS npn13G2 selft=0
XQ1_057 VB VB A VSS npn13G2 selft=0
XQ1_058 VB VB A VSS npn13G2 selft=0
XQ1_059 VB VB A VSS npn13G2 selft=0
XQ1_060 VB VB A VSS npn13G2 selft=0
XQ1_061 VB VB A VSS npn13G2 selft=0
XQ1_062 VB VB A VSS npn13G2 selft=0
XQ1_063 VB VB A VSS npn13G2 selft=0
XQ1_064 VB VB A VSS npn13G2 selft=0
XQ1_065 VB VB A VSS npn13G2 selft=0
XQ1_066 VB VB A VSS npn13G2 selft=0
XQ1_067 VB VB A VSS npn13G2 selft=0
XQ1_068 VB VB A VSS npn13G2 selft=0
XQ1_069 VB VB A VSS npn13G2 selft=0
XQ1_070 VB VB A VSS npn13G2 selft=0
XQ1_071 VB VB A VSS npn13G2 selft=0
XQ1_072 VB VB A VSS npn13G2 selft=0
XQ1_073 VB VB A VSS npn13G2 selft=0
XQ1_074 VB VB A VSS npn13G2 selft=0
XQ1_075 VB VB A VSS npn13G2 selft=0
XQ1_076 VB VB A VSS npn13G2 selft=0
XQ1_077 VB VB A VSS npn13G2 selft=0
XQ1_078 VB VB A VSS npn13G2 selft=0
XQ1_079 VB VB A VSS npn13G2 selft=0
XQ1_080 VB VB A VSS npn13G2 selft=0
XQ1_081 VB VB A VSS npn13G2 selft=0
XQ1_082 VB VB A VSS npn13G2 selft=0
XQ1_083 VB VB A VSS npn13G2 selft=0
XQ1_084 VB VB A VSS npn13G2 selft=0
XQ1_085 VB VB A VSS npn13G2 selft=0
XQ1_086 VB VB A VSS npn13G2 selft=0
XQ1_087 VB VB A VSS npn13G2 selft=0
XQ1_088 VB VB A VSS npn13G2 selft=0
XQ1_089 VB VB A VSS npn13G2 selft=0
XQ1_090 VB VB A VSS npn13G2 selft=0
XQ1_091 VB VB A VSS npn13G2 selft=0
XQ1_092 VB VB A VSS npn13G2 selft=0
XQ1_093 VB VB A VSS npn13G2 selft=0
XQ1_094 VB VB A VSS npn13G2 selft=0
XQ1_095 VB VB A VSS npn13G2 selft=0
XQ1_096 VB VB A VSS npn13G2 selft=0
XQ1_097 VB VB A VSS npn13G2 selft=0
XQ1_098 VB VB A VSS npn13G2 selft=0
XQ1_099 VB VB A VSS npn13G2 selft=0
XQ1_100 VB VB A VSS npn13G2 selft=0
XQ1_101 VB VB A VSS npn13G2 selft=0
XQ1_102 VB VB A VSS npn13G2 selft=0
XQ1_103 VB VB A VSS npn13G2 selft=0
XQ1_104 VB VB A VSS npn13G2 selft=0
XQ1_105 VB VB A VSS npn13G2 selft=0
XQ1_106 VB VB A VSS npn13G2 selft=0
XQ1_107 VB VB A VSS npn13G2 selft=0
XQ1_108 VB VB A VSS npn13G2 selft=0
XQ1_109 VB VB A VSS npn13G2 selft=0
XQ1_110 VB VB A VSS npn13G2 selft=0
XQ1_111 VB VB A VSS npn13G2 selft=0
XQ1_112 VB VB A VSS npn13G2 selft=0
XQ1_113 VB VB A VSS npn13G2 selft=0
XQ1_114 VB VB A VSS npn13G2 selft=0
XQ1_115 VB VB A VSS npn13G2 selft=0
XQ1_116 VB VB A VSS npn13G2 selft=0
XQ1_117 VB VB A VSS npn13G2 selft=0
XQ1_118 VB VB A VSS npn13G2 selft=0
XQ1_119 VB VB A VSS npn13G2 selft=0
XQ1_120 VB VB A VSS npn13G2 selft=0
XQ1_121 VB VB A VSS npn13G2 selft=0
XQ1_122 VB VB A VSS npn13G2 selft=0
XQ1_123 VB VB A VSS npn13G2 selft=0
XQ1_124 VB VB A VSS npn13G2 selft=0
XQ1_125 VB VB A VSS npn13G2 selft=0
XQ1_126 VB VB A VSS npn13G2 selft=0
XQ1_127 VB VB A VSS npn13G2 selft=0
* Q2
XQ2_000 VB VB B VSS npn13G2 selft=0
XQ2_001 VB VB B VSS npn13G2 selft=0
XQ2_002 VB VB B VSS npn13G2 selft=0
XQ2_003 VB VB B VSS npn13G2 selft=0
XQ2_004 VB VB B VSS npn13G2 selft=0
XQ2_005 VB VB B VSS npn13G2 selft=0
XQ2_006 VB VB B VSS npn13G2 selft=0
XQ2_007 VB VB B VSS npn13G2 selft=0
XQ2_008 VB VB B VSS npn13G2 selft=0
XQ2_009 VB VB B VSS npn13G2 selft=0
XQ2_010 VB VB B VSS npn13G2 selft=0
XQ2_011 VB VB B VSS npn13G2 selft=0
XQ2_012 VB VB B VSS npn13G2 selft=0
XQ2_013 VB VB B VSS npn13G2 selft=0
XQ2_014 VB VB B VSS npn13G2 selft=0
XQ2_015 VB VB B VSS npn13G2 selft=0
XQ2_016 VB VB B VSS npn13G2 selft=0
XQ2_017 VB VB B VSS npn13G2 selft=0
XQ2_018 VB VB B VSS npn13G2 selft=0
XQ2_019 VB VB B VSS npn13G2 selft=0
XQ2_020 VB VB B VSS npn13G2 selft=0
XQ2_021 VB VB B VSS npn13G2 selft=0
XQ2_022 VB VB B VSS npn13G2 selft=0
XQ2_023 VB VB B VSS npn13G2 selft=0
XQ2_024 VB VB B VSS npn13G2 selft=0
XQ2_025 VB VB B VSS npn13G2 selft=0
XQ2_026 VB VB B VSS npn13G2 selft=0
XQ2_027 VB VB B VSS npn13G2 selft=0
XQ2_028 VB VB B VSS npn13G2 selft=0
XQ2_029 VB VB B VSS npn13G2 selft=0
XQ2_030 VB VB B VSS npn13G2 selft=0
XQ2_031 VB VB B VSS npn13G2 selft=0
XQ2_032 VB VB B VSS npn13G2 selft=0
XQ2_033 VB VB B VSS npn13G2 selft=0
XQ2_034 VB VB B VSS npn13G2 selft=0
XQ2_035 VB VB B VSS npn13G2 selft=0
XQ2_036 VB VB B VSS npn13G2 selft=0
XQ2_037 VB VB B VSS npn13G2 selft=0
XQ2_038 VB VB B VSS npn13G2 selft=0
XQ2_039 VB VB B VSS npn13G2 selft=0
XQ2_040 VB VB B VSS npn13G2 selft=0
XQ2_041 VB VB B VSS npn13G2 selft=0
XQ2_042 VB VB B VSS npn13G2 selft=0
XQ2_043 VB VB B VSS npn13G2 selft=0
XQ2_044 VB VB B VSS npn13G2 selft=0
XQ2_045 VB VB B VSS npn13G2 selft=0
XQ2_046 VB VB B VSS npn13G2 selft=0
XQ2_047 VB VB B VSS npn13G2 selft=0
XQ2_048 VB VB B VSS npn13G2 selft=0
XQ2_049 VB VB B VSS npn13G2 selft=0
XQ2_050 VB VB B VSS npn13G2 selft=0
XQ2_051 VB VB B VSS npn13G2 selft=0
XQ2_052 VB VB B VSS npn13G2 selft=0
XQ2_053 VB VB B VSS npn13G2 selft=0
XQ2_054 VB VB B VSS npn13G2 selft=0
XQ2_055 VB VB B VSS npn13G2 selft=0
XQ2_056 VB VB B VSS npn13G2 selft=0
XQ2_057 VB VB B VSS npn13G2 selft=0
XQ2_058 VB VB B VSS npn13G2 selft=0
XQ2_059 VB VB B VSS npn13G2 selft=0
XQ2_060 VB VB B VSS npn13G2 selft=0
XQ2_061 VB VB B VSS npn13G2 selft=0
XQ2_062 VB VB B VSS npn13G2 selft=0
XQ2_063 VB VB B VSS npn13G2 selft=0
XQ2_064 VB VB B VSS npn13G2 selft=0
XQ2_065 VB VB B VSS npn13G2 selft=0
XQ2_066 VB VB B VSS npn13G2 selft=0
XQ2_067 VB VB B VSS npn13G2 selft=0
XQ2_068 VB VB B VSS npn13G2 selft=0
XQ2_069 VB VB B VSS npn13G2 selft=0
XQ2_070 VB VB B VSS npn13G2 selft=0
XQ2_071 VB VB B VSS npn13G2 selft=0
XQ2_072 VB VB B VSS npn13G2 selft=0
XQ2_073 VB VB B VSS npn13G2 selft=0
XQ2_074 VB VB B VSS npn13G2 selft=0
XQ2_075 VB VB B VSS npn13G2 selft=0
XQ2_076 VB VB B VSS npn13G2 selft=0
XQ2_077 VB VB B VSS npn13G2 selft=0
XQ2_078 VB VB B VSS npn13G2 selft=0
XQ2_079 VB VB B VSS npn13G2 selft=0
XQ2_080 VB VB B VSS npn13G2 selft=0
XQ2_081 VB VB B VSS npn13G2 selft=0
XQ2_082 VB VB B VSS npn13G2 selft=0
XQ2_083 VB VB B VSS npn13G2 selft=0
XQ2_084 VB VB B VSS npn13G2 selft=0
XQ2_085 VB VB B VSS npn13G2 selft=0
XQ2_086 VB VB B VSS npn13G2 selft=0
XQ2_087 VB VB B VSS npn13G2 selft=0
XQ2_088 VB VB B VSS npn13G2 selft=0
XQ2_089 VB VB B VSS npn13G2 selft=0
XQ2_090 VB VB B VSS npn13G2 selft=0
XQ2_091 VB VB B VSS npn13G2 selft=0
XQ2_092 VB VB B VSS npn13G2 selft=0
XQ2_093 VB VB B VSS npn13G2 selft=0
XQ2_094 VB VB B VSS npn13G2 selft=0
XQ2_095 VB VB B VSS npn13G2 selft=0
XQ2_096 VB VB B VSS npn13G2 selft=0
XQ2_097 VB VB B VSS npn13G2 selft=0
XQ2_098 VB VB B VSS npn13G2 selft=0
XQ2_099 VB VB B VSS npn13G2 selft=0
XQ2_100 VB VB B VSS npn13G2 selft=0
XQ2_101 VB VB B VSS npn13G2 selft=0
XQ2_102 VB VB B VSS npn13G2 selft=0
XQ2_103 VB VB B VSS npn13G2 selft=0
XQ2_104 VB VB B VSS npn13G2 selft=0
XQ2_105 VB VB B VSS npn13G2 selft=0
XQ2_106 VB VB B VSS npn13G2 selft=0
XQ2_107 VB VB B VSS npn13G2 selft=0
XQ2_108 VB VB B VSS npn13G2 selft=0
XQ2_109 VB VB B VSS npn13G2 selft=0
XQ2_110 VB VB B VSS npn13G2 selft=0
XQ2_111 VB VB B VSS npn13G2 selft=0
XQ2_112 VB VB B VSS npn13G2 selft=0
XQ2_113 VB VB B VSS npn13G2 selft=0
XQ2_114 VB VB B VSS npn13G2 selft=0
XQ2_115 VB VB B VSS npn13G2 selft=0
XQ2_116 VB VB B VSS npn13G2 selft=0
XQ2_117 VB VB B VSS npn13G2 selft=0
XQ2_118 VB VB B VSS npn13G2 selft=0
XQ2_119 VB VB B VSS npn13G2 selft=0
XQ2_120 VB VB B VSS npn13G2 selft=0
XQ2_121 VB VB B VSS npn13G2 selft=0
XQ2_122 VB VB B VSS npn13G2 selft=0
XQ2_123 VB VB B VSS npn13G2 selft=0
XQ2_124 VB VB B VSS npn13G2 selft=0
XQ2_125 VB VB B VSS npn13G2 selft=0
XQ2_126 VB VB B VSS npn13G2 selft=0
XQ2_127 VB VB B VSS npn13G2 selft=0
* Q3
XQ3_000 C3 A T VSS npn13G2 selft=0
XQ3_001 C3 A T VSS npn13G2 selft=0
XQ3_002 C3 A T VSS npn13G2 selft=0
XQ3_003 C3 A T VSS npn13G2 selft=0
XQ3_004 C3 A T VSS npn13G2 selft=0
XQ3_005 C3 A T VSS npn13G2 selft=0
XQ3_006 C3 A T VSS npn13G2 selft=0
XQ3_007 C3 A T VSS npn13G2 selft=0
XQ3_008 C3 A T VSS npn13G2 selft=0
XQ3_009 C3 A T VSS npn13G2 selft=0
XQ3_010 C3 A T VSS npn13G2 selft=0
XQ3_011 C3 A T VSS npn13G2 selft=0
XQ3_012 C3 A T VSS npn13G2 selft=0
XQ3_013 C3 A T VSS npn13G2 selft=0
XQ3_014 C3 A T VSS npn13G2 selft=0
XQ3_015 C3 A T VSS npn13G2 selft=0
XQ3_016 C3 A T VSS npn13G2 selft=0
XQ3_017 C3 A T VSS npn13G2 selft=0
XQ3_018 C3 A T VSS npn13G2 selft=0
XQ3_019 C3 A T VSS npn13G2 selft=0
XQ3_020 C3 A T VSS npn13G2 selft=0
XQ3_021 C3 A T VSS npn13G2 selft=0
XQ3_022 C3 A T VSS npn13G2 selft=0
XQ3_023 C3 A T VSS npn13G2 selft=0
XQ3_024 C3 A T VSS npn13G2 selft=0
XQ3_025 C3 A T VSS npn13G2 selft=0
XQ3_026 C3 A T VSS npn13G2 selft=0
XQ3_027 C3 A T VSS npn13G2 selft=0
XQ3_028 C3 A T VSS npn13G2 selft=0
XQ3_029 C3 A T VSS npn13G2 selft=0
XQ3_030 C3 A T VSS npn13G2 selft=0
XQ3_031 C3 A T VSS npn13G2 selft=0
XQ3_032 C3 A T VSS npn13G2 selft=0
XQ3_033 C3 A T VSS npn13G2 selft=0
XQ3_034 C3 A T VSS npn13G2 selft=0
XQ3_035 C3 A T VSS npn13G2 selft=0
XQ3_036 C3 A T VSS npn13G2 selft=0
XQ3_037 C3 A T VSS npn13G2 selft=0
XQ3_038 C3 A T VSS npn13G2 selft=0
XQ3_039 C3 A T VSS npn13G2 selft=0
XQ3_040 C3 A T VSS npn13G2 selft=0
XQ3_041 C3 A T VSS npn13G2 selft=0
XQ3_042 C3 A T VSS npn13G2 selft=0
XQ3_043 C3 A T VSS npn13G2 selft=0
XQ3_044 C3 A T VSS npn13G2 selft=0
XQ3_045 C3 A T VSS npn13G2 selft=0
XQ3_046 C3 A T VSS npn13G2 selft=0
XQ3_047 C3 A T VSS npn13G2 selft=0
XQ3_048 C3 A T VSS npn13G2 selft=0
XQ3_049 C3 A T VSS npn13G2 selft=0
XQ3_050 C3 A T VSS npn13G2 selft=0
XQ3_051 C3 A T VSS npn13G2 selft=0
XQ3_052 C3 A T VSS npn13G2 selft=0
XQ3_053 C3 A T VSS npn13G2 selft=0
XQ3_054 C3 A T VSS npn13G2 selft=0
XQ3_055 C3 A T VSS npn13G2 selft=0
XQ3_056 C3 A T VSS npn13G2 selft=0
XQ3_057 C3 A T VSS npn13G2 selft=0
XQ3_058 C3 A T VSS npn13G2 selft=0
XQ3_059 C3 A T VSS npn13G2 selft=0
XQ3_060 C3 A T VSS npn13G2 selft=0
XQ3_061 C3 A T VSS npn13G2 selft=0
XQ3_062 C3 A T VSS npn13G2 selft=0
XQ3_063 C3 A T VSS npn13G2 selft=0
XQ3_064 C3 A T VSS npn13G2 selft=0
XQ3_065 C3 A T VSS npn13G2 selft=0
XQ3_066 C3 A T VSS npn13G2 selft=0
XQ3_067 C3 A T VSS npn13G2 selft=0
XQ3_068 C3 A T VSS npn13G2 selft=0
XQ3_069 C3 A T VSS npn13G2 selft=0
XQ3_070 C3 A T VSS npn13G2 selft=0
XQ3_071 C3 A T VSS npn13G2 selft=0
XQ3_072 C3 A T VSS npn13G2 selft=0
XQ3_073 C3 A T VSS npn13G2 selft=0
XQ3_074 C3 A T VSS npn13G2 selft=0
XQ3_075 C3 A T VSS npn13G2 selft=0
XQ3_076 C3 A T VSS npn13G2 selft=0
XQ3_077 C3 A T VSS npn13G2 selft=0
XQ3_078 C3 A T VSS npn13G2 selft=0
XQ3_079 C3 A T VSS npn13G2 selft=0
XQ3_080 C3 A T VSS npn13G2 selft=0
XQ3_081 C3 A T VSS npn13G2 selft=0
XQ3_082 C3 A T VSS npn13G2 selft=0
XQ3_083 C3 A T VSS npn13G2 selft=0
XQ3_084 C3 A T VSS npn13G2 selft=0
XQ3_085 C3 A T VSS npn13G2 selft=0
XQ3_086 C3 A T VSS npn13G2 selft=0
XQ3_087 C3 A T VSS npn13G2 selft=0
XQ3_088 C3 A T VSS npn13G2 selft=0
XQ3_089 C3 A T VSS npn13G2 selft=0
XQ3_090 C3 A T VSS npn13G2 selft=0
XQ3_091 C3 A T VSS npn13G2 selft=0
XQ3_092 C3 A T VSS npn13G2 selft=0
XQ3_093 C3 A T VSS npn13G2 selft=0
XQ3_094 C3 A T VSS npn13G2 selft=0
XQ3_095 C3 A T VSS npn13G2 selft=0
XQ3_096 C3 A T VSS npn13G2 selft=0
XQ3_097 C3 A T VSS npn13G2 selft=0
XQ3_098 C3 A T VSS npn13G2 selft=0
XQ3_099 C3 A T VSS npn13G2 selft=0
XQ3_100 C3 A T VSS npn13G2 selft=0
XQ3_101 C3 A T VSS npn13G2 selft=0
XQ3_102 C3 A T VSS npn13G2 selft=0
XQ3_103 C3 A T VSS npn13G2 selft=0
XQ3_104 C3 A T VSS npn13G2 selft=0
XQ3_105 C3 A T VSS npn13G2 selft=0
XQ3_106 C3 A T VSS npn13G2 selft=0
XQ3_107 C3 A T VSS npn13G2 selft=0
XQ3_108 C3 A T VSS npn13G2 selft=0
XQ3_109 C3 A T VSS npn13G2 selft=0
XQ3_110 C3 A T VSS npn13G2 selft=0
XQ3_111 C3 A T VSS npn13G2 selft=0
XQ3_112 C3 A T VSS npn13G2 selft=0
XQ3_113 C3 A T VSS npn13G2 selft=0
XQ3_114 C3 A T VSS npn13G2 selft=0
XQ3_115 C3 A T VSS npn13G2 selft=0
XQ3_116 C3 A T VSS npn13G2 selft=0
XQ3_117 C3 A T VSS npn13G2 selft=0
XQ3_118 C3 A T VSS npn13G2 selft=0
XQ3_119 C3 A T VSS npn13G2 selft=0
XQ3_120 C3 A T VSS npn13G2 selft=0
XQ3_121 C3 A T VSS npn13G2 selft=0
XQ3_122 C3 A T VSS npn13G2 selft=0
XQ3_123 C3 A T VSS npn13G2 selft=0
XQ3_124 C3 A T VSS npn13G2 selft=0
XQ3_125 C3 A T VSS npn13G2 selft=0
XQ3_126 C3 A T VSS npn13G2 selft=0
XQ3_127 C3 A T VSS npn13G2 selft=0
* Q4
XQ4_000 C4 B T VSS npn13G2 selft=0
XQ4_001 C4 B T VSS npn13G2 selft=0
XQ4_002 C4 B T VSS npn13G2 selft=0
XQ4_003 C4 B T VSS npn13G2 selft=0
XQ4_004 C4 B T VSS npn13G2 selft=0
XQ4_005 C4 B T VSS npn13G2 selft=0
XQ4_006 C4 B T VSS npn13G2 selft=0
XQ4_007 C4 B T VSS npn13G2 selft=0
XQ4_008 C4 B T VSS npn13G2 selft=0
XQ4_009 C4 B T VSS npn13G2 selft=0
XQ4_010 C4 B T VSS npn13G2 selft=0
XQ4_011 C4 B T VSS npn13G2 selft=0
XQ4_012 C4 B T VSS npn13G2 selft=0
XQ4_013 C4 B T VSS npn13G2 selft=0
XQ4_014 C4 B T VSS npn13G2 selft=0
XQ4_015 C4 B T VSS npn13G2 selft=0
XQ4_016 C4 B T VSS npn13G2 selft=0
XQ4_017 C4 B T VSS npn13G2 selft=0
XQ4_018 C4 B T VSS npn13G2 selft=0
XQ4_019 C4 B T VSS npn13G2 selft=0
XQ4_020 C4 B T VSS npn13G2 selft=0
XQ4_021 C4 B T VSS npn13G2 selft=0
XQ4_022 C4 B T VSS npn13G2 selft=0
XQ4_023 C4 B T VSS npn13G2 selft=0
XQ4_024 C4 B T VSS npn13G2 selft=0
XQ4_025 C4 B T VSS npn13G2 selft=0
XQ4_026 C4 B T VSS npn13G2 selft=0
XQ4_027 C4 B T VSS npn13G2 selft=0
XQ4_028 C4 B T VSS npn13G2 selft=0
XQ4_029 C4 B T VSS npn13G2 selft=0
XQ4_030 C4 B T VSS npn13G2 selft=0
XQ4_031 C4 B T VSS npn13G2 selft=0
XQ4_032 C4 B T VSS npn13G2 selft=0
XQ4_033 C4 B T VSS npn13G2 selft=0
XQ4_034 C4 B T VSS npn13G2 selft=0
XQ4_035 C4 B T VSS npn13G2 selft=0
XQ4_036 C4 B T VSS npn13G2 selft=0
XQ4_037 C4 B T VSS npn13G2 selft=0
XQ4_038 C4 B T VSS npn13G2 selft=0
XQ4_039 C4 B T VSS npn13G2 selft=0
XQ4_040 C4 B T VSS npn13G2 selft=0
XQ4_041 C4 B T VSS npn13G2 selft=0
XQ4_042 C4 B T VSS npn13G2 selft=0
XQ4_043 C4 B T VSS npn13G2 selft=0
XQ4_044 C4 B T VSS npn13G2 selft=0
XQ4_045 C4 B T VSS npn13G2 selft=0
XQ4_046 C4 B T VSS npn13G2 selft=0
XQ4_047 C4 B T VSS npn13G2 selft=0
XQ4_048 C4 B T VSS npn13G2 selft=0
XQ4_049 C4 B T VSS npn13G2 selft=0
XQ4_050 C4 B T VSS npn13G2 selft=0
XQ4_051 C4 B T VSS npn13G2 selft=0
XQ4_052 C4 B T VSS npn13G2 selft=0
XQ4_053 C4 B T VSS npn13G2 selft=0
XQ4_054 C4 B T VSS npn13G2 selft=0
XQ4_055 C4 B T VSS npn13G2 selft=0
XQ4_056 C4 B T VSS npn13G2 selft=0
XQ4_057 C4 B T VSS npn13G2 selft=0
XQ4_058 C4 B T VSS npn13G2 selft=0
XQ4_059 C4 B T VSS npn13G2 selft=0
XQ4_060 C4 B T VSS npn13G2 selft=0
XQ4_061 C4 B T VSS npn13G2 selft=0
XQ4_062 C4 B T VSS npn13G2 selft=0
XQ4_063 C4 B T VSS npn13G2 selft=0
XQ4_064 C4 B T VSS npn13G2 selft=0
XQ4_065 C4 B T VSS npn13G2 selft=0
XQ4_066 C4 B T VSS npn13G2 selft=0
XQ4_067 C4 B T VSS npn13G2 selft=0
XQ4_068 C4 B T VSS npn13G2 selft=0
XQ4_069 C4 B T VSS npn13G2 selft=0
XQ4_070 C4 B T VSS npn13G2 selft=0
XQ4_071 C4 B T VSS npn13G2 selft=0
XQ4_072 C4 B T VSS npn13G2 selft=0
XQ4_073 C4 B T VSS npn13G2 selft=0
XQ4_074 C4 B T VSS npn13G2 selft=0
XQ4_075 C4 B T VSS npn13G2 selft=0
XQ4_076 C4 B T VSS npn13G2 selft=0
XQ4_077 C4 B T VSS npn13G2 selft=0
XQ4_078 C4 B T VSS npn13G2 selft=0
XQ4_079 C4 B T VSS npn13G2 selft=0
XQ4_080 C4 B T VSS npn13G2 selft=0
XQ4_081 C4 B T VSS npn13G2 selft=0
XQ4_082 C4 B T VSS npn13G2 selft=0
XQ4_083 C4 B T VSS npn13G2 selft=0
XQ4_084 C4 B T VSS npn13G2 selft=0
XQ4_085 C4 B T VSS npn13G2 selft=0
XQ4_086 C4 B T VSS npn13G2 selft=0
XQ4_087 C4 B T VSS npn13G2 selft=0
XQ4_088 C4 B T VSS npn13G2 selft=0
XQ4_089 C4 B T VSS npn13G2 selft=0
XQ4_090 C4 B T VSS npn13G2 selft=0
XQ4_091 C4 B T VSS npn13G2 selft=0
XQ4_092 C4 B T VSS npn13G2 selft=0
XQ4_093 C4 B T VSS npn13G2 selft=0
XQ4_094 C4 B T VSS npn13G2 selft=0
XQ4_095 C4 B T VSS npn13G2 selft=0
XQ4_096 C4 B T VSS npn13G2 selft=0
XQ4_097 C4 B T VSS npn13G2 selft=0
XQ4_098 C4 B T VSS npn13G2 selft=0
XQ4_099 C4 B T VSS npn13G2 selft=0
XQ4_100 C4 B T VSS npn13G2 selft=0
XQ4_101 C4 B T VSS npn13G2 selft=0
XQ4_102 C4 B T VSS npn13G2 selft=0
XQ4_103 C4 B T VSS npn13G2 selft=0
XQ4_104 C4 B T VSS npn13G2 selft=0
XQ4_105 C4 B T VSS npn13G2 selft=0
XQ4_106 C4 B T VSS npn13G2 selft=0
XQ4_107 C4 B T VSS npn13G2 selft=0
XQ4_108 C4 B T VSS npn13G2 selft=0
XQ4_109 C4 B T VSS npn13G2 selft=0
XQ4_110 C4 B T VSS npn13G2 selft=0
XQ4_111 C4 B T VSS npn13G2 selft=0
XQ4_112 C4 B T VSS npn13G2 selft=0
XQ4_113 C4 B T VSS npn13G2 selft=0
XQ4_114 C4 B T VSS npn13G2 selft=0
XQ4_115 C4 B T VSS npn13G2 selft=0
XQ4_116 C4 B T VSS npn13G2 selft=0
XQ4_117 C4 B T VSS npn13G2 selft=0
XQ4_118 C4 B T VSS npn13G2 selft=0
XQ4_119 C4 B T VSS npn13G2 selft=0
XQ4_120 C4 B T VSS npn13G2 selft=0
XQ4_121 C4 B T VSS npn13G2 selft=0
XQ4_122 C4 B T VSS npn13G2 selft=0
XQ4_123 C4 B T VSS npn13G2 selft=0
XQ4_124 C4 B T VSS npn13G2 selft=0
XQ4_125 C4 B T VSS npn13G2 selft=0
XQ4_126 C4 B T VSS npn13G2 selft=0
XQ4_127 C4 B T VSS npn13G2 selft=0
* end gain cell

* Q3/Q4 collector cascodes
XMN3C G3 VCN C3 VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ W/L 16, near weak inversion at IY/2
XMN4C G4 VCN C4 VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ as MN3C

.ends ota_core
