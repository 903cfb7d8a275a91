model_rect: rectifier and store at a forced domain voltage
.include spice/isarectifier.spice
.include benches/board.spice

.param pin=-10
.param level=1.4
.param stop=1u

xrect RFP RFN rect 0 isar_rect
vrect rect VDD 0
xstore VDD 0 isar_store
xrf RFP RFN 0 isar_rf pin={pin}
xtester VDD 0 isar_tester vforce={level}

.ic v(VDD)={level}
.save v(VDD) i(vrect) v(RFP) v(RFN) i(v.xrf.vport) i(v.xrf.vportn)
.options method=gear
.tran 25p {stop} 0 25p

.control
set num_threads=1
run
let v_dd = v(VDD)
let i_rect = i(vrect)
let p_port = v(RFP) * i(v.xrf.vport) + v(RFN) * i(v.xrf.vportn)
set wr_vecnames
set wr_singlescale
wrdata waves.tsv v_dd i_rect p_port
.endc
.end
