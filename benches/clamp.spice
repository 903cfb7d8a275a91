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

.save v(VDD) v(PG) v(RFP) v(RFN)
.save v(xdut.xrect.BP) v(xdut.xrect.BN) v(xdut.xrect.GP1) v(xdut.xrect.GP2) v(xdut.xrect.SENSE)
.save @m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
* KLU gave the same figures as the default solver, about a tenth sooner. The 25 ps step stays,
* because 35 ps already moved vout_max by 4.5 mV at tt.
.options klu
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

* rf lines against both rails, over the whole run
let pull_up = max(v(rfp), v(rfn))
let pull_down = max(v(vdd) - v(rfp), v(vdd) - v(rfn))
let v_rf_max = vecmax(max(pull_up, pull_down))

* bridge and clamp devices, every terminal pair, over the whole run and over the window
* The port lines sit behind the series capacitors, so every pair is taken on the core's own
* nodes. A vector that is missing leaves stress_ok at zero, and no stress figure is printed.
let stress_ok = 0
let bp = v(xdut.xrect.bp)
let bn = v(xdut.xrect.bn)
let gp1 = v(xdut.xrect.gp1)
let gp2 = v(xdut.xrect.gp2)
let sense = v(xdut.xrect.sense)
let domain = v(vdd)
let stress_ok = (length(bp) + length(bn) + length(gp1) + length(gp2) + length(sense) + length(domain)) eq 6*length(time)

if stress_ok
  * gate against drain, source and bulk, every device of the core on thin oxide
  let mn1_gd = abs(bn - bp)
  let mn1_gs = abs(bn)
  let mn2_gd = abs(bp - bn)
  let mn2_gs = abs(bp)
  let mp1_gd = abs(gp1 - bp)
  let mp1_gs = abs(gp1 - domain)
  let mp2_gd = abs(gp2 - bn)
  let mp2_gs = abs(gp2 - domain)
  let mn5_gd = abs(sense - domain)
  let mn5_gs = abs(sense - gp1)
  let mn5_gb = abs(sense)
  let mn6_gd = abs(sense - domain)
  let mn6_gs = abs(sense - gp2)
  let mn6_gb = abs(sense)
  let ox_all = max(max(max(mn1_gd, mn1_gs), max(mn2_gd, mn2_gs)), max(max(mp1_gd, mp1_gs), max(mp2_gd, mp2_gs)))
  let ox_all = max(ox_all, max(max(max(mn5_gd, mn5_gs), mn5_gb), max(max(mn6_gd, mn6_gs), mn6_gb)))

  * drain to source and the junctions
  let ds_mn1 = abs(bp)
  let ds_mn2 = abs(bn)
  let ds_mp1 = abs(domain - bp)
  let ds_mp2 = abs(domain - bn)
  let ds_mn5 = max(abs(domain - gp1), abs(gp1))
  let ds_mn6 = max(abs(domain - gp2), abs(gp2))
  let ds_all = max(max(max(ds_mn1, ds_mn2), max(ds_mp1, ds_mp2)), max(ds_mn5, ds_mn6))

  let v_ox_max = vecmax(ox_all)
  let v_ox_win = vecmax(ox_all*(time ge tbeg))
  let v_ds_max = vecmax(ds_all)
  let t_ox_max_us = 1e6*vecmax(time*(ox_all ge v_ox_max))

  * pairs are named gd (gate to drain), gs (gate to source, and to bulk where they are one) and gb
  set worst = none
  let worst_v = 0
  foreach pair mn1_gd mn1_gs mn2_gd mn2_gs mp1_gd mp1_gs mp2_gd mp2_gs mn5_gd mn5_gs mn5_gb mn6_gd mn6_gs mn6_gb
    let pair_v = vecmax($pair)
    if pair_v gt worst_v
      let worst_v = pair_v
      set worst = $pair
    end
  end
end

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
if stress_ok
  echo "v_ox_max = $&v_ox_max"
  echo "t_ox_max_us = $&t_ox_max_us"
  echo "v_ox_win = $&v_ox_win"
  echo "v_ds_max = $&v_ds_max"
  echo "clamp: worst oxide on $worst"
else
  echo "clamp: a bridge node was not saved, no stress figure printed"
end
echo "run_s = $&run_s"
.endc
.end
