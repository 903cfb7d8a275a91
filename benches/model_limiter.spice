model_limiter: limiter with the tester forcing current into the domain
.include spice/isarectifier.spice
.include benches/board.spice

.param stop=68u

xstore probe 0 isar_store
vstore VDD probe 0
xsense VDD 0 TAPC TAPL T0 T1 T2 T3 HYST isar_sense
xlim VDD 0 TAPL VREF IBIAS IBC LIMEN isar_limiter
xpg VDD 0 TAPC VREF IBC TEST PG HYST isar_pgcomp
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}

* wire loads as in the top level
cwtapc TAPC 0 5f
cwtapl TAPL 0 5f
cwvref VREF 0 10f
cwibc IBC 0 5f
cwhyst HYST 0 5f
cwpg PG 0 10f

* fuses at code 8, limiter enabled, mission mode
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN VDD 100k
rtest TEST 0 1k

* The forced current only rises, because after a step down the shunt gate recovers over about
* 10 us. The bench replaces this waveform with its staircase.
iforce 0 VDD PWL(0 0 10n 10u 54u 10u 54.01u 1m 68u 1m)

.save v(VDD) i(vstore) v(PG) v(TAPL)
.options method=gear
.tran 10n {stop} 0 10n uic

.control
set num_threads=1
run
let v_dd = v(VDD)
let i_store = i(vstore)
let v_pg = v(PG)
let v_tapl = v(TAPL)
set wr_vecnames
set wr_singlescale
wrdata waves.tsv v_dd i_store v_pg v_tapl
.endc
.end
