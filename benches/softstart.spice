softstart: limiter and power-good held off while the domain rises
.include spice/isarectifier.spice
.include benches/board.spice

.param pin=-10 islow=0 vstart=1.0

* no load; fuses at code 8 from t = 0
xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin={pin}
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}
islow 0 VDD {islow}
rt0 T0 0 100k
rt1 T1 0 100k
rt2 T2 0 100k
rt3 T3 VDD 100k
rlimen LIMEN VDD 100k
rtest TEST 0 100k

.ic v(VDD)={vstart} v(PG)=0

.save v(VDD) v(PG) v(xdut.xlim.gate)
.save @m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
.tran 0.1n 1n

.control
set start = `date +%s`

* field part: -10 dBm from a store at 1.0 V, stopped once the domain passes 1.62 V
stop when v(vdd) > 1.62
tran 0.1n 30u 0 25p
let rising = v(vdd) le 1.6
let shunt = rising*@m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
let ishunt1_ua = 1e6*vecmax(shunt)
let pgmax1 = vecmax(rising*v(pg))
let gatemax1 = vecmax(rising*v(xdut.xlim.gate))
let vdd_end1 = vecmax(v(vdd))
meas tran t_16 when v(vdd)=1.6 rise=1
let t_rise_us = t_16*1e6
set ishunt1 = "$&ishunt1_ua"
set pgmax1 = "$&pgmax1"
set gatemax1 = "$&gatemax1"
set vddend1 = "$&vdd_end1"
set trise = "$&t_rise_us"

* slow part: no field, 10 uA charges the empty store at 50 mV/us, so the reference lags
* the domain for longest; the macro's own current stretches the rise to about 40 us at
* ss -40 C, so the run may last 50 us
destroy all
delete all
alterparam pin = -200
alterparam islow = 10u
alterparam vstart = 0
reset
stop when v(vdd) > 1.62
tran 10n 50u 0 5n
let rising = v(vdd) le 1.6
let shunt = rising*@m.xdut.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
let ishunt2_ua = 1e6*vecmax(shunt)
let pgmax2 = vecmax(rising*v(pg))
let gatemax2 = vecmax(rising*v(xdut.xlim.gate))
let vdd_end2 = vecmax(v(vdd))
set stop = `date +%s`

let ishunt1_ua = $ishunt1
let pgmax1 = $pgmax1
let gatemax1 = $gatemax1
let vdd_end1 = $vddend1
let t_rise_us = $trise
let ishunt_ua = max(ishunt1_ua, ishunt2_ua)
let pg_max_v = max(pgmax1, pgmax2)
let run_s = $stop - $start

* both parts must carry the domain past 1.6 V, or nothing is judged
if (vdd_end1 ge 1.6) * (vdd_end2 ge 1.6) gt 0.5
  echo "ishunt_ua = $&ishunt_ua"
  echo "pg_max_v = $&pg_max_v"
else
  echo "softstart: the domain did not pass 1.6 V in both parts, no figure printed"
end
echo "ishunt_field_ua = $&ishunt1_ua"
echo "ishunt_slow_ua = $&ishunt2_ua"
echo "pg_max_field_v = $&pgmax1"
echo "pg_max_slow_v = $&pgmax2"
echo "shunt_gate_max_field_v = $&gatemax1"
echo "shunt_gate_max_slow_v = $&gatemax2"
echo "vdd_end_field = $&vdd_end1"
echo "vdd_end_slow = $&vdd_end2"
echo "t_rise_us = $&t_rise_us"
echo "run_s = $&run_s"
.endc
.end
