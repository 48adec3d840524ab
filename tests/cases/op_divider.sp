* bench that converges: a divider from the supply
.param vdd=3.3
VDD vdd 0 {vdd}
RTOP vdd half 1k
RBOTTOM half 0 3k
.control
op
let half_v = v(half)
print half_v
.endc
.end
