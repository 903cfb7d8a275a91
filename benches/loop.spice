loop: limiter loop gain at a set shunt current
.include benches/board.spice

.param pi=3.141592653589793
.param ishunt=100u
* first guess of the other draw on the domain: string, limiter and bias mirror
.param iq=1.4u

* limiter, sense string (code 8, hysteresis high) and store on one domain, loop broken at the
* limiter's tap input: the inductor closes the loop at dc and the capacitor injects the test signal
.subckt isar_loopcase VDD
xref VDD 0 VREF isar_vref vref={vref}
xbias VDD 0 IBIAS isar_ibias ibias={ibias}
xsense VDD 0 TAPC TAPL T0 T1 T2 T3 HYST isar_sense
xstore VDD 0 isar_store
xlim VDD 0 TAPLIN VREF IBIAS IBC EN isar_limiter
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rhyst HYST VDD 1k
ren EN VDD 1k
ribc IBC VDD 1k
lbreak TAPL TAPLIN 1e9
cinject TAPLIN inject 1e3
vinject inject 0 dc 0 ac 1
.ends isar_loopcase

* rectifier output resistance: thevenin sources behind 2 kohm, 100 kohm and 1 Mohm, and a current
* source for the open case
vs2k s2k 0 {1.865 + (ishunt + iq)*2k}
rs2k s2k d2k 2k
x2k d2k isar_loopcase
vs100k s100k 0 {1.865 + (ishunt + iq)*100k}
rs100k s100k d100k 100k
x100k d100k isar_loopcase
vs1m s1m 0 {1.865 + (ishunt + iq)*1meg}
rs1m s1m d1m 1meg
x1m d1m isar_loopcase
iopen 0 dopen {ishunt + iq}
xopen dopen isar_loopcase

* ishunt as a node, for the control block
vtarget target 0 {ishunt}

