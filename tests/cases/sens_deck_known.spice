sens: a small deck to fill
.include spice/isarectifier.spice

.param pin=-10
.param rload=100k
.param keep=3

rl load 0 {rload}
.ic v(load)=0

.control
run
.endc
.end
