.include spice/isarectifier.spice
.param pin=-10
.control
run
.endc
.end