* Every case starts in regulation with the lockout released, at node voltages taken from settled
* transients. The shunt gate is 0.55 V at 10 uA, 0.70 V at 100 uA and 0.98 V at 1 mA (tt), and
* skew moves the bias nodes toward their ss -40 C values (1) or their ff 85 C values (-1).
.param gate_shift=0 skew=0
.param gate_guess={(ishunt < 100u ? 0.7 + 0.15*log10(ishunt/100u) : 0.7 + 0.28*log10(ishunt/100u)) + gate_shift}
.nodeset v(d2k)=1.865 v(x2k.tapl)=0.6 v(x2k.taplin)=0.6 v(x2k.ibias)={0.587 + 0.055*skew} v(x2k.xlim.gate)={gate_guess}
+ v(x2k.xlim.x)={0.553 + 0.065*skew} v(x2k.xlim.y)={0.554 + 0.06*skew} v(x2k.xlim.mid)={0.553 + 0.065*skew}
+ v(x2k.xlim.tail)={1.137 + 0.18*skew} v(x2k.xlim.pb)={0.842 - 0.1*skew} v(x2k.xlim.pbd)={0.841 - 0.1*skew} v(x2k.xlim.ol)=0.009
+ v(x2k.xlim.atail)={1.115 + 0.16*skew} v(x2k.xlim.hit)=0.05 v(x2k.xlim.push)=1.82 v(x2k.xlim.pon)=1.865 v(x2k.xlim.kick)={0.49 + 0.075*skew}
+ v(x2k.xlim.det)=1.847 v(x2k.xlim.dp)=1.857 v(x2k.xlim.ds)=0.104 v(x2k.xlim.low)=0 v(x2k.xlim.ok)=1.865
+ v(x2k.xlim.off)=0 v(x2k.xlim.on)=1.865 v(x2k.xlim.nand)=0
.nodeset v(d100k)=1.865 v(x100k.tapl)=0.6 v(x100k.taplin)=0.6 v(x100k.ibias)={0.587 + 0.055*skew} v(x100k.xlim.gate)={gate_guess}
+ v(x100k.xlim.x)={0.553 + 0.065*skew} v(x100k.xlim.y)={0.554 + 0.06*skew} v(x100k.xlim.mid)={0.553 + 0.065*skew}
+ v(x100k.xlim.tail)={1.137 + 0.18*skew} v(x100k.xlim.pb)={0.842 - 0.1*skew} v(x100k.xlim.pbd)={0.841 - 0.1*skew} v(x100k.xlim.ol)=0.009
+ v(x100k.xlim.atail)={1.115 + 0.16*skew} v(x100k.xlim.hit)=0.05 v(x100k.xlim.push)=1.82 v(x100k.xlim.pon)=1.865 v(x100k.xlim.kick)={0.49 + 0.075*skew}
+ v(x100k.xlim.det)=1.847 v(x100k.xlim.dp)=1.857 v(x100k.xlim.ds)=0.104 v(x100k.xlim.low)=0 v(x100k.xlim.ok)=1.865
+ v(x100k.xlim.off)=0 v(x100k.xlim.on)=1.865 v(x100k.xlim.nand)=0
.nodeset v(d1m)=1.865 v(x1m.tapl)=0.6 v(x1m.taplin)=0.6 v(x1m.ibias)={0.587 + 0.055*skew} v(x1m.xlim.gate)={gate_guess}
+ v(x1m.xlim.x)={0.553 + 0.065*skew} v(x1m.xlim.y)={0.554 + 0.06*skew} v(x1m.xlim.mid)={0.553 + 0.065*skew}
+ v(x1m.xlim.tail)={1.137 + 0.18*skew} v(x1m.xlim.pb)={0.842 - 0.1*skew} v(x1m.xlim.pbd)={0.841 - 0.1*skew} v(x1m.xlim.ol)=0.009
+ v(x1m.xlim.atail)={1.115 + 0.16*skew} v(x1m.xlim.hit)=0.05 v(x1m.xlim.push)=1.82 v(x1m.xlim.pon)=1.865 v(x1m.xlim.kick)={0.49 + 0.075*skew}
+ v(x1m.xlim.det)=1.847 v(x1m.xlim.dp)=1.857 v(x1m.xlim.ds)=0.104 v(x1m.xlim.low)=0 v(x1m.xlim.ok)=1.865
+ v(x1m.xlim.off)=0 v(x1m.xlim.on)=1.865 v(x1m.xlim.nand)=0
.nodeset v(dopen)=1.865 v(xopen.tapl)=0.6 v(xopen.taplin)=0.6 v(xopen.ibias)={0.587 + 0.055*skew} v(xopen.xlim.gate)={gate_guess}
+ v(xopen.xlim.x)={0.553 + 0.065*skew} v(xopen.xlim.y)={0.554 + 0.06*skew} v(xopen.xlim.mid)={0.553 + 0.065*skew}
+ v(xopen.xlim.tail)={1.137 + 0.18*skew} v(xopen.xlim.pb)={0.842 - 0.1*skew} v(xopen.xlim.pbd)={0.841 - 0.1*skew} v(xopen.xlim.ol)=0.009
+ v(xopen.xlim.atail)={1.115 + 0.16*skew} v(xopen.xlim.hit)=0.05 v(xopen.xlim.push)=1.82 v(xopen.xlim.pon)=1.865 v(xopen.xlim.kick)={0.49 + 0.075*skew}
+ v(xopen.xlim.det)=1.847 v(xopen.xlim.dp)=1.857 v(xopen.xlim.ds)=0.104 v(xopen.xlim.low)=0 v(xopen.xlim.ok)=1.865
+ v(xopen.xlim.off)=0 v(xopen.xlim.on)=1.865 v(xopen.xlim.nand)=0
.option itl1=500 gminsteps=50 rshunt=1e12

.control
set start = `date +%s`
save all @m.x2k.xlim.xsh.msky130_fd_pr__nfet_01v8[id] @m.x100k.xlim.xsh.msky130_fd_pr__nfet_01v8[id] @m.x1m.xlim.xsh.msky130_fd_pr__nfet_01v8[id] @m.xopen.xlim.xsh.msky130_fd_pr__nfet_01v8[id]

