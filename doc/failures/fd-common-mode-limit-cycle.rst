Common-mode limit cycle on N1 after start-up
============================================

The tran bench of biquad_fd at tt (schematic) ended its 100 us start-up with the common mode of
N1 swinging between 0.94 and 1.40 V, 372 mV from VREF, while the differential output and the
common mode of VOUT had settled. A 0.4 pC kick into both N1 nodes from the operating point
(scratch deck) grew into the same swing at IY/IX = 0.1 and 1.

Cause: the loop of N1 drives the trims of three OTAs, and the CMC diode's bleed (previous note)
raised the loop's gain sevenfold. The loop crossed over near 17 MHz at IY = 10 uA, above the
CMC pole (the diode's gm at 0.125 IY against six trim gates), and in weak inversion that ratio
holds at every IY.

Fix: 40 kOhm of rppd under each device of the error pair (RSA, RSB), which cuts the pair's gm
about sixfold at IY = 10 uA and 1.6 times at 1 uA, and CG1 from 2 to 4 pF a side, with CF1 from
3.03 to 2.53 pF a half so that C1 stayed 14.1 pF (CF1 was later set to 2.67 pF a half for fc and
Q, with the lead capacitor of ota_fd derived again, and CG1 later went to 6 pF, as the note on
the common-mode loop margins tells). After the kick the
common mode of N1 settled within 2 mV by 5 us at IY/IX = 0.1 and 1 (scratch deck, tt).
