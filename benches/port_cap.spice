port_cap: the macro's rf port as a capacitance, domain forced, no field
.include spice/isarectifier.spice
.include benches/board.spice

.param vdd=1.5
.param freq=900e6

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xtester VDD 0 isar_tester vforce={vdd}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}

* fuse levels at code 8, limiter on, mission mode
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN VDD 100k
rtest TEST 0 1k

* 1 V differential across the port, about ground
vacp RFP 0 dc 0 ac 0.5
vacn RFN 0 dc 0 ac 0.5 180

.ac lin 1 {freq} {freq}

.control
set num_threads=1
run
let y_port = -i(vacp)
let c_port_ff = real(1e15 * imag(y_port) / (2 * pi * real(frequency)))
let g_port_us = real(1e6 * real(y_port))
print c_port_ff g_port_us
.endc
.end
