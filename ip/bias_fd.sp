* Bias distribution of biquad_fd: six cascoded copies each of IX and IY
* ip/bias.sp with two more copies. Copies 1 to 4 feed the OTAs, 5 and 6 the common-mode feedback.
* The single-ended filter keeps its own four-copy block, so that it draws no current for copies
* it does not use and its mismatch draws stay in their order.
.subckt bias_fd VDD VSS IX IY IXI1 IXI2 IXI3 IXI4 IXI5 IXI6 IYI1 IYI2 IYI3 IYI4 IYI5 IYI6

* IX input, wide-swing cascoded diode
* The IX pin is the cascode gate. RBX lifts it 0.5 V above GX, so the cascode bias costs
* no current of its own and follows IX, rppd and Vgs over the corners.
XRBX IX GX VSS rppd w=2u l=387u b=0 $ 50 kOhm, MX and MCX 0.23 V or more from triode
* XCLX is off in operation (under 0.1 nA at every corner) and only gives the operating
* point a path past RBX. Without it ngspice accepts a false solution with the IX pin near
* -1e17 V, because rppd has no voltage limiting.
XCLX IX IX GX VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ convergence clamp
XMCX0 GX IX DX0 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ gm/ID 10 to 12, low Vgs
XMX0 DX0 GX SX0 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/ID 4 to 5, sigma(Vt) 0.7 mV
XRX0 SX0 VSS VSS rppd w=2u l=309u b=0 $ 40 kOhm, 0.4 V, cuts MX mismatch by 2.8

* IX copies, sized as the input
XMCX1 IXI1 IX DX1 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMX1 DX1 GX SX1 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRX1 SX1 VSS VSS rppd w=2u l=309u b=0
XMCX2 IXI2 IX DX2 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMX2 DX2 GX SX2 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRX2 SX2 VSS VSS rppd w=2u l=309u b=0
XMCX3 IXI3 IX DX3 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMX3 DX3 GX SX3 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRX3 SX3 VSS VSS rppd w=2u l=309u b=0
XMCX4 IXI4 IX DX4 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMX4 DX4 GX SX4 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRX4 SX4 VSS VSS rppd w=2u l=309u b=0
XMCX5 IXI5 IX DX5 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMX5 DX5 GX SX5 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRX5 SX5 VSS VSS rppd w=2u l=309u b=0
XMCX6 IXI6 IX DX6 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMX6 DX6 GX SX6 VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRX6 SX6 VSS VSS rppd w=2u l=309u b=0

* IY input, stacked diodes
* A cascode gate made from IX can't serve IY. Over a decade of IY the input cascode leaves
* saturation at 1 uA or the mirror device does at 10 uA, so the stack biases itself.
XMCY0 IY IY GY VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as MCX0
XMY0 GY GY SY0 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ 800 um2, sigma(Vt) 0.25 mV, gm/ID 20 at 1 uA
XRY0 SY0 VSS VSS rppd w=2u l=309u b=0 $ 40 kOhm, halves MY mismatch at 1 uA, 0.4 V at 10 uA

* IY copies, sized as the input
XMCY1 IYI1 IY DY1 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMY1 DY1 GY SY1 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XRY1 SY1 VSS VSS rppd w=2u l=309u b=0
XMCY2 IYI2 IY DY2 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMY2 DY2 GY SY2 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XRY2 SY2 VSS VSS rppd w=2u l=309u b=0
XMCY3 IYI3 IY DY3 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMY3 DY3 GY SY3 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XRY3 SY3 VSS VSS rppd w=2u l=309u b=0
XMCY4 IYI4 IY DY4 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMY4 DY4 GY SY4 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XRY4 SY4 VSS VSS rppd w=2u l=309u b=0
* IY copies for the common-mode feedback, without a cascode
* The error pair's tail sits near 0.8 V, where a cascoded copy is out of saturation. Its current
* sets only where CMC balances, which the common-mode loop trims, so a copy a few percent off
* costs a few millivolts of common mode.
XMY5 IYI5 GY SY5 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ as MY1, no cascode
XRY5 SY5 VSS VSS rppd w=2u l=309u b=0
XMY6 IYI6 GY SY6 VSS sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ as MY5
XRY6 SY6 VSS VSS rppd w=2u l=309u b=0

* wire estimates
CWIX IX VSS 5f
CWGX GX VSS 10f
CWIY IY VSS 5f
CWGY GY VSS 10f
CWDX0 DX0 VSS 2f
CWDX1 DX1 VSS 2f
CWDX2 DX2 VSS 2f
CWDX3 DX3 VSS 2f
CWDX4 DX4 VSS 2f
CWDX5 DX5 VSS 2f
CWDX6 DX6 VSS 2f
CWDY1 DY1 VSS 2f
CWDY2 DY2 VSS 2f
CWDY3 DY3 VSS 2f
CWDY4 DY4 VSS 2f
CWSX0 SX0 VSS 2f
CWSX1 SX1 VSS 2f
CWSX2 SX2 VSS 2f
CWSX3 SX3 VSS 2f
CWSX4 SX4 VSS 2f
CWSX5 SX5 VSS 2f
CWSX6 SX6 VSS 2f
CWSY0 SY0 VSS 2f
CWSY1 SY1 VSS 2f
CWSY2 SY2 VSS 2f
CWSY3 SY3 VSS 2f
CWSY4 SY4 VSS 2f
CWSY5 SY5 VSS 2f
CWSY6 SY6 VSS 2f
.ends bias_fd
