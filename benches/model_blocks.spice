model_blocks: string, limiter and comparator on the tester's force line
.include spice/isarectifier.spice
.include benches/board.spice

.param stop=10u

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

* The supply rises from 0 V because a solved operating point can land on a false branch of
* res_xhigh_po. The bench replaces this waveform with its staircase.
vforce force 0 PWL(0 0 2u 1.8 10u 1.8)
rforce force VDD 10

.save v(VDD) i(vforce) i(vstore) v(PG) v(TAPC) v(TAPL)
.options method=gear
.tran 10n {stop} 0 10n uic

.control
set num_threads=1
run
let v_dd = v(VDD)
let i_supply = -i(vforce)
let i_store = i(vstore)
let v_pg = v(PG)
let v_tapc = v(TAPC)
let v_tapl = v(TAPL)
set wr_vecnames
set wr_singlescale
wrdata waves.tsv v_dd i_supply i_store v_pg v_tapc v_tapl
.endc
.end
