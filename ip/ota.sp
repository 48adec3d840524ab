* ota: linearized BiCMOS OTA, Gm = (IY/IX)/Rs
* Hand-written. The shared part is ip/ota_core.sp.
* Junction areas: as = ad = w * 0.34 um and ps = pd = 2 (w + 0.34 um), one finger unless ng is given.

.subckt ota VDD VSS INP INN OUT IXI IYI

* transconductor, servo, gain cell and Q3/Q4 cascodes
* The core's unit MU5 feeds ota_fd's VCN2 level shift. Here nothing takes it, so it goes to VSS.
XCORE VDD VSS INP INN IXI IYI S1 S2 A B T VB G3 G4 NY NI VSS ota_core

* XCS gives Gm a lead of w Rs Cs, 2.8 deg at 200 kHz (0.97 pF). It cancels the part of the excess
* phase that grows with fc (the IX-biased poles of the follower loops, the copies and the gain
* cell), so Q no longer rises with fc and the corner tracks IY/IX. Those poles slow with
* temperature and the lead does not, so XCS centres the tracking error between cold and hot.
* RCS1 and RCS2 take XCS off S1 and S2 above about 5 MHz, where it slowed the follower loops to
* a 41 deg margin at slow_cold.
XRCS1 S1 CSA VSS rppd w=0.5u l=38.5u b=0 $ 20 kOhm
XCS CSA CSB cap_cmim w=25.4u l=25.4u $ 0.97 pF, centred on the ac bench at the twelve crossings
XRCS2 CSB S2 VSS rppd w=0.5u l=38.5u b=0 $ as RCS1

* PMOS cascode gate VCP, a replica of MP3 over one of MP3OC at IY/8
* M3O and M4O then sit near G3 and G4, so MP3O and MP4O copy at their diodes' Vds over IY and
* the corners, and the output cascodes keep their gates without a diode-side cascode.
XMPR NPB NPB VDD VDD sg13_hv_pmos w=64.2u l=2.14u ng=4 as=21.83p ad=21.83p ps=129.1u pd=129.1u $ W/L 30, MP3 at IY/8
XMPCP VCP VCP NPB VDD sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ W/L 5, MP3OC at IY/8
XMNPY VCP NY VSS VSS sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ IY/8, W/L as MNY over 8

* i3 mirror to OUT
* The output mirrors run near weak inversion (gm/ID 20 at 5 uA, tt), so their poles move with IY
* and their lag at fc is nearly the same over IY/IX. At W/L 20 and 3 they lagged 1.6 deg (slow,
* cold) to 3.3 deg (fast, hot) more at the top corner than at the bottom, a spread that no lead
* of XCS could centre within 3 % of tracking.
XMP3 G3 G3 VDD VDD sg13_hv_pmos w=256.8u l=2.14u ng=12 as=87.31p ad=87.31p ps=514.3u pd=514.3u $ W/L 120, 550 um2 for offset at 0.5 uA
XMP3O M3O G3 VDD VDD sg13_hv_pmos w=256.8u l=2.14u ng=12 as=87.31p ad=87.31p ps=514.3u pd=514.3u $ as MP3
XMP3OC OUT VCP M3O VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ W/L 20, short L for speed

* i4 mirror to the NMOS mirror
XMP4 G4 G4 VDD VDD sg13_hv_pmos w=256.8u l=2.14u ng=12 as=87.31p ad=87.31p ps=514.3u pd=514.3u $ as MP3
XMP4O M4O G4 VDD VDD sg13_hv_pmos w=256.8u l=2.14u ng=12 as=87.31p ad=87.31p ps=514.3u pd=514.3u $ as MP3
XMP4OC G5 VCP M4O VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MP3OC

* NMOS mirror pulls i4 from OUT
XMN5 G5 G5 VSS VSS sg13_hv_nmos w=307u l=3.07u ng=20 as=104.38p ad=104.38p ps=614.7u pd=614.7u $ W/L 100, weak inversion as MP3, 942 um2 for offset
XMN6 M6 G5 VSS VSS sg13_hv_nmos w=307u l=3.07u ng=20 as=104.38p ad=104.38p ps=614.7u pd=614.7u $ as MN5
XMN6C OUT VCN2 M6 VSS sg13_hv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.7u pd=64.7u $ W/L 32, weak inversion over 71:1 in current

* NMOS cascode gate VCN2, a replica of MN6C over one of MN5 at IY/5, so that M6 sits near G5
XMPNY VCN2 IYI VDD VDD sg13_hv_pmos w=3.2u l=4u as=1.09p ad=1.09p ps=7.08u pd=7.08u $ IY/5, W/L as MPY over 5
XMNC2 VCN2 VCN2 NNB VSS sg13_hv_nmos w=12.8u l=1u as=4.35p ad=4.35p ps=26.28u pd=26.28u $ W/L 12.8, MN6C at IY/5
XMNR NNB NNB VSS VSS sg13_hv_nmos w=122.8u l=3.07u ng=8 as=41.75p ad=41.75p ps=246.3u pd=246.3u $ W/L 40, MN5 at IY/5

.ends ota
