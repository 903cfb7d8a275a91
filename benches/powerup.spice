powerup: cold start, power-good cycles and a lost field, whole macro
.include spice/isarectifier.spice
.include benches/board.spice

.param pin_start=0 pin_cycle=-10 tcut=3u rload=100k
.csparam tcut_s={tcut}
.csparam rload_ohm={rload}

* cold start at 0 dBm, field lost at tcut
* Trim code 4 puts V_rise near 1.72 V, the lowest trimmed threshold, so V_fall is the lowest
* the window allows while the store runs down with the load on.
xdut1 RFP1 RFN1 VDD1 0 VREF1 IBIAS1 A0 A1 A2 A3 A4 A5 PG1 isarectifier
xrf1 RFP1 RFN1 0 isar_rf pin={pin_start} tcut={tcut}
xmcu1 VDD1 0 PG1 isar_mcu rload={rload}
xref1 VDD1 0 VREF1 isar_vref vref={vref}
xbias1 VDD1 0 IBIAS1 isar_ibias ibias={ibias}
rfuse10 A0 0 100k
rfuse11 A1 0 100k
rfuse12 A2 VDD1 100k
rfuse13 A3 0 100k
rlimen1 A4 VDD1 100k
rtest1 A5 0 100k

* one power-good cycle at -10 dBm from 1.70 V, code 8
xdut2 RFP2 RFN2 VDD2 0 VREF2 IBIAS2 B0 B1 B2 B3 B4 B5 PG2 isarectifier
xrf2 RFP2 RFN2 0 isar_rf pin={pin_cycle}
xmcu2 VDD2 0 PG2 isar_mcu rload={rload}
xref2 VDD2 0 VREF2 isar_vref vref={vref}
xbias2 VDD2 0 IBIAS2 isar_ibias ibias={ibias}
rfuse20 B0 0 100k
rfuse21 B1 0 100k
rfuse22 B2 0 100k
rfuse23 B3 VDD2 100k
rlimen2 B4 VDD2 100k
rtest2 B5 0 100k

* the hysteresis latch starts low, as below V_rise on a rising domain, and the second bridge
* starts latched, as the field that charged its store to 1.70 V would leave it
.ic v(VDD1)=0 v(VDD2)=1.70 v(PG1)=0 v(PG2)=0 v(xdut2.xrect.BP)=1.70 v(xdut2.xrect.BN)=0

* time in microseconds as a node, so that a breakpoint can ask for it
vclock clock 0 PWL(0 0 20u 20)

* A 50 ps step (22 points an rf cycle) moved every printed figure by under 0.5 mV against 25 ps
* at each corner, and KLU solves the same matrix as SPARSE does.
.options klu
.save v(VDD1) v(PG1) v(xmcu1.sw) v(VDD2) v(PG2) v(xmcu2.sw) v(clock)
.tran 0.1n 8u 0 50p

.control
set start = `date +%s`

* The run ends once part 1's power-good has fallen after the cut, or part 2's after that if
* it is still high; 8 us bounds it where an edge never comes.
let cut_us = tcut_s*1e6 + 0.1
stop when v(clock) > $&cut_us when v(pg1) < 0.3
run
let last = length(time) - 1
let up2 = (v(pg2) gt 0.9)
if up2[last] gt 0.5
  delete all
  stop when v(pg2) < 0.3
  resume
end
set stop = `date +%s`

* power-good high is a level above max(0.5 V, VDD/2)
let high1 = (v(pg1) gt 0.5) * (v(pg1) gt v(vdd1)/2)
let high2 = (v(pg2) gt 0.5) * (v(pg2) gt v(vdd2)/2)

* margin to the window while power-good is high
let low1 = v(vdd1) - 1.62
let top1 = 1.95 - v(vdd1)
let in1 = (low1 + top1)/2 - abs(low1 - top1)/2
let low2 = v(vdd2) - 1.62
let top2 = 1.95 - v(vdd2)
let in2 = (low2 + top2)/2 - abs(low2 - top2)/2
let masked1 = high1*in1 + (1 - high1)*10
let masked2 = high2*in2 + (1 - high2)*10
let margin1_mv = 1000*vecmin(masked1)
let margin2_mv = 1000*vecmin(masked2)

* each part must show its power-good edges; a missing edge fails its measure and voids the run
echo "powerup: part 1 needs a rising and a falling edge, part 2 a rising and a falling edge"
meas tran t_rise1 when v(pg1)=0.9 rise=1
meas tran t_fall1 when v(pg1)=0.9 fall=1
meas tran t_rise2 when v(pg2)=0.9 rise=1
meas tran t_fall2 when v(pg2)=0.9 fall=1
meas tran pg_first_v find v(vdd1) when v(pg1)=0.9 rise=1
meas tran vdd_fall1 find v(vdd1) when v(pg1)=0.9 fall=1
meas tran vdd_fall2 find v(vdd2) when v(pg2)=0.9 fall=1
let edges_ok = (t_fall1 gt t_rise1) * (t_fall2 gt t_rise2) * (t_rise1 lt tcut_s) * (t_fall1 gt tcut_s)

* load current before and after power-good
let iload1 = (v(vdd1) - v(xmcu1.sw))/rload_ohm
let before = t_rise1 - 20n
meas tran iload_before max iload1 from=0 to=$&before
meas tran iload_on avg iload1 from=$&t_rise1 to=$&t_fall1
meas tran vdd_max max v(vdd1)

let window_margin_mv = margin1_mv
if margin2_mv lt margin1_mv
  let window_margin_mv = margin2_mv
end
let t_pg_us = t_rise1*1e6
let iload_before_ua = iload_before*1e6
let iload_on_ua = iload_on*1e6
let run_s = $stop - $start

if edges_ok gt 0.5
  echo "window_margin_mv = $&window_margin_mv"
else
  echo "powerup: power-good edges out of order or the field was cut before power-good, no margin printed"
end
echo "margin_start_mv = $&margin1_mv"
echo "margin_cycle_mv = $&margin2_mv"
echo "t_pg_us = $&t_pg_us"
echo "pg_first_v = $&pg_first_v"
echo "vdd_max = $&vdd_max"
echo "vdd_pg_fall_start = $&vdd_fall1"
echo "vdd_pg_fall_cycle = $&vdd_fall2"
echo "iload_before_ua = $&iload_before_ua"
echo "iload_on_ua = $&iload_on_ua"
echo "run_s = $&run_s"
.endc
.end
