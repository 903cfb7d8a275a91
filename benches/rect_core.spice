rect_core: output of the rectifier core alone across 100 kohm from -10 dBm
.include spice/isar_rect.spice
.include spice/isar_store.spice
.include benches/board.spice

.param pin=-10
.param rload=100k
.param vstart=1.6

xdut RFP RFN VDD 0 isar_rect
xrf RFP RFN 0 isar_rf pin={pin}
xstore VDD 0 isar_store
rl VDD 0 {rload}

* The store starts near the settled output of the core alone (1.6 V at tt), so a 3 us run
* drifts by only a few millivolts against the 20 us time constant of load and store.
.ic v(VDD)={vstart}

.save v(VDD)
.options method=gear
.tran 25p 3u 0 25p

.control
set num_threads=1
set start = `date +%s`
run

* final window of 900 whole rf cycles
let period = 1/900e6
let final_from = 3u - 900*period
set final_from = "$&final_from"
if time[length(time) - 1] > 2.999u
  meas tran vout_mean avg v(VDD) from=$final_from to=3u
  meas tran vout_first find v(VDD) at=$final_from
  let drift_mv = 1000*(v(VDD)[length(time) - 1] - vout_first)
  echo "vout = $&vout_mean"
  echo "drift_mv = $&drift_mv"
end
set stop = `date +%s`
let run_s = $stop - $start
echo "run_s = $&run_s"
.endc
.end
