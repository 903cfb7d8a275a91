sens: macro from a set store voltage into its load
.include spice/isarectifier.spice
.include benches/board.spice

.param pin=-10
.param rload=100k
.param cmatch=80f
.param freq=900e6
.param vstart=1.5
.param stop=0.7u
.param start=0.1u

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin={pin} cmatch={cmatch} freq={freq}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}
vload VDD load 0
rl load 0 {rload}

* fuse levels at code 8, limiter on, mission mode
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN VDD 100k
rtest TEST 0 1k

* The shunt starts off. From an operating point above the set point it would start fully on
* and empty the store within a microsecond, long before the slow loop lets go of it.
* The search adds a second .ic for the bridge nodes once an earlier run has given their state,
* and a third for a block whose start fell on a false operating point. It reads the start from
* the initial transient solution in the log, so the deck must never set noinit.
.ic v(VDD)={vstart} v(xdut.xlim.gate)=0
.save v(RFP) v(RFN) i(v.xrf.vport) i(v.xrf.vportn) v(VDD) i(vload) @c.xdut.xstore.xc0.c1[i]
+ @m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
+ v(xdut.xrect.BP) v(xdut.xrect.BN) v(xdut.xrect.GP1) v(xdut.xrect.GP2)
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
let i_shunt = @m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
let v_bp = v(xdut.xrect.BP)
let v_bn = v(xdut.xrect.BN)
let v_gp1 = v(xdut.xrect.GP1)
let v_gp2 = v(xdut.xrect.GP2)
set wr_vecnames
set wr_singlescale
wrdata waves.tsv v_rfp v_rfn i_rfp i_rfn v_dd i_load i_store i_shunt v_bp v_bn v_gp1 v_gp2
.endc
.end
