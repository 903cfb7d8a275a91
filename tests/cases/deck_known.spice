deck_known: a divider with a pulsed source
.include spice/isarectifier.spice

.param level=1.0
.param stop=1u
.param rtop=1k

vin in 0 PWL(0 0 1u 1)
rtop in out {rtop}
rbottom out 0 1k

.ic v(out)={level}
.tran 1n {stop}

.control
run
wrdata waves.tsv v(out)
.endc
.end
