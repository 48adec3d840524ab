Filter operating point stalls on HBT self-heating
=================================================

The first whole-filter runs of the ac bench reached an operating point at IY/IX = 1 and 0.5,
then sat in ngspice's dynamic gmin stepping for minutes at IY/IX = 0.2 (one run was stopped
after more than ten minutes at IY = 1 uA). The log showed "The temperature limiting function
received NaN" before the first AC run.

Cause: every npn13G2 instance carries its own thermal node (``selft=1`` by default in the
kit's subcircuit). The filter has 2,048 of them, each at 4 to 140 nA, so the thermal nodes
add 2,048 nearly floating unknowns to the Newton iteration.

Fix: the generator ``ip/gen_gaincell.py`` writes ``selft=0`` on every gain-cell instance.
At 140 nA and under 1 V of Vce a device dissipates about 0.1 uW, which heats it by about a
millikelvin through the card's thermal resistance, so nothing is lost. The ac bench at tt,
all four ratios, now runs in about 80 s.
