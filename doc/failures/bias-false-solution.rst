Bias block accepts a false operating point
==========================================

The first wide-swing IX mirror took its cascode gate from the IX pin through RBX. ngspice
accepted an operating point with the IX pin near -1e17 V, because the rppd model has no
voltage limiting and the only path from the pin to GX was RBX.

Fix: XCLX, an NMOS from IX to GX, conducts only far outside normal operation (under
0.1 nA at every corner in the bias bench) and gives the Newton iteration a path past RBX.
