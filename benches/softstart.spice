softstart: limiter and power-good held off while the domain rises
.include spice/isarectifier.spice
.include benches/board.spice

.param pin1=-10 islow=0 rise_ua=10u

* -10 dBm from a store at 1.0 V, no load
xdut1 RFP1 RFN1 VDD1 0 VREF1 IBIAS1 A0 A1 A2 A3 A4 A5 PG1 isarectifier
xrf1 RFP1 RFN1 0 isar_rf pin={pin1}
xref1 VDD1 0 VREF1 isar_vref vref={vref}
xbias1 VDD1 0 IBIAS1 isar_ibias ibias={ibias}
rfuse10 A0 0 100k
rfuse11 A1 0 100k
rfuse12 A2 0 100k
rfuse13 A3 VDD1 100k
rlimen1 A4 VDD1 100k
rtest1 A5 0 100k

* slow rise from an empty store, no field
* A 10 uA source charges the store at about 50 mV/us, slower than any field that can start the
* macro, so the reference lags the domain for longest.
xdut2 RFP2 RFN2 VDD2 0 VREF2 IBIAS2 B0 B1 B2 B3 B4 B5 PG2 isarectifier
xrf2 RFP2 RFN2 0 isar_rf pin=-10 tcut=0
xref2 VDD2 0 VREF2 isar_vref vref={vref}
xbias2 VDD2 0 IBIAS2 isar_ibias ibias={ibias}
islow 0 VDD2 {islow}
rfuse20 B0 0 100k
rfuse21 B1 0 100k
rfuse22 B2 0 100k
rfuse23 B3 VDD2 100k
rlimen2 B4 VDD2 100k
rtest2 B5 0 100k

.ic v(VDD1)=1.0 v(VDD2)=0 v(PG1)=0 v(PG2)=0

.save v(VDD1) v(PG1) v(VDD2) v(PG2) v(xdut1.xlim.gate) v(xdut2.xlim.gate)
.save @m.xdut1.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut2.xlim.xsh.msky130_fd_pr__nfet_01v8[id]

.control
set start = `date +%s`

* field part, stopped once the domain passes 1.62 V
stop when v(vdd1) > 1.62
tran 0.1n 40u 0 25p
let rising1 = v(vdd1) le 1.6
let shunt1 = rising1*@m.xdut1.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
let pg1 = rising1*v(pg1)
let ishunt1_ua = 1e6*vecmax(shunt1)
let pgmax1 = vecmax(pg1)
let gate1 = rising1*v(xdut1.xlim.gate)
let gatemax1 = vecmax(gate1)
let vdd_end1 = vecmax(v(vdd1))
meas tran t_16 when v(vdd1)=1.6 rise=1
let t_rise_us = t_16*1e6
set ishunt1 = "$&ishunt1_ua"
set pgmax1 = "$&pgmax1"
set gatemax1 = "$&gatemax1"
set vddend1 = "$&vdd_end1"
set trise = "$&t_rise_us"

* slow part from 0 V
delete all
alterparam islow={rise_ua}
alterparam pin1=-200
reset
stop when v(vdd2) > 1.62
tran 10n 80u 0 5n
let rising2 = v(vdd2) le 1.6
let shunt2 = rising2*@m.xdut2.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
let pg2 = rising2*v(pg2)
let ishunt2_ua = 1e6*vecmax(shunt2)
let pgmax2 = vecmax(pg2)
let gate2 = rising2*v(xdut2.xlim.gate)
let gatemax2 = vecmax(gate2)
let vdd_end2 = vecmax(v(vdd2))
set stop = `date +%s`
let ishunt1_ua = $ishunt1
let pgmax1 = $pgmax1
let gatemax1 = $gatemax1
let vdd_end1 = $vddend1
let t_rise_us = $trise

let ishunt_ua = ishunt1_ua
if ishunt2_ua gt ishunt1_ua
  let ishunt_ua = ishunt2_ua
end
let pg_max_v = pgmax1
if pgmax2 gt pgmax1
  let pg_max_v = pgmax2
end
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
