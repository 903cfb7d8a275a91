iq: quiescent current of the macro at a forced domain
.include spice/isarectifier.spice
.include benches/board.spice

.param vdd=1.8

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin=-10 tcut=0
xtester VDD 0 isar_tester vforce={vdd}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}

* the bridge alone behind the same match, for its own current
xbridge RFPB RFNB VDDB 0 isar_rect
xrfb RFPB RFNB 0 isar_rf pin=-10 tcut=0
xtesterb VDDB 0 isar_tester vforce={vdd}

* fuse levels and modes, code 8
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN VDD 1k
rtest TEST 0 1k

* both bridges start latched, as a field that goes away leaves them
.ic v(xdut.xrect.BP)={vdd} v(xdut.xrect.BN)=0 v(xbridge.BP)={vdd} v(xbridge.BN)=0

.save v(VDD) v(PG) i(v.xtester.vf) i(v.xtesterb.vf)
.tran 10n 40u

.control
set start = `date +%s`
run
set stop = `date +%s`
meas tran idd avg i(v.xtester.vf) from=30u to=40u
meas tran vdd_mean avg v(vdd) from=30u to=40u
meas tran pg_level avg v(pg) from=30u to=40u
meas tran ibridge avg i(v.xtesterb.vf) from=30u to=40u
let idd_ua = -idd*1e6
let i_bridge_ua = -ibridge*1e6
echo "idd_ua = $&idd_ua"
echo "i_bridge_ua = $&i_bridge_ua"
echo "pg_v = $&pg_level"
let run_s = $stop - $start
echo "run_s = $&run_s"
.endc
.end
