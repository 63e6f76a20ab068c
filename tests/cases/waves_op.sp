* operating point of a two-level divider
v1 in 0 3
r1 in mid 1k
x1 mid 0 half
.subckt half top bottom
ra top inner 2k
rb inner bottom 4k
.ends half
.control
op
set filetype=ascii
write waves_op.raw
.endc
.end
