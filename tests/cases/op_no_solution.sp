* bench with no DC solution: a current source into a capacitor
.param vdd=3.3
VDD vdd 0 {vdd}
IFLOAT 0 float 1u
CFLOAT float 0 1p
RLOAD vdd half 1k
RHALF half 0 1k
.control
op
let half_v = v(half)
print half_v
.endc
.end
