* ota_fd: fully differential linearized BiCMOS OTA, Gm = (IY/IX)/Rs from INP - INN to OUTP - OUTN
* Hand-written. The shared part is ip/ota_core.sp.
* Junction areas: as = ad = w * 0.34 um and ps = pd = 2 (w + 0.34 um), one finger unless ng is given.

.subckt ota_fd VDD VSS INP INN OUTP OUTN CMC IXI IYI

* transconductor, servo, gain cell and Q3/Q4 cascodes
XCORE VDD VSS INP INN IXI IYI S1 S2 A B T VB G3 G4 NY NI NNB ota_core

* XCS gives Gm a lead of w Rs Cs, 2.9 deg at 200 kHz (1.02 pF). It cancels the part of the excess
* phase that grows with fc (IX-biased poles, the large output mirrors short of weak inversion at
* IY = 10 uA), so Q no longer rises with fc and the corner tracks IY/IX.
* This OTA has no MN5/MN6 mirror and keeps the wide-swing output mirrors that ota has left, so its
* lead is its own: 1.02 pF centres Gm's phase at 200 kHz, IY/IX = 1, over slow_cold and fast_hot,
* near -0.8 deg (design failure note on the lead capacitor of ota_fd).
* RCS1 and RCS2 take XCS off S1 and S2 above about 4 MHz, where it slowed the follower loops to a
* 41 deg margin at slow_cold.
XRCS1 S1 CSA VSS rppd w=0.5u l=38.5u b=0 $ 20 kOhm
XCS CSA CSB cap_cmim w=26u l=26u $ 1.02 pF, lead sized on the gm bench at slow_cold and fast_hot
XRCS2 CSB S2 VSS rppd w=0.5u l=38.5u b=0 $ as RCS1

* PMOS cascode gate VCP: a diode as MP3C over an rppd level shift that sets the MP3/MP4 Vsd
* The diode's current follows IY, so VCP follows the mirror currents over IY/IX 0.1 to 1 and
* covers only their 8:1 swing with input. A lone diode at a fixed current left MP4C 330 mV short
* of saturation at 105 C, and a triode device under the diode is itself out of saturation.
XRPB VDD NPB VSS rppd w=0.5u l=69u b=0 $ 36 kOhm, level shift at 2.5 uA plus IY/8
XMPCP VCP VCP NPB VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W/L 1, weak inversion as MP3C at IY/8
XMNPY VCP NY VSS VSS sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ IY/8, W/L as MNY over 8
XMNP NPB NI NSP VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MNI, 2.5 uA through RPB
XRNP NSP VSS VSS rppd w=0.5u l=77u b=0 $ as RNI

* i3 mirror to OUTP
XMP3 M3 G3 VDD VDD sg13_hv_pmos w=75.9u l=3.79u ng=6 as=25.81p ad=25.81p ps=152.5u pd=152.5u $ as in ota
XMP3C G3 VCP M3 VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as in ota
XMP3O M3O G3 VDD VDD sg13_hv_pmos w=75.9u l=3.79u ng=6 as=25.81p ad=25.81p ps=152.5u pd=152.5u $ as MP3
XMP3OC OUTP VCP M3O VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MP3C

* i4 mirror to OUTN
XMP4 M4 G4 VDD VDD sg13_hv_pmos w=75.9u l=3.79u ng=6 as=25.81p ad=25.81p ps=152.5u pd=152.5u $ as MP3
XMP4C G4 VCP M4 VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MP3C
XMP4O M4O G4 VDD VDD sg13_hv_pmos w=75.9u l=3.79u ng=6 as=25.81p ad=25.81p ps=152.5u pd=152.5u $ as MP3
XMP4OC OUTN VCP M4O VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MP3C

* common-mode sinks, 0.4 IY fixed and 0.1 IY trimmed on each output
XMSP SP NY VSS VSS sg13_hv_nmos w=32u l=8u ng=4 as=10.88p ad=10.88p ps=64.7u pd=64.7u $ W/L 4, 0.4 IY from MNY at W/L 10
XMSN SN NY VSS VSS sg13_hv_nmos w=32u l=8u ng=4 as=10.88p ad=10.88p ps=64.7u pd=64.7u $ as MSP
XMTP SP CMC VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ W/L 1, 0.1 IY from the cmfb diode at W/L 2.5 and 0.25 IY
XMTN SN CMC VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as MTP
XMSPC OUTP VCN2 SP VSS sg13_hv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.7u pd=64.7u $ W/L 32, weak inversion as MN5C in ota
XMSNC OUTN VCN2 SN VSS sg13_hv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.7u pd=64.7u $ as MSPC

* NMOS cascode gate VCN2, built as VCP
XRNB NNB VSS VSS rppd w=0.5u l=113u b=0 $ 58.7 kOhm, level shift at 2.5 uA plus IY/5
XMNC2 VCN2 VCN2 NNB VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ W/L 5, weak inversion as MN5C at IY/5
XMPNY VCN2 IYI VDD VDD sg13_hv_pmos w=3.2u l=4u as=1.09p ad=1.09p ps=7.08u pd=7.08u $ IY/5, W/L as MPY over 5

* wire load estimates
CW1 OUTP VSS 10f
CW2 OUTN VSS 10f
CW3 G3 VSS 10f
CW4 G4 VSS 10f
CW5 SP VSS 5f
CW6 SN VSS 5f
CW7 A VSS 300f
CW8 B VSS 300f
CW9 T VSS 300f
CW10 VB VSS 500f

.ends ota_fd
