model_macro: macro from a set store voltage, -10 dBm into 100 kohm
.include spice/isarectifier.spice
.include benches/board.spice

.param pin=-10
.param rload=100k
.param vstart=1.5
.param stop=1u
.param start=0.5u

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin={pin}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}
vload VDD load 0
rl load 0 {rload}

* fuses at code 8, limiter enabled, mission mode
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN VDD 100k
rtest TEST 0 1k

* The bench adds a second .ic for the bridge nodes when it starts from an earlier run's state,
* and a third for a block whose start fell on a false operating point. It reads the start from
* the initial transient solution in the log, so the deck must never set noinit.
.ic v(VDD)={vstart}
.save v(RFP) v(RFN) i(v.xrf.vport) i(v.xrf.vportn) v(VDD) i(vload)
+ @c.xdut.xstore.xc0.c1[i] v(xdut.xrect.BP) v(xdut.xrect.BN) v(xdut.xrect.GP1) v(xdut.xrect.GP2)
.options method=gear
.tran 25p {stop} {start} 25p

.control
set num_threads=1
run
let v_rfp = v(RFP)
let v_rfn = v(RFN)
let i_rfp = i(v.xrf.vport)
let i_rfn = i(v.xrf.vportn)
let v_dd = v(VDD)
let i_load = i(vload)
let i_store = @c.xdut.xstore.xc0.c1[i]
let v_bp = v(xdut.xrect.BP)
let v_bn = v(xdut.xrect.BN)
let v_gp1 = v(xdut.xrect.GP1)
let v_gp2 = v(xdut.xrect.GP2)
set wr_vecnames
set wr_singlescale
wrdata waves.tsv v_rfp v_rfn i_rfp i_rfn v_dd i_load i_store v_bp v_bn v_gp1 v_gp2
.endc
.end
