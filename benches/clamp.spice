clamp: +10 dBm with no load, from an empty store to the clamped domain
.include spice/isarectifier.spice
.include benches/board.spice

.param pin=10 tstop=3.5u

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin={pin}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}

* fuses at code 8, limiter on, mission mode
rt3 T3 VDD 100k
rt2 T2 0 100k
rt1 T1 0 100k
rt0 T0 0 100k
rlimen LIMEN VDD 100k
rtest TEST 0 100k

.ic v(VDD)=0 v(PG)=0

.save v(VDD) v(PG) v(RFP) v(RFN) v(xdut.xrect.GP1) v(xdut.xrect.GP2)
.save @m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
.tran 0.1n {tstop} 0 25p

.control
set start = `date +%s`
run
set stop = `date +%s`

* the window closes the run, an integer number of rf cycles long
let period = 1/900e6
let tend = time[length(time) - 1]
let tbeg = tend - floor(1.2e-6/period)*period

* cold-start peak, and the domain once clamped with power-good high
meas tran vdd_peak_start max v(vdd) from=0 to=$&tbeg
meas tran vdd_win_max max v(vdd) from=$&tbeg to=$&tend
meas tran vout_min min v(vdd) from=$&tbeg to=$&tend
meas tran pg_win_min min v(pg) from=$&tbeg to=$&tend
meas tran vdd_win_avg avg v(vdd) from=$&tbeg to=$&tend
meas tran ishunt avg @m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id] from=$&tbeg to=$&tend

* device stress over the whole run: rf lines against both rails, pumped gates against the lines
let pull_up = max(v(rfp), v(rfn))
let pull_down = max(v(vdd) - v(rfp), v(vdd) - v(rfn))
let rf_stress = max(pull_up, pull_down)
let ox1 = max(abs(v(xdut.xrect.gp1) - v(rfp)), abs(v(xdut.xrect.gp1) - v(vdd)))
let ox2 = max(abs(v(xdut.xrect.gp2) - v(rfn)), abs(v(xdut.xrect.gp2) - v(vdd)))
let ox3 = max(abs(v(rfp) - v(rfn)), max(ox1, ox2))
let v_rf_max = vecmax(rf_stress)
let v_ox_max = vecmax(ox3)

let vout_max = vdd_peak_start
if vdd_win_max gt vout_max
  let vout_max = vdd_win_max
end
let ishunt_ma = ishunt*1e3
let run_s = $stop - $start

* the window counts only with power-good high, as the limiter's tap is set for that state
if pg_win_min gt vdd_win_avg/2
  echo "vout_min = $&vout_min"
  echo "vout_max = $&vout_max"
else
  echo "clamp: power-good was not high over the final window, no output figure printed"
end
echo "vdd_peak_start = $&vdd_peak_start"
echo "vout_avg = $&vdd_win_avg"
echo "ishunt_ma = $&ishunt_ma"
echo "v_rf_max = $&v_rf_max"
echo "v_ox_max = $&v_ox_max"
echo "run_s = $&run_s"
.endc
.end
