sens: output of the macro across 100 kohm from -10 dBm
.include spice/isarectifier.spice
.include benches/board.spice

.param pin=-10
.param rload=100k
.param vstart=1.5
.csparam pin_dbm={pin}

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin={pin}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}

* load, current probed
vload VDD load 0
rl load 0 {rload}

* fuse levels and modes, code 8
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN VDD 100k
rtest TEST 0 1k

* The store starts at vstart. The operating point holds it there, so the bridge and the bias
* start from the op and the rf builds up within the first 50 ns.
.ic v(VDD)={vstart}

.save v(VDD) v(RFP) v(RFN) i(v.xrf.vport) i(v.xrf.vportn) i(vload) @c.xdut.xstore.xc0.c1[i]
.options method=gear
.tran 25p 1u 0 25p

.control
set num_threads=1
set start = `date +%s`

* windows of whole rf cycles at 900 MHz
let period = 1/900e6
let short_from = 1u - 450*period
let final_from = 2u - 900*period
set short_from = "$&short_from"
set final_from = "$&final_from"
set v_low = 1.2
set v_high = 1.8

* store current at two domain voltages
alterparam vstart = $v_low
reset
tran 25p 1u 0 25p
meas tran i_low avg @c.xdut.xstore.xc0.c1[i] from=$short_from to=1u
set i_low = "$&i_low"
alterparam vstart = $v_high
reset
tran 25p 1u 0 25p
meas tran i_high avg @c.xdut.xstore.xc0.c1[i] from=$short_from to=1u
set i_high = "$&i_high"

* settled point, where the store current crosses zero
let v_settled = $v_low + ($v_high - $v_low) * $i_low / ($i_low - $i_high)
let v_settled = min(max(v_settled, 0.3), 2.4)
set v_settled = "$&v_settled"
echo "v_start = $v_settled"

* final window, with one secant step if the store has not settled
set v_ref = $v_high
set i_ref = $i_high
repeat 2
  alterparam vstart = $v_settled
  reset
  tran 25p 2u 0 25p
  meas tran store_a avg @c.xdut.xstore.xc0.c1[i] from=$final_from to=2u
  meas tran load_a avg i(vload) from=$final_from to=2u
  let store_pct = 100*store_a/load_a
  if abs(store_pct) <= 1
    break
  end
  let v_next = $v_settled - store_a * ($v_settled - $v_ref) / (store_a - $i_ref)
  let v_next = min(max(v_next, 0.3), 2.4)
  set v_ref = $v_settled
  set i_ref = "$&store_a"
  set v_settled = "$&v_next"
  echo "v_start = $v_settled"
end
let p_port = v(RFP)*i(v.xrf.vport) + v(RFN)*i(v.xrf.vportn)
let p_load = v(VDD)*i(vload)
meas tran port_w avg p_port from=$final_from to=2u
meas tran load_w avg p_load from=$final_from to=2u
meas tran vout_mean avg v(VDD) from=$final_from to=2u
set stop = `date +%s`

let p_available = 1e-3*10^(pin_dbm/10)
let store_ua = store_a*1e6
let store_pct = 100*store_a/load_a
echo "store_ua = $&store_ua"
echo "store_pct = $&store_pct"
if abs(store_pct) <= 1
  let pce_pct = 100*load_w/port_w
  let eff_av_pct = 100*load_w/p_available
  echo "vout = $&vout_mean"
  echo "pce_pct = $&pce_pct"
  echo "eff_av_pct = $&eff_av_pct"
else
  echo "not settled: the store carries over 1% of the load current, so no output is printed"
end
let run_s = $stop - $start
echo "run_s = $&run_s"
.endc
.end
