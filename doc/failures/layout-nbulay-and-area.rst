OTA layout: DRC on the first whole cell
=======================================

The first whole OTA from ``layout/ota.py`` (``make gds``, then
``signoff run signoff/ota.toml --only drc``) matched its schematic but failed the kit's DRC
with two rules.

NBL.c, 2 errors between the input-pair wells. The kit's ``ntap1`` PCell, which we use as the
well tie of every PMOS group, draws nBuLay as well as NWell. Groups stood 3 um apart, which
left less than 3.2 um of PWell between the nBuLay of the M1 wells (tied to S1) and of the M2
wells (tied to S2). NBL.c asks 3.2 um between nBuLay regions on different nets. Fix: groups
now stand 4 um apart (``GROUP_GAP``).

M4.d (and M3.d once that was mended), 4 errors of minimum area. A port whose net lies in one
channel got a trunk of a single via, and a track whose one pin sat exactly under its trunk was
as short as its via. Both were 0.3 by 0.3 um, under the 0.144 um2 minimum. Fix: every trunk
is at least 0.65 um long and every track at least 0.5 um.

A later trap came up while trying the cascode fault's form (MN3C and MN4C gates on VDD): a
trunk placed 0.2 um from a stub of its own net left a Metal4 notch (M4.b), which the script's
own check did not see because it compared only different nets. The check now also flags
same-net gaps on the track and trunk layers, and a trunk keeps clear of its own net's stubs.
