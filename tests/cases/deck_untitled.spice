.param level=1.0
r1 in 0 1k
.end
