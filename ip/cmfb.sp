* cmfb: common-mode feedback, senses SENP and SENN through followers and a divider, drives CMC
* Hand-written.
* Junction areas: as = ad = w * 0.34 um and ps = pd = 2 (w + 0.34 um), one finger unless ng is given.

.subckt cmfb VDD VSS SENP SENN VCM CMC IXI IYI

* IX reference, 4 units of 2.5 uA as in the OTA
XMPX1 IXI IXI PS1 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as MPX1 of the OTA
XMPX2 IXI IXI PS2 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX3 IXI IXI PS3 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX4 IXI IXI PS4 VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRPX1 VDD PS1 VSS rppd w=0.5u l=77u b=0 $ 40 kOhm, 0.1 V
XRPX2 VDD PS2 VSS rppd w=0.5u l=77u b=0
XRPX3 VDD PS3 VSS rppd w=0.5u l=77u b=0
XRPX4 VDD PS4 VSS rppd w=0.5u l=77u b=0

* follower sources, one unit each
XMUP FP IXI PUP VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit as MPX1
XMUN FN IXI PUN VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMUR FRH IXI PUR VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMUT NT IXI PUT VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ boost tail reference
XRUP VDD PUP VSS rppd w=0.5u l=77u b=0
XRUN VDD PUN VSS rppd w=0.5u l=77u b=0
XRUR VDD PUR VSS rppd w=0.5u l=77u b=0
XRUT VDD PUT VSS rppd w=0.5u l=77u b=0

* PMOS source followers, wells tied to sources
XMFP VSS SENP FP FP sg13_hv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u $ as M1 of the OTA, low Vsg for headroom
XMFN VSS SENN FN FN sg13_hv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u $ as MFP
XMFR VSS VCM FR FR sg13_hv_pmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25.4u pd=25.4u $ as MFP

* divider, mean of FP and FN at FM
XRDP FP FM VSS rppd w=0.5u l=385u b=0 $ 200 kOhm, 0.75 uA of the 2.5 uA follower current at 0.3 V differential
XRDN FN FM VSS rppd w=0.5u l=385u b=0 $ as RDP

* error pair, tail IY from the bias block at IYI
* RSA and RSB hold the common-mode loop's gain at IY = 10 uA to that at 1 uA; without them the
* loop of N1 crossed over above the CMC pole and rang into a limit cycle after start-up.
XMEA DA FM SEA VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ W/L 10, weak inversion at IY/2
XMEB DB FR SEB VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MEA
XRSA SEA IYI VSS rppd w=0.5u l=77u b=0 $ 40 kOhm, 0.2 V at IY/2 = 5 uA
XRSB SEB IYI VSS rppd w=0.5u l=77u b=0 $ as RSA
XMLA DA DA VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ W/L 2 load
XMLB DB DB VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as MLA
XMLC CMC DA VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ copy of MLA, IA into CMC

* bleed of 0.5 IB from CMC
* The CMC diode carries IA - 0.5 IB: 0.25 IY at balance and up to IY, 4 times as much. With
* IA alone (2 times) Newton found no operating point for the whole filter: its path needs the
* trims to sink several times their share before the outputs settle.
XMLD NB DB VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 1, 0.5 of MLB
XMND NB NB VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ W/L 1
XMNB CMC NB VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as MND

* boost pair, idle within 0.3 V of balance
* It adds up to 2 IX into CMC when FM is well above FR. Newton's path to the whole
* filter's operating point passes states where the outputs source far more than their share,
* and without it the operating point was not found at IY/IX = 0.1 and 0.5.
XRFH FRH FR VSS rppd w=0.5u l=231u b=0 $ 120 kOhm, FRH = FR + 0.3 V
XMNT NT NT NTS VSS sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 0.5 diode, one IX unit
XRNT NTS VSS VSS rppd w=0.5u l=77u b=0 $ 0.1 V degeneration
XMBT TB NT NBS VSS sg13_hv_nmos w=32u l=8u ng=4 as=5.44p ad=5.44p ps=32.7u pd=32.7u $ W/L 4, 8 units, 2 IX
XRBT NBS VSS VSS rppd w=4u l=77u b=0 $ 5 kOhm, 0.1 V at 2 IX
XMBA DE FM TB VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MEA, 3 nA at balance
XMBB VDD FRH TB VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ as MBA
XMLE DE DE VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as MLA
XMLF CMC DE VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ copy of MLE into CMC

* CMC diode, 0.25 IY at balance; the trim sinks of ota_fd are W/L 1 and take 0.1 IY each
XMNC CMC CMC VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u $ W/L 2.5

* wire load estimates
CW1 FM VSS 10f
CW2 FR VSS 10f
CW3 CMC VSS 100f
CW4 IYI VSS 50f

.ends cmfb