* The loop gain is high, so the solution is found only from a close start: step the guesses
* until every case lands near regulation. The transient fallback of the operating point is
* off, because the break inductor would make it run for hours.
optran 1 1 1 1n 1n 0
set landed = 0
foreach skew_try 0 1 -1
  foreach shift 0 0.15 -0.15 0.3
    if $landed = 0
      alterparam skew = $skew_try
      alterparam gate_shift = $shift
      reset
      op
      set landed = 1
      foreach case 2k 100k 1m open
        let ishunt_case = @m.x{$case}.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
        let vdd_case = v(d{$case})
        if vdd_case < 1.7 or vdd_case > 2.1 or ishunt_case < 0.5*v(target) or ishunt_case > 2*v(target)
          set landed = 0
        end
      end
    end
  end
end

* trim each source to the regulated voltage, so the shunt takes ishunt whatever the
* limiter's own set point (at 2 kohm, 1 mV of set point is 0.5 uA)
repeat 2
  let itarget = v(target)
  let vsource = v(s2k) + (itarget - @m.x2k.xlim.xsh.msky130_fd_pr__nfet_01v8[id])*2e3
  alter vs2k dc = vsource
  let vsource = v(s100k) + (itarget - @m.x100k.xlim.xsh.msky130_fd_pr__nfet_01v8[id])*100e3
  alter vs100k dc = vsource
  let vsource = v(s1m) + (itarget - @m.x1m.xlim.xsh.msky130_fd_pr__nfet_01v8[id])*1e6
  alter vs1m dc = vsource
  let isource = @iopen[dc] + itarget - @m.xopen.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
  alter iopen dc = isource
  op
end

let itarget = v(target)
set in_range = 1
let ishunt_dc = itarget
foreach case 2k 100k 1m open
  let ishunt_case = @m.x{$case}.xlim.xsh.msky130_fd_pr__nfet_01v8[id]
  let vdd_case = v(d{$case})
  echo "case {$case}: ishunt $&ishunt_case A, vdd $&vdd_case V"
  if abs(ishunt_case/itarget - 1) > abs(ishunt_dc/itarget - 1)
    let ishunt_dc = ishunt_case
  end
  if abs(ishunt_case/itarget - 1) > 0.05 or vdd_case < 1.82 or vdd_case > 1.95
    set in_range = 0
  end
end
echo "ishunt_dc = $&ishunt_dc"

ac dec 20 0.01 1g
let pm_deg = 360
let ugf_hz = 0
let measured = 0
let points = length(frequency)
foreach case 2k 100k 1m open
  let gain = -v(x{$case}.tapl)/v(x{$case}.taplin)
  let gain_db = db(gain)
  let phase_deg = cph(gain)*180/pi
* last fall through 0 dB, interpolated on the log frequency axis
  let index = points - 1
  let found = 0
  while index > 0 and found = 0
    if gain_db[index - 1] >= 0 and gain_db[index] < 0
      let found = 1
    else
      let index = index - 1
    end
  end
  if found
    let share = gain_db[index - 1]/(gain_db[index - 1] - gain_db[index])
    let ugf_case = exp(ln(real(frequency[index - 1])) + share*(ln(real(frequency[index])) - ln(real(frequency[index - 1]))))
    let pm_case = 180 + phase_deg[index - 1] + share*(phase_deg[index] - phase_deg[index - 1])
    echo "case {$case}: ugf $&ugf_case Hz, pm $&pm_case deg"
    let measured = measured + 1
    if pm_case < pm_deg
      let pm_deg = pm_case
      let ugf_hz = ugf_case
    end
  else
    echo "case {$case}: no unity-gain crossing"
  end
end

if $in_range = 1 and measured = 4
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
end
set stop = `date +%s`
let run_s = $stop - $start
echo "run_s = $&run_s"
.endc
.end
