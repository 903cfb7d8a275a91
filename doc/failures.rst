Design failures
===============

Each entry gives what failed, the cause and the fix, with the run that showed it.

Store capacitance 100 times low
-------------------------------

The first store deck charged at 1.8 nA per V/s instead of 200 pF (iq bench scratch run at tt, 1.8 V ramp in 1 ns:
3.3 mA instead of 360 mA). The kit's cap_mim_m3_1 takes ``mult`` only into its mismatch term, so 111 units with
``mult=111`` simulated as one. The store now uses ``m=111`` on the kit instance, which multiplies (363 mA, 202 pF
at tt).

MOSFETs as M lines
------------------

The kit's combined library defines each MOSFET as a subcircuit, so an M line naming it fails. Every transistor,
the board's switch and mirror included, is an X instance.

Bridge current through the match with no field (F12)
----------------------------------------------------

The first-cut bridge drew 85 uA at 1.8 V with no field (tt) because the board's match ties RFP to RFN at DC, so
both lines sat at half the domain and all four devices conducted. Series 1 pF MIM capacitors between the port and
the bridge nodes free the bridge's DC, so it latches with no current once the field is gone. The bridge alone with
the match then drew 0.485 uA at 1.8 V, of which 0.35 uA is the SENSE divider (scratch run of the bridge alone,
tt). A field cut at -10 dBm or 0 dBm left it latched and idle; a field returning at -10 dBm with the store at
1.7 V unlatched it and charged the store (+12.6 uA).

Bridge oscillating with the match inductor
------------------------------------------

Started from its symmetric operating point with no field, the coupled bridge drew 80.8 uA and delivered power
out of the port: the cross-coupled pair's negative conductance and the match inductor form an oscillator. Some
detuned matches under weak RF (240 nH with 80 fF) did the same. The benches start the bridge latched, as a field
that goes away leaves it, and the match is kept at its tuned pair (255 nH, 80 fF). The hazard remains for a board
with a detuned match.

Reverse conduction at a high domain
-----------------------------------

With SENSE one lvt drop below the domain, MN5/MN6 lifted the PMOS gate trough only to 0.73 V at 1.8 V, so the
PMOS conducted through most of the rise and the bridge drew 17 uA from the domain at -10 dBm (scratch run, tt). A
resistive SENSE divider at 0.93 of the domain and smaller pumping capacitors moved the net output current at
1.8 V to +10 uA.

Pumped gates overstressed at -10 dBm (F14, part)
------------------------------------------------

Pumping capacitors of the full ratio swung GP1 to 3.26 V at -10 dBm. With 35 fF against about 20 fF of gate the
peak at -10 dBm and 1.8 V fell to 2.30 V. At +10 dBm with the domain held at 1.885 V the worst terminal pair is
still 3.34 V (MN1 gate to drain), above the 2.1 V target, because the bridge nodes themselves swing more than
2.1 V; a limit on the pumped gates alone cannot close it.

SENSE branch over its budget (F16) and an invalid ss bin (F15)
--------------------------------------------------------------

The MN3/MN4 branch drew 2.85 uA at 1.8 V (tt) and its w=0.42 l=20 device stopped every ss run. A 5 MOhm xhigh_po
divider (0.35 uA at 1.8 V) replaces it. An operating point of every distinct geometry of the macro was run at ss,
tt and ff; all solve. The limiter's lockout had the same bin (nfet and pfet w=0.42 l=20) and now uses w=1 l=20 and
l=10.

Match detuned by the wire loads
-------------------------------

Tuned without the macro's 15 fF wire loads (280 nH, 80 fF), the bridge drew 2.1 uA at 1.8 V once the loads were
added. The match was retuned with them (255 nH, 80 fF). The tuning is sharp: 260 nH with 90 fF gave -2.4 uA.

PCE sweep lost at low power
---------------------------

At -20 dBm the steady-state search stopped with the same store current at both bracket voltages, and at -14 dBm
it found no settled window after three refinements, because the store current bends sharply there. The search
now halves its bracket, starts from the nearest settled point and allows five refinements.

Limiter never turned on (F13)
-----------------------------

The lockout detector's node had no DC path, so OFF stayed at the domain and the OTA, fast path and shunt were
held off at every corner. A first replacement compared TAPL against an lvt threshold with a pull-up gated by its
own output; its release spread over corners by 1/0.318 times the threshold spread, it never locked at ff 85 C,
and its hysteresis gave the loop bench a second DC state at 0.75 V with the shunt on. The detector now is an
inverter on TAPL with a 4 MOhm source resistor and no hysteresis; on a 19 mV/us ramp it releases at 1.29, 1.51 and
1.11 V (tt, ss -40 C, ff 85 C) and holds the gate below 4 mV from 0.76 to 1.04 V.

Limiter reference starved by body effect
----------------------------------------

A PMOS switch in the reference leg sat near 0.9 V with its body at the domain, so the reference and the OTA tail
carried about 10 nA instead of 100 nA. The shunt gate floated up and the iq bench read 4.6 mA at tt. An NMOS
switch now gates the reference. Subthreshold mirrors of w=0.42 and 0.5 also carried far less than their width
ratio (a w=2 PFET carried 1.11 times a w=1 unit), so every mirror is built of 1 um wide units.

Limiter stalls and inner loops
------------------------------

On slow settling runs the domain stalled near 0.9 V with the shunt on (tt, and 0.94 V with 0.48 mA at ss -40 C),
because the rate path idled on the OTA's first-stage output while the bias was starved. The rate path now idles
on its own diode. As a small-signal inner loop the rate path also gave -3 degrees at 4.5 MHz at 1 mA (loop bench,
tt), which a dead zone in the push stage removed. At 10 uA the margin was 39 degrees with 1.57 pF and 1.14 MOhm;
3.2 pF with 1.6 MOhm puts the zero near 30 kHz (63 to 91 degrees at every corner). An lvt push mirror leaked at
ff 85 C and left the domain regulated at 1.56 V, so that mirror uses standard devices. With EN low the limiter drew
16 to 19 uA because the held first-stage output drove the input pair backwards; a long pull-up brought it to
0.5 uA.

Loop bench operating point
--------------------------

The loop bench's operating point converged only from close node sets, and its transient fallback through the
large break inductor ran for over ten minutes at ss. The bench steps its node-set guesses until every case lands
near regulation and has the fallback off. Vectors made by ``let`` vanish with the next analysis, which had kept a
stale unity-gain frequency between cases.

Power-good during a slow start at ff 85 C
-----------------------------------------

On a slow ramp from 0 V the comparator's lockout released at about 0.74 V at ff 85 C, where the ramping reference
is still below TAPC, so power-good reached 0.765 V at VDD = 0.766 V. Weaker, longer diodes in the lockout stack
moved the release up; the highest power-good level on that ramp became 0.297 V, at VDD = 0.34 V.

False operating point of the sense string
-----------------------------------------

With a 0.5 us maximum step the xhigh_po string jumped to a false state when HYST switched on the falling ramp
(top nodes at kilovolts, the tester supplying 1.9 mA; trim bench, tt), and one mismatch sample started with TAPC
at 4.3 V. The trim bench uses a 0.1 us maximum step and node sets on the string, and refuses a run in which a tap
leaves 0.1 to 0.8 of the domain.

Co-simulation start and reuse
-----------------------------

Icarus under d_cosim zeroes the logic's inputs at start without an edge, so the flip-flops stayed unknown until
the bench gave reset a high-low-high edge. A VVP simulation cannot be reused after it has run, so the search and
the threshold ramps are two ngspice sessions of the same deck and seed. The kit header's ``.temp`` also overrode a
later temperature option, which first ran the search at the row's temperature; a ``.temp`` line after the header
fixes it.

Whole-macro simulation cost
---------------------------

The whole macro took about 54 to 65 s of CPU per simulated microsecond at 25 ps steps (tt), against 5.9 s for the
rectifier and store alone. Runs with the sense string's xhigh_po resistors replaced by plain resistors took a
third of the time: each xhigh_po instance carries a voltage-dependent body resistor that is evaluated at every
iteration (about 1.2 s per simulated microsecond each). A first powerup run took 1312 s at tt.

Limiter fast attack, three attempts (F1, R2)
--------------------------------------------

The limiter must catch a domain rising at up to 10 V/us (2 mA into the 200 pF store) within 1.95 V and then hold
it within 1.82 to 1.95 V. Three forms were tried; none meets this yet.

1. A level path (a second pair with a built-in offset driving a PMOS mirror onto the shunt gate) and a rate path
   coupled from the domain. In the first powerup run at tt the 0 dBm cold start peaked at 2.011 V with power-good
   high, a margin of -61 mV (powerup, tt, 1312 s).
2. The same paths rebuilt from unit devices, with a dead zone in the push stage. A current step from 1.75 V into
   the store with string and limiter (scratch deck, 30 us) peaked at 2.28, 2.31 and 2.25 V at 2 mA (tt, ss -40 C,
   ff 85 C) and then ran a relaxation oscillation with dips to 1.49 V for 5 to 35 us: below regulation the first
   stage winds up to its rail, and every move of the gate recharges the 3.2 pF Miller capacitor through sub-uA
   currents. At +10 dBm from an empty store the clamp bench at tt ended in such a dip (1.30 to 1.75 V over the
   final window, 0.68 mA of shunt current, power-good low).
3. A 0.29 pF capacitor from the domain to the shunt gate for damping, a bounded level path, a clamp on the first
   stage's output and a path that lets a lift of the gate charge the Miller capacitor. The step test peaked at
   2.02 to 2.03 V at 2 mA and 1.94 V at 0.5 mA at every corner, with no relaxation, and the loop kept 56 to 94
   degrees. On the whole macro, though, the rate path fires on every fast rise, far below regulation as well:
   the +10 dBm cold start stalled at 1.44 to 1.55 V with 0.71 mA in the shunt (clamp, tt, 245 s), and the 0 dBm
   cold start of powerup reached only 1.37 V in 6.2 us, so power-good never rose (powerup, tt, 781 s). The
   domain then creeps up at the rate the rate path allows.

The rate path has to be enabled only near regulation (a level window ahead of the fast path) and the first edge
still needs about 70 mV less overshoot. Until then clamp and powerup stay on the open-item list with these figures.
Smaller faults met on the way: a push mirror at 0.15 um leaked at ff 85 C and held the shunt on at 1.75 V (fixed
at 0.3 um), and halving the output sink's limit cost the loop 49.6 and 41.5 degrees at 10 uA (tt, ff), so it stays
at four units.

Limiter fast attack, fourth form: a windowed rate path and a bias that keeps up (F1, R1, R2, R3)
-------------------------------------------------------------------------------------------------

Scratch decks of the store, the sense string and the limiter alone (3 s each) charged the empty store from 3 V
behind 4 kOhm (about the 0 dBm cold start), 4 V behind 1 kOhm (+10 dBm), 2.3 V behind 30 kOhm (-10 dBm) and 10 uA
(the slow rise), and cut the source at 3 us with 100 kOhm on the domain. With the third form they showed four
causes, each in its own node:

1. The rate path fired on any rise faster than about 0.05 V/us, at any level: at tt the 0 dBm start reached 1.52 V,
   fell to 0.96 V with the shunt gate at 0.9 V, and then crept up at the rate the path allowed.
2. The pmos bias rode up with the domain on a fast rise and its 100 nA took about 3.5 us to pull it back; the IBIAS
   node (about half a picofarad of gates) took about 3 us to charge from the pin. Until then push had no source,
   and the output stage, the tail and the level path were off.
3. The amplifier's source of 100 nA moved the gate at 31 mV/us through cc, so after the first catch the level path
   did the regulating in bursts, about 40 mV each way at 2.5 MHz (tt).
4. In the slow rise at ss -40 C, x and mid followed the domain through 0.7 V and cc carried the gate with them:
   6.2 uA in the shunt at 0.73 V, because OFF reached only 0.47 V and the gate's pull-down was off.

The fourth form steers the rate current through an lvt pmos pair on the tap and the reference, so that only the
excess of the reference side over half the tap side reaches push (the domain above about 1.81 V); starts both
bias nodes with a detector of their own (two copies against 10 MOhm); keeps the pmos bias on through the lockout;
holds hit low while off; gives the output stage four units of source and the first stage two of tail; and makes
the gate's pull-down and the pull-ups of the enable logic lvt. Figures from the scratch decks (peak, then the
range over the final 3 us), tt / ss -40 C / ff 85 C:

- 0 dBm start: 1.915 / 1.905 / 1.885 V, settled within 1.869 to 1.901 V.
- +10 dBm start: 1.901 / 1.947 / 1.895 V, settled within 1.875 to 1.916 V.
- -10 dBm start: 1.918 / 1.935 / 1.908 V; at ss still moving between 1.911 and 1.934 V after 20 us.
- slow rise: at most 0.001 / 0.014 / 0.0002 uA in the shunt below 1.6 V.
- field cut: near 1.65 V the domain falls at about 100 mV/us (tt), set by the load; 140 mV/us at ff.

Loop bench (signoff sim at each corner): 61.4 deg worst (tt, 1 mA), 66.1 (ss), 65.9 (ff). The iq bench at tt gave
2.90 uA (2.17 uA before). The planted fault (rz a tenth) still gives 3.1 to 27.9 deg at tt.

Tried and dropped on the way: an nmos steering pair (its tail had no headroom at ss -40 C: +10 dBm peak 2.15 V); a
dead zone of four units after the window (the 0 dBm start at ss rose too slowly for it and peaked at 1.99 V); the
level path's threshold 10 mV higher (every peak higher); a comparator that pulls the gate down below 1.80 V (it
fought the fast attack at +10 dBm: 2.23 V tt, 2.29 V ss); a level path acting sooner (three or two units on
the tap side instead of four), which took over regulation from the amplifier and held the domain at 1.83 to 1.85 V
or 1.76 to 1.78 V. Still open: from 1.75 V at rest, a step of an ideal
2 mA current source peaks at 2.06 to 2.08 V before the rate path wakes, and at ss a 50 uA or 500 uA step still
relaxes between 1.80 and 2.02 V (scratch decks, 20 us); no bench of the specification starts this way.

Limiter tap ratio after a fast start (R3)
-----------------------------------------

With the fourth form of the limiter the power-good edge of the lost field in powerup still came 2.5 mV below
1.62 V at tt (powerup, tt, 1024 s). A scratch run of the same part showed the domain falling at 94 mV/us, set by
the load, with the shunt already off, but the comparator's tap 1.2% above the string's ratio. The bypass
capacitors at the limiter tap gave 0.323 with the string's own and the limiter's capacitance against the string's
0.318, so after a fast start both taps sat high and relaxed over 10 to 20 us (scratch deck of the string alone,
ramp to 1.883 V in 2 us). A 37 fF trim unit on the lower side matches them. The limiter tap moved to 0.3216 (length
moved from the fixed middle section to the bottom, which leaves the comparator's tap and every threshold as they
were), so the domain rests near 1.865 V and the fast starts keep the margin that the high ratio had given them.
powerup then gave 6.3 mV at tt and 7.8 mV at ss; at ff its -10 dBm cycle never reaches power-good (powerup, 1031 to
1053 s each). The loop bench's starting guesses moved with the set point (1.865 V): with the old ones the operating
point at 10 uA landed at 0.25 V and the bench printed no margin.

Drawn core: latch-up rule, simulation cost and doubled RF loads
---------------------------------------------------------------

The first DRC of the drawn core (``signoff run signoff/isar_rect.toml --only drc``) failed Magic's LU.2 three times:
MN5 and MN6 sat 17 um from the only substrate tap. A second tap strip above them, tied to the VSS riser, cleared it.

The resistors are drawn as 104 straight xhigh_po segments of 50 um, and every xhigh_po instance costs about as much
simulation time as the rest of the core: rect_core took 395 to 418 s a corner on the extracted core against about
20 s on the schematic. tools/merge_resistors.py rewrites Magic's netlist with the inner segments of each chain as
one instance (97 segments into 4), which brought rect_core to 54 to 56 s with the output within 2.2 mV, and holds
88% of Magic's capacitance. Merging whole chains did not serve: the kit's xhigh_po model puts half of the body
capacitance on each terminal (about 22 fF for 1200 um), and drawn, the first 50 um segment hides it from GP1, GP2,
BP and BN. Merged whole, the core gave 1.408 V and still fell 66 mV over the final window, against 1.602 V (tt).
The schematic's single l=1200 instances of xr3 and xr4 have the same fault, so rect_core on the schematic reads
1.40 V and is still falling after 3 us.

In the macro, the extracted core carries its own RF feed (about 42 fF from each port to its bridge node and 25 fF
to ground), so the top level's wire-load estimates on RFP and RFN counted it twice and detuned the match: the sens
bench gave 1.335 V at tt instead of 1.536 V. Without them it gave 1.5365 V (scratch configuration).

Extracted core in the macro's benches
-------------------------------------

With the extracted core in every macro bench (and the top level's RF wire estimates dropped), scratch runs met the
main figure (1.537 V tt, 1.558 V ss, 1.490 V ff), softstart at every corner and powerup at every corner (6.3, 8.0
and 0.7 mV), but the whole sign-off run failed in the PCE sweep at ss: at -12 dBm the domain sat near 0.65 V and
every final run still charged the store by 0.43 uA, so after four refinements no settled window was found
(whole run, 3487 s for the rows). The macro's configuration went back to the schematic core until the sweep settles
there.

The cause was in the sweep's refinement, not in the core. A final run that had not settled stepped along the short
runs' slope from the final of least current, which was always the first one, so every later final started from the
same 0.6486 V and ended at 0.6494 V with 0.43 uA still charging the store. Within one final run the domain and the
store current move along the same line as between settled points, because the store's own time constant (about
5 us here) is longer than the run. Refinement now steps from the latest final along that run's own slope. The
sweep at ss then settled at -12 dBm on its third final (0.658 V, 0.30% of the load current in the store) and gave
a peak of 64.4% at -6 dBm on the extracted core (``signoff sim signoff/isarectifier.toml pce --corner ss``, 545 s).

Comparator offset against the trim range
----------------------------------------

With a 4 um2 lvt input pair the untrimmed threshold of the mismatch samples reached 1.827 V and 1.683 V at tt, so
the search ran to codes 0 and 15: lvt PMOS matching is about 10.9 mV um, three times what the pair was sized for.
A 16 um2 pair with a 4 um2 mirror brought the sigma at TAPC from about 8 to 4.3 mV. At ss -40 C the falling delay
was then 0.235 us against 0.2 us; a shorter gain device, narrow output pull-ups and a 110 fF lead capacitor from
the domain to TAPC brought it to 0.156 us (TAPC carries 0.254 pF in all, within its 0.3 pF).

PCE range against the rating, three attempts
--------------------------------------------

The range row needs PCE to fall below 0.9 of its peak before the output at 30 kOhm passes 1.95 V. In the whole
sign-off run PCE peaked at 63.0% at -6 dBm (1.62 V, tt) and was still near its peak at the rating, so the reduction
found no upper edge (range 0). Three changes were screened on the bridge alone into 30 kOhm with 1.95 uA for the
rest of the macro, match fixed (scratch runs, tt and ff):

1. A bridge of half the size with scaled pumping capacitors: PCE fell to 18 to 57% and the unloaded domain at
   -10 dBm no longer passed 1.8 V (-1.9 uA at 1.8 V, tt).
2. SENSE at 0.80 of the domain: a peak appeared (65.2% at -6 dBm), but -4 dBm was still 0.95 of it at 2.00 V, and
   reverse conduction at 1.8 V under a weak field took -9.7 uA at ff.
3. SENSE at 0.97: lower everywhere and still rising at 2.03 V.

The two needs pull against each other: an upper edge below the rating needs reverse conduction near 1.8 to 1.95 V,
and at ff that conduction keeps the unloaded domain at -10 dBm from passing 1.80 V. The row stays open.

PCE sweep at ss and its time step
---------------------------------

At ss the sweep found no settled window at -12 dBm: the pumped gates settle through their 8.7 MOhm resistors
slowly at a low domain, so two final runs 6 mV apart differed by 4 nA and the line through them jumped to 1.16 V.
The bridge nodes now start from the previous run's means and refinement follows the short runs' slope. A 50 ps
step was tried to save time; the port power came out 8% low against 25 ps (78.6 against 85.5 uW at -8 dBm) for a
25% saving, so 25 ps stays.

Bridge current with no field above its limit (F12)
--------------------------------------------------

The iq bench read 0.478 uA from the bridge with the match at 1.8 V (tt), above its 0.3 uA, because the 5 MOhm SENSE
divider alone draws 0.35 uA. A 16 MOhm divider at the same ratio measured 0.216 uA at tt (0.175 ss, 0.508 ff) in a
later run and kept the unloaded domain at -10 dBm above 1.80 V at every corner (+8.3, +6.8, +1.6 uA at 1.8 V), but
it came after the whole sign-off run of this release and is not in it.

Oxide stress at +10 dBm, three attempts (F14)
---------------------------------------------

The clamp bench now takes every terminal pair of the core's devices on the core's own nodes (BP, BN, GP1, GP2,
SENSE, the domain and ground), since the port lines sit behind the series capacitors. On the schematic at tt the
worst pair is MN1's gate against its drain (BN against BP), 3.37 V at 1.41 us of the cold start: the bridge nodes
swing 0.5 to 0.8 V beyond both rails at milliampere currents (BP from -0.41 to 2.68 V with the domain held at
1.884 V), so holding the domain does not bound the bridge's gate-drain voltage (clamp, tt, schematic). Three changes
were tried at tt, each driven by the limiter's shunt gate:

1. SENSE pulled to ground by a small nmos on the shunt gate: the pumped gates stay within 0.19 to 1.79 V (3.8 V
   before), but BP still reaches 2.68 V and v_ox_max is 3.15 V (scratch run of the clamp deck).
2. As 1, with an nmos of 4 um between BP and BN: the switch conducts near the swing's peaks, the shunt gate
   settles near 0.82 V and the limiter's current halves (0.31 mA). v_ox_max 3.04 V, 2.71 V over the clamped window,
   v_rf_max 2.76 V, the clamped domain 1.878 to 1.882 V, and -10 dBm into 100 kOhm 1.526 V (clamp and sens, tt,
   schematic).
3. As 1, with an nmos from each bridge node to ground (w=4, and lvt w=8): they saturate with the gate near 0.8 V and
   act as current limits, v_ox_max 3.09 and 3.06 V (scratch runs).

Every path driven by the limiter is idle during the cold start, where BN against BP reaches 3.0 to 3.1 V before
the limiter catches: from about 0.9 V on the domain the full field drives the gate-drain pair past 2.1 V. The row
needs a limit driven by the swing itself, which also acts in the cold start, or bridge devices of the kit's 5 V
oxide; neither is built. None of the three was kept, since each adds a port to the drawn core and none meets the
row. The row stays open with the figure of the landed core.

The plan's fallback was then tried on the schematic core at tt: the bridge as nfet_g5v0d10v5 (w=4 l=0.5) and
pfet_g5v0d10v5 (w=8 l=0.5), and MN5/MN6 as nfet_g5v0d10v5 (w=2 l=0.5). The clamp held the domain within 1.881 to
1.884 V with 4.36 V as the worst terminal pair, which a 5 V oxide carries, but at -10 dBm into 100 kOhm the domain
fell to 0.28 V with the store still feeding the load (sens and clamp, ``--schematic``, scratch copy): the thick
oxide's threshold costs the main figure, so the fallback was dropped.

Reset test blind to a flop
--------------------------

In the first form of the trim logic's reset test, TEST took random known values before reset. A known low on TEST
clears ``done`` through the mission-mode branch, so a copy of the logic with the reset of ``done`` removed still
printed ``reset_unknown = 0`` (scratch copy, Icarus). TEST now stays unknown until reset is asserted, and the same
copy gives 8 unknown output bits; copies without the reset of ``code`` or ``trial`` give 116 and 16.

Clamp over mismatch at ss
-------------------------

With the extracted core, the clamp bench at ss over its eight samples gave 1.677 V low (sample 4) and 2.014 V high
(sample 6), and two samples held power-good low over the final window (``signoff sim ... clamp --corner ss
--samples 8``); the nominal corners clamp within 1.870 to 1.946 V. Sample 4, rerun with every limiter node saved,
showed the sequence: the lockout released at 1.735 V while the pmos bias (pb) was still 1.2 V below the domain
after its start-up pull-down, and IBIAS was only at 0.1 V because its node charges from the 78 nA pin and its
start-up detector lags behind 10 MOhm of xhigh_po. With the sinks starved and the sources overdriven, the output
stage lifted the shunt gate to the domain at once, the domain fell to 1.03 V, and the falling domain dragged pb
below ground through the pmos gates, which held the shunt on for another microsecond.

A scratch deck of the store, the string and the limiter fed by 0.65 mA (about the +10 dBm start) with twelve
mismatch seeds reproduces the spread at ss (peaks 1.935 to 2.023 V and, from 3 to 6 us, ranges as wide as 1.70 to
1.98 V) and shows a second cause in the steady state: where a sample's level path fires near the amplifier's set
point, the two take turns with a period of about 2 us, because the amplifier's output slews at about 0.1 V/us
through its 3.2 pF Miller capacitor. The level pair (four 1 x 1 um lvt units a side) has about 5.5 mV sigma at the
tap against a threshold about 10 mV above the reference. A stronger IBIAS start-up, a weaker or faster pb start-up
and a 5 MOhm pb detector did not change the spread (the same scratch deck, twelve seeds each).

Model fit of the limiter
------------------------

The first limiter fit forced the domain at 1.87 to 1.93 V through the tester's 10 Ohm line, which put both shunt
points within 0.2 mV because the loop is stiff; the line through them gave 13.7 S in one run and a falling line in
the next, so the bench failed. The bench now forces rising currents of 10 uA to 2 mA into the domain and fits the
voltage against the current. A falling step (2 mA to 1 mA) took the domain to 1.69 V with power-good low for about
10 us, the held gate of the open clamp rows, so the currents only rise. The limiter's V(I) is not monotonic (1.884,
1.903, 1.904 and 1.891 V at 0.006, 0.1, 1 and 2 mA, tt), so its transconductance is only roughly fitted; the -10 dBm
figure does not depend on it. The -20 dBm row of the rectifier table still drifts between windows at 1.4 to 1.6 V
(-0.83 against -1.30 uA); the -10 and 0 dBm rows agree within 0.01 uA.

The steady-state part was then attacked in the limiter itself, judged first on the same scratch deck at ss and tt
with twelve seeds each and then through signoff:

1. A level pair of 16 + 16 units (four times the area) with the tap's trim unit grown from 4.3 to 6.25 um so the
   tap's fast ratio still matches the string (0.32502 against 0.32504 at 1.2 us, scratch run of the string): seeds
   in the window from 3 to 6 us went from 1 to 7 of 12 at ss and 4 to 11 at tt, but the cold-start peaks stayed
   above 1.95 V in 8 of 12.
2. As 1, with eight source and sink units in the output stage and the pull on push limited to two units: 11 of 12
   in the window at ss and 12 of 12 at tt, peaks up to 1.968 V at ss. On the macro, though, the loop fell to 53.5 deg
   (tt, 1 mA), and the clamp bench at ss still gave 2.000 to 2.055 V at the cold start over five samples, and the
   shunt stayed on at 1.03 V for about 1 us in sample 2 while the pb start-up was still overdriving the sources.
3. As 2, back to four source and sink units: the loop kept 60.8 deg at tt but gave no operating point at ss and
   2 mA, and the first two ss samples of the clamp bench still peaked at 2.012 and 1.979 V.

A weaker level threshold (an unequal pair, or a mirror-loaded comparator) raised every peak, and a one-unit pull
limit left the domain cycling between 1.82 and 2.12 V. None was kept. What is left is the cold start: the first
catch near 0.5 us comes while the pmos bias start-up overdrives every pmos copy, so the level and rate paths fire
with the tap still about 16 mV below the reference. A start-up that releases pb near its operating point on a
3 V/us rise is the next change to try.

Planted fault that moves the model
----------------------------------

The fault must move the model's fitted output far enough for a row to catch it, and the bench must still print
its figures under it. Three slips of the drawn core were screened with the model bench's rectifier deck at -10 dBm
and the domain forced at 1.0 V, where the rectifier must deliver about 11.3 uA for 1.0 V into 100 kOhm (tt):

1. The pumping capacitors cp3 and cp4 at a tenth of their area, drawn and in the schematic alike: 20.4 / 18.9 /
   19.5 uA at tt / ss / ff against 31.6 / 31.2 / 31.9 uA clean. The model bench at tt gave 1.247 V (transistors
   1.2435 V) against 1.539 V, so the output row was still met.
2. Each PMOS gate pumped from its own drain instead of the opposite node (netlist only): 15.2 / 13.9 / 12.0 uA,
   still above the load's need. The SENSE divider tied to either rail gave over 30 uA at tt.
3. The port's series capacitors cc1 and cc2 at a tenth of their area: -0.5 / -0.1 / -1.1 uA. The model settled at
   0.06 V, and the transistor side of the bench found no settled window near 0.12 V after two refinements, so the
   bench exited with an error, which is no catch.

The slip kept is the port capacitors drawn 12 um square for 22 um, a wrong digit (4.7 / 5.7 / 2.9 uA at 1.0 V, 23.2
uA at 0.6 V at tt). The model bench at tt ran to its end under it in 604 s and gave 0.888 V from the model and 0.887 V
from the transistors, against 1.539 V clean, and the row of the project's own that holds the model's output to the
main figure's 1.0 V catches it.

Transistor PCE sweep from -20 dBm
---------------------------------

``make pce CORNER=tt SWEEP=-20:10:1`` stops at its first point: at -20 dBm the macro makes about 20 mV on 30 kOhm,
and the store current never falls below 1% of a load current that small, so the sweep reports no settled window
after four refinements. Sweeps started at -12 dBm run (doc/pce_tt_points.txt). The sweep still needs to report a
point below sensitivity as such instead of stopping; this is not done.

Model tables over the wider power range
---------------------------------------

The fit over -20 to +10 dBm and domains up to 2.4 V first refused its own table, because the port power came out at
-1.92 uW at -15 dBm and 2.0 V. Forcing the domain above the rectifier's open-circuit level drives the bridge
backwards, so the port really returns power there. The fit keeps the sign, and the model's sweep names points with
no port power instead of dividing by them.

The first model sweep then scalloped between the 5 dB rows (38% at -15 dBm, 75% at -12 dBm, 58% at -10 dBm),
because the current was interpolated linearly in dBm and the port power geometrically. A line in dBm overstates
the convex current between rows. Both tables are now interpolated linearly in watts, and the sweep runs smoothly
from 52.3% at -12 dBm to 62.2% at -6 dBm at tt, 1 to 2 points under the transistor points.

Trim bench in a folder with capitals
------------------------------------

The trim bench wrote the absolute path of the compiled logic into the d_cosim model line. ngspice lowercases that
line, so in a checkout under a path with a capital letter Icarus could not open the file and every trim run failed
("mismatched XSPICE/co-simulator"). The decks now name the file relative to the run folder, where ngspice runs
them. ``make trim CODE=auto`` from a copy under /tmp/CapTest then gave code 8, 1.7547 V and 75.97 mV at tt.

Power-good falling edge in the trim bench (F21)
-----------------------------------------------

The trim bench now drops the forced domain of each trimmed part from 1.90 V to 1.55 V at 140 mV/us, right after
the slow rise, and prints the domain at the falling edge of power-good (``vdd_pg_fall``) and the falling delay,
which is the slow ramp's falling threshold less ``vdd_pg_fall``, divided by the rate. It is an effective delay,
since the string's lead capacitor takes the comparator's tap down ahead of the domain.

The first form put the fast fall after the slow fall and a fast return, 20 us before the edge. The taps had not
settled to the string's ratio by then, and the edge came 2.3 mV lower than from a settled part (ff, 85 C). With the
0.1 us time step alone the edge came 3 mV high (1.6647 V against 1.6617 to 1.6619 V at steps of 3 to 50 ns, scratch
deck at ff, 85 C). The tester's PWL therefore gives the fall as 50 collinear pieces, whose corners are time step break
points, and the bench then gives 1.6618 V.

Schematic runs (``signoff sim signoff/isarectifier.toml trim --samples 0``) with the final bench:

============  ========  =======  ===========  ===========  ======
Corner        vth_rise  hyst_mv  vdd_pg_fall  delay (us)   run_s
============  ========  =======  ===========  ===========  ======
ff, 85 C      1.7492    75.24    1.6618       0.087        35.1
ff, -40 C     1.7525    76.05    1.6649       0.083        70.5
tt, 27 C      1.7547    76.08    1.6629       0.112        31.3
ss, -40 C     1.7511    75.74    1.6526       0.163        31.4
============  ========  =======  ===========  ===========  ======

The delay at ff meets its 0.1 us on nominal parts. An 8-sample run at ff, 85 C with the bench before the time step
fix gave ``vdd_pg_fall`` from 1.6618 to 1.6679 V and delays from 0.059 to 0.083 us, so the worst sample is
expected near 0.10 us once the 3 mV is taken off. The hysteresis sits 0.2 to 1 mV above the plan's 75 mV on nominal
parts, and it is set by the sense string's leg, not by the comparator.

Two comparator changes were tried and dropped. A second-stage source of twice the width (100 nA) left the edge
unchanged at ff, 85 C (1.6645 against 1.6647 V, scratch deck at code 8) and lowered it by 1.7 mV at ss, -40 C. A gain
device of 0.5 um length raised the untrimmed edge by 6 mV in the scratch deck, but only because the static threshold
moved. In the trim bench the delay grew from 0.087 to 0.091 us at ff, 85 C (code 7) and was 0.168 us at ss, -40 C.

In the ss, -40 C run the untrimmed rise at code 8 printed 1.7747 V against 1.7591 V in the run before the time step
fix. Power-good began to rise at 1.759 V, the comparator's tap then read -1.57 V for about 50 ns and power-good fell
back, so the edge was taken 16 mV later. The check for the string's false branch passes excursions under 1 us, and
this one was shorter. The fast fall of every run in the table had one clean edge.

Sens bench without a figure away from 100 kOhm (F25)
----------------------------------------------------

The sens deck took two short runs at 1.2 and 1.8 V, one secant guess and up to two 2 us runs, and printed no
output when the store still carried over 1% of the load current. Into 500 kOhm at tt the domain reached the clamp
and the store still carried 119% of the load current, so no figure was printed although the limiter held the
domain. The bench is now a command (tools/sens_search.py). Short runs bracket the zero of the store current and
narrow the bracket by its line, with the far end's current halved or the bracket halved when one side repeats.
Final runs of 900 rf cycles are refined the same way from final runs alone. Both are limited by count (six short
runs, five final runs). A final window counts as settled when the store carries at most 1% of the load current,
or as held by the limiter when the domain lies inside the limiter's window (1.82 to 1.95 V) and the shunt carries
at least 1% of the load current and at least the store's current. Where neither is found the bench prints why and
no output, so the row fails.

A search started above the set point from its operating point emptied the store within 0.7 us (tt, 500 kOhm,
domain 0.22 V from 1.885 V), because the operating point with the domain held there turns the shunt fully on and
the loop takes microseconds to let go. Every run now starts the shunt gate at 0 V, and the first guess is capped at
the set point.

Runs of ``signoff sim`` on the extracted core at -10 dBm (the first row from the old deck, the others from the
search as committed, at the corner's own temperature unless a temperature is given):

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - vout (V)
     - store_pct
     - runs
     - run_s
   * - tt, old deck
     - 100 kOhm
     - 1.5365
     - 0.83
     - 3
     - 355
   * - tt
     - 100 kOhm
     - 1.5401
     - -0.04
     - 4
     - 220
   * - tt
     - 500 kOhm
     - 1.8897 (limiter)
     - -15.6
     - 2
     - 168
   * - tt
     - 50 kOhm
     - 1.2059
     - 0.73
     - 6
     - 516
   * - ss, -40 C
     - 100 kOhm
     - 1.5605
     - 0.12
     - 3
     - 206
   * - ss, 27 C
     - 100 kOhm
     - 1.5581
     - -0.12
     - 4
     - 199
   * - ff, 27 C
     - 100 kOhm
     - 1.5138
     - 0.02
     - 4
     - 231
   * - ff, 85 C
     - 100 kOhm
     - 1.4909
     - -0.05
     - 4
     - 219

The 3.6 mV between the old deck and the search at tt comes from the old final window, whose store still charged
at 0.83% of the load current. Near 1.54 V the store current falls by about 35 uA/V, so 1% of the load current
spans about 4 mV of the domain. Run lengths, windows and time steps are those of the old deck. The search saves
its time by starting every run after the first with the bridge nodes at the first run's means, so each short
run lasts 0.2 us. The 500 kOhm and 50 kOhm runs shared the machine with two other simulations.

Into 50 kOhm the first search stopped after three final runs at 1.1% (1.2039 V), since final runs 9 mV apart
gave store currents of -1.9% and +2.0%. Each final starts its bridge from the previous one's means, which moves
the store current as much as the start does. With five final runs the fourth settled (0.73%, 1.2059 V).

PCE range closed by the rating
------------------------------

The reduction gave 0x at tt because PCE was still rising when the output passed 1.95 V (54.2, 59.0, 61.6 and 64.0%
at -12 to -6 dBm on the extracted core), so no upper crossing was ever found. A band closed by the rating is still
a band. The level is now 0.9 of the highest PCE of every point, those past the rating included, and the band's top
is its crossing or the power at which the output reaches 1.95 V, whichever is lower. The sweep goes on past the
rating until PCE falls a point below the best so far, or the output passes 2.4 V, and splits every step wider than
1 dB that touches the band. On the recorded tt points the rule gives 4.08x (-10.59 to -4.48 dBm).

The first tt run of this sweep (``signoff sim signoff/isarectifier.toml pce --corner tt``, extracted core, two
jobs) settled -12 to -4 dBm with the same figures as before for -12 to -6 dBm and 65.09% at -4 dBm (2.056 V, past
the rating), and stopped at -2 dBm with the store still charging at 2.41 V. It then failed in the band points: the
third final run at -5 dBm (1.847 V) gave a port power of -1.2 mW, and the sweep stops on that as it should. The
cause was a false operating point in the sense string, described next.

False operating points in the PCE sweep
---------------------------------------

A port power of -1.2 mW at -5 dBm cannot come from the store, which holds about 0.34 nJ at 1.85 V. The run folder
of that sweep was gone, so the sweep was run again at tt on the extracted core with ``.options klu``
(``--out build/sim/pce-tt-repro``, 838 s). It ran to its end and printed 3.79x, but two of its starts had fallen on
false operating points of the kit's high-resistance poly resistors in the sense string. The -2 dBm short run
started with nodes of the string at 29 V and -24 V, and the -5 dBm final with 1074 V inside xrmid. Both states held
through the whole transient. The window edges were whole carrier cycles and the store had settled, so neither
showed in the checks of the window. The false string fed the domain like a source. At -5 dBm the store current
moved by 0.5 uA and PCE read 64.57% against 64.68% from a sound start. At -2 dBm it moved by 4.7 uA (charging
where a sound start drains). The negative port power of the first run is taken to be a larger state of the same
kind, since nothing else in the deck can deliver that energy, but its logs were not kept. The same -2 dBm deck
solved correctly without KLU, while the first run, which met the fault without KLU, shows that either solver can
land on a false point. KLU is therefore not bit-identical where the operating point has more than one solution.

Every run of the sweep now reads its initial transient solution from the ngspice log. A node below -0.5 V, or
more than 0.5 V above the highest start voltage, refuses the run. The run is then made again with every node of
the blocks holding a refused node set by ``.ic`` at its share of the domain in the sweep's first sound start, at
most twice. A start that is still false, or a log without the table, stops the bench with an error. A ``.nodeset``
was tried first, and the -2 dBm start went back to the same false point three times. With ``.ic`` it solved
first time, and the store current came within 5 nA of the start solved without KLU.

The sweep's run time was cut at the same time. Final runs last 300 carrier cycles instead of 900. From the saved
waveforms of three accepted finals, PCE over the first 300 cycles of the window differs from the whole window as
follows (tt, extracted core):

=====  =====================  ======================
Power  PCE, 900 cycles (%)    PCE, 300 cycles (%)
=====  =====================  ======================
-10    59.012                 59.023
-5     64.690                 64.684
-4     65.093                 65.085
=====  =====================  ======================

While the sweep waits for finals past the rating, its own thread now runs the finals that no worker has started,
so both ngspice jobs stay busy. The bench keeps two jobs by default (``PCE_JOBS``).

Runs of ``signoff sim signoff/isarectifier.toml pce --corner tt --out build/sim/pce-tt`` (extracted core, two jobs)
with the check and the shorter finals gave these points. The false starts at -2 dBm and at -5 dBm were each caught
once and made again.

=====  ========  =======
Power  vout (V)  PCE (%)
=====  ========  =======
-12    0.6943    54.19
-11    0.8253    57.46
-10    0.9605    59.02
-9     1.1079    60.39
-8     1.2676    61.59
-7     1.4447    63.02
-6     1.6332    63.99
-5     1.8363    64.68
-4     2.0560    65.09
=====  ========  =======

At -2 dBm the store still charged at 2.41 V, which ends the sweep. The level is 58.58% (0.9 of 65.09%) and the
band runs from -10.29 dBm to the rating at -4.48 dBm, which gives ``range_x`` 3.80 with ``range_top`` rating and a
peak within the rating of 64.68% at -5 dBm. The bench took 532 s (810 s of CPU) against 838 s for the run
before.


The same bench at ss (``signoff sim signoff/isarectifier.toml pce --corner ss --out build/sim/pce-ss``, extracted
core, two jobs) took 493 s (763 s of CPU), against 29.7 minutes for the ss sweep in the last CI. One false start
was caught there, the -12 dBm final with 56 V inside the sense string. PCE was 46.22, 57.30, 61.43, 64.35 and
66.50% at -12 to -4 dBm (2.065 V at -4 dBm), with band points of 60.09, 63.19 and 65.50% at -9, -7 and -5 dBm. The
peak within the rating is 65.50% at -5 dBm. The band from -9.09 dBm to the rating at -4.52 dBm gives 2.87x at ss,
where no range row applies.

False operating points in the sens and model benches
----------------------------------------------------

The sens search and the macro runs of the model bench simulate the same macro with the same sense string, but
took every start as sound. Both now apply the PCE sweep's check and remake, through the sweep's own functions.
ngspice prints the initial transient solution in every transient unless ``noinit`` is set, so neither deck may
set it. A log without the table stops the bench with an error.

The sens search keeps the first sound start of its own runs. The model bench runs its two macro short runs side
by side, so a short that falls on a false point before any sound start is known is made again once the other
short has given one, with the blocks it found already held. When both shorts fall on one, the bench stops.

Two runs of ``signoff sim signoff/isarectifier.toml sens --corner tt`` (extracted core, -10 dBm into 100 kohm,
``--out build/sim/sens-tt`` and ``build/sim/sens-tt-commit``) each settled at 1.5401 V in four runs (219 s and
209 s), the figure of the bench before the check. No start was refused. ``MODEL_JOBS=2 signoff sim signoff/isarectifier.toml model --corner tt --out build/sim/model-tt``
(extracted core, two jobs) gave ``vout_model`` 1.53916 V and ``vout_spice`` 1.53905 V (0.0069%) in 519 s, the
figures of the bench before the check, and none of its three macro runs was refused.

PCE band below the sweep at ff
------------------------------

At ff, 85 C the sweep from -12 dBm gave 0x with ``range_top = none``, although every point from -12 to -6 dBm lay
above the level (58.11 % at -12 dBm against a level of 56.28 %). The band's lower edge lay below the sweep, and
the reduction gives no range for an edge it does not hold. The sweep now adds points 2 dB apart below its lowest
point while that point is rated and at or above the level, at most four. ``signoff sim signoff/isarectifier.toml
pce --corner ff --out build/sim/pce-ff`` (extracted core, two jobs) then added -14 dBm (52.25 %) and the band
points, and gave 7.33x from -12.95 to -4.29 dBm, closed by the rating, in 556 s. The row is judged at tt alone,
where the sweep holds its lower edge (-10.29 dBm), so the tt figure does not move.

Swing limit, first cut (F19)
----------------------------

At +10 dBm the bridge nodes swing far beyond both rails, and the pumped PMOS gates ride above them. The first cut
adds a swing detector fed from BP and BN alone, a two-stage gain path from the detected peak to the gate G of a
100 um NMOS shunt across BP and BN, and a 50 fF capacitor on each pumped gate that the same G switches to ground
(pump share). Each attempt was made in a copy of the core's schematic outside the project's netlists. The core's
layout is not redrawn and the circuit is not in the macro, so the extracted core and every signoff row still use
the bridge without the limit.

Every figure below comes from a scratch plain-ngspice run of the schematic core with 42 fF added from each bridge
node to ground to stand for the drawn wiring, at tt unless named. The +10 dBm runs are the clamp deck (cold start,
3.5 us, no load) with the whole macro. The -10 dBm runs are the core-alone deck into 100 kOhm with the store started
at 1.45 V, judged by the store's drift over the last 1 us (the store is 202 pF, so -64 mV/us at 1.27 V means that
the bridge delivers nothing). Runs are folders under ``build/`` named after the attempt, bench, store start, shunt
capacitor of the match and corner. The match's shunt capacitor was lowered in some runs to offset the shunt's own
capacitance; the board's value is 80 fF.

The bridge without the limit gives the reference (``run_base_clamp_tt``, ``run_base_core*_tt``). At +10 dBm
v_ox_max is 4.09 V on MP2 at 1.45 us, against 3.43 V on the extracted core. At -10 dBm the store drifts by +1.4,
-4.2 and -9.8 mV/us from 1.45, 1.50 and 1.55 V, so it settles near 1.46 V. Note that even there the pumped gate
is 2.35 V above its drain and BP-BN peaks at 1.83 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - +10 dBm v_ox_max (V)
     - BP-BN peak (V)
     - -10 dBm drift (mV/us)
   * - a1
     - lvt detector diodes, two-drop threshold with 5.7 MOhm, weak gain stages, four PMOS drops from each pumped
       gate to its drain, 80 fF
     - 3.70 (MP2), G at most 0.24 V
     - 3.19
     - -66.4
   * - a2
     - a1 with the pump share instead of the PMOS drops, 80 fF
     - not run
     - not run
     - -66.4
   * - a3
     - native (nfet_03v3_nvt) detector diodes, stronger gain stages, 36, 48 and 62 fF
     - not run
     - not run
     - -66.6, -61.5, -57.8
   * - a4
     - a3 with a native bridge NMOS pair (10/0.5 um) and a three-drop threshold, 40 fF
     - not run
     - 0.52 at -10 dBm
     - -71.6
   * - a5
     - a3 with lvt detector diodes, at 62, 68, 73 and 80 fF
     - 3.94 (MP1) at 62 fF, 3.90 at 80 fF, G at most 0.17 V
     - 3.33
     - -41.8, -64.1, -65.6, -66.4
   * - a6
     - a5 with a one-drop threshold, 62 fF
     - 2.98 (MP1)
     - 2.55
     - -42.2
   * - a7
     - a6 with 4 um detector diodes, 62 fF
     - 2.87 (MP1)
     - 2.45
     - -48.9

The detector of a1 and a5 never switched the shunt on: DET reached at most 2.07 to 2.13 V against a BP-BN peak
of 3.2 to 3.3 V, too little for a two-drop threshold. With the one-drop threshold of a6 and a7, G reaches 0.69 V,
BP-BN falls from 3.3 V to 2.45 V, and v_rf_max falls from 3.17 V to 2.38 V (a7, ``run_a7_clamp_cm62f_tt``). The worst
oxide is then MP1's gate against its drain, 2.87 V at the end of the run. The domain was still rising at that point
(1.823 V to 1.837 V in the final window), so this figure is not the settled one. The new devices stay below 2.1 V in
that run: the shunt's gate against its nodes 1.97 V and the detector diodes 1.73 V. G at 0.69 V is near the
threshold of the pump-share switches, so the share is barely switched in and the pumped gate still rides 2.87 V
above its drain.

The same a7 at the corners (``run_a7_clamp_cm62f_ss`` and ``run_a7_clamp_cm62f_ff``, clamp deck) shows the
threshold moving with the thresholds of the devices:

.. list-table::
   :header-rows: 1

   * - Corner
     - v_ox_max (V)
     - BP-BN peak (V)
     - v_rf_max (V)
     - Shunt gate oxide (V)
     - Domain in the final window (V)
   * - ss
     - 3.13 (MP2)
     - 2.75
     - 2.66
     - 2.28
     - 1.817 to 1.915
   * - tt
     - 2.87 (MP1)
     - 2.45
     - 2.38
     - 1.97
     - 1.823 to 1.837
   * - ff
     - 2.46 (MP2)
     - 2.08
     - 2.07
     - 1.59
     - 1.585 on average, power-good low

At ff the limit sits so low that the domain stops near 1.59 V and power-good never rises in the window. At ss the
shunt's own gate oxide exceeds 2.1 V. No corner meets 2.1 V on every 1.8 V device.

At -10 dBm the shunt stayed off in every attempt (G below 1 mV on average), yet the output collapsed. The runs
point to capacitance and reverse conduction rather than to the shunt conducting, although they do not separate
every cause:

- The off shunt puts 72 fF on each bridge node at 100 um (36 fF at 50 um, 144 fF at 200 um; ``run_coff_tt``, AC at
  900 MHz with both nodes at 0.75 V and the gate at 0 V). The tuned match is sharp, and none of the match's shunt
  capacitors tried between 36 and 80 fF restored the output.
- With the shunt cut to 1 um and the board's 80 fF (a3 otherwise, ``run_d1_core1.45_cm80f_tt``) the store still fell
  by 40 mV/us, so the detector and the pump-share capacitors with their switch junctions cost about as much as the
  shunt. Their shares were not separated.
- A native NMOS conducts at zero gate-source voltage. As the bridge pair it shorts the swing near its zero
  crossings, leaving 0.52 V of BP-BN at -10 dBm (a4). As a detector diode it can discharge DET back into the low
  node, and a3 with native diodes did fall faster than a5 with lvt diodes at 62 fF (-57.8 against -41.8 mV/us).

The threshold is set by MOS thresholds alone, so it moves with the corner. It also has to fall between 1.83 V of
BP-BN at -10 dBm and the 2.1 V that the thin-oxide NMOS pair allows, and the pair sees VDD plus 0.16 V at no
current, so a thin-oxide pair leaves no room at the top of the window.

The next cut needs a detector with a steeper transfer and a reference of its own, a smaller off shunt with the
match retuned on the extracted core, and a gate bound that does not load the pumped gates at -10 dBm. The bridge
NMOS pair needs a thick oxide that does not conduct at zero gate-source voltage.

Swing limit, second cut, thin-oxide bridge (F19)
------------------------------------------------

The second cut keeps the thin-oxide bridge and bounds the gate drive of every bridge device. Each bridge NMOS gate
is pumped from the opposite node through 35 fF, with 8.7 MOhm to that node for its dc level, so the gate takes
about 0.85 of the node's swing about the node's mean instead of the whole swing. A detector takes the crest of
either node through an lvt diode, and a threshold of two lvt drops drives, through a gain stage, the gate G of one
NMOS shunt from each bridge node to ground. Each shunt then sees a node and never the differential swing. G is
charged from the domain and held on a capacitor with 0.5 MOhm to ground, and the same G switches a pump share
onto each PMOS gate. It was run on a scratch copy of the core's schematic only. The core's netlist, its layout and
every signoff row still hold the bridge without the limit.

Every figure below comes from a scratch plain-ngspice run of the schematic core with 42 fF added from each bridge
node to ground, at tt unless named, with the benches of the first cut. The +10 dBm runs are the clamp deck (whole
macro, cold start, 3.5 us, no load). There v_ox_max is the largest voltage across any terminal pair of any 1.8 V
device of the core over the whole run, and the window is the final 1.2 us. The -10 dBm runs are the core-alone
deck into 100 kOhm with the store started at 1.45 V (1.50 V where named), judged by the store's drift over the
last 1 us. The match's shunt capacitor is the board's 80 fF unless named. Runs are folders under ``build/`` named
after the attempt, bench, store start, match capacitor and corner.

The bridge without the limit, in the same decks, gives the reference of the first cut (``run_base_clamp_tt``,
``run_base_core1.45_tt``, ``run_base_core1.5_tt``): v_ox_max 4.09 V on MP2 at +10 dBm, and a drift of +1.4 and
-4.2 mV/us from 1.45 and 1.50 V at -10 dBm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - +10 dBm v_ox_max (V), device and pair
     - BP-BN peak (V), whole run / window
     - -10 dBm drift (mV/us)
     - Runs
   * - b1
     - pumped NMOS gates, 55 fF on the detector, 20 um shunts, gain stage and G powered from the detector,
       55 fF pump share
     - 3.34, MP1 gate to drain, in the window
     - 2.96 / 2.96
     - -8.1, -14.9 from 1.50 V; -21.6, -65.8, -45.5 at 72, 64 and 88 fF
     - ``run_b1w_clamp_cm80f_tt``, ``run_b1_core*``
   * - b2
     - b1 without the pump share
     - 3.39, MP1 gate to drain
     - 2.95 / 2.95
     - not run
     - ``run_b2_clamp_cm80f_tt``
   * - b3
     - b1 with G driven by an inverter on the domain, 55 fF on G
     - 2.88, MP2 gate to drain
     - 2.71 / 2.71
     - -8.4
     - ``run_b3_*``
   * - b3x
     - b3 with the NMOS gates on the opposite nodes as before
     - not run
     - not run
     - -12.6
     - ``run_b3x_core1.45_cm80f_tt``
   * - b4
     - b3 with 10 um shunts
     - 2.83, MP1 gate to drain
     - 2.68 / 2.68
     - -0.6
     - ``run_b4_*``
   * - b5
     - 9 fF on the detector, G from a PMOS into 0.5 MOhm and 110 fF, 20 um shunts
     - 2.57, MN1 gate to drain, 0.29 us; 2.54 in the window (MP2)
     - 2.54 / 2.33
     - not run
     - ``run_b5_clamp_cm80f_tt``
   * - b6
     - b5 with 10 um shunts
     - 2.57, MN1 gate to drain, 0.29 us; 2.37 in the window
     - 2.55 / 2.36
     - -0.8
     - ``run_b6_*``
   * - b7
     - b6 with an lvt threshold diode, G charged by a 1/4 um PMOS onto 1 pF
     - 3.49, MP2 gate to drain, 0.48 us; 2.21 in the window
     - 3.15 / 2.18
     - -1.4
     - ``run_b7_*``
   * - b8
     - b7 with a 1/2 um PMOS onto 0.5 pF
     - 3.02, MP1 gate to drain, 0.40 us; 2.17 in the window
     - 2.87 / 2.19
     - not run
     - ``run_b8_clamp_cm80f_tt``
   * - b9
     - b8 with 5 um shunts and a 1/1 um PMOS
     - 2.83, MP2 gate to drain, 0.36 us; 2.04 in the window (MN1)
     - 2.76 / 2.15
     - not run
     - ``run_b9_clamp_cm80f_tt``
   * - b10
     - b9 with a 1/0.5 um PMOS
     - 2.68, MN2 gate to drain, 0.33 us; 2.03 in the window (MN1)
     - 2.65 / 2.13
     - -1.7, -7.9 from 1.50 V
     - ``run_b10_*``
   * - b11
     - b10 with a 20 fF pump share
     - 2.68, MN2 gate to drain, 0.33 us; 2.21 in the window (MP1)
     - 2.65 / 2.13
     - not run
     - ``run_b11_clamp_cm80f_tt``
   * - b12
     - b10 with 0.2 pF on G
     - 2.61, MN1 gate to drain, 0.31 us; 2.12 in the window (MN1)
     - 2.58 / 2.18
     - not run
     - ``run_b12_clamp_cm80f_tt``
   * - b13
     - b12 with a 20 fF pump share
     - 2.61, MN2 gate to drain, 0.31 us; 2.22 in the window (MP1)
     - 2.58 / 2.19
     - not run
     - ``run_b13_clamp_cm80f_tt``
   * - b14
     - b10 with a 2/0.5 um PMOS
     - 2.64, MN1 gate to drain, 0.31 us; 2.06 in the window (MN1)
     - 2.61 / 2.14
     - not run
     - ``run_b14_clamp_cm80f_tt``
   * - b15
     - b10 with 20 fF on the detector and 0.7 MOhm in its threshold leg
     - 2.68, MN2 gate to drain, 0.33 us; 2.06 in the window (MN2)
     - 2.65 / 2.16
     - not run
     - ``run_b15_clamp_cm80f_tt``
   * - b16
     - b14 with the detector of b15
     - 2.64, MN1 gate to drain, 0.31 us; 2.09 in the window (MN1)
     - 2.61 / 2.16
     - not run
     - ``run_b16_clamp_cm80f_tt``

No attempt meets 2.1 V over the whole cold start, and none brings power-good up within the run.

In b1 and b2 the gain stage and G were powered from the detector. The detector rippled between 0.9 and 1.6 V on
every cycle, most likely loaded through G and the shunts' gate capacitance, so G stayed near 1 V and the crests
still reached 2.7 V. With G powered from the domain (b3 to b6) the limit acted, but in bursts. The shunt collapsed
the swing to under 0.2 V, the detector decayed, G fell, and the swing came back for a few cycles at full size, with
a period of 40 to 60 ns. Those crests set the stress, and the domain stayed between 1.35 and 1.53 V. A slow G (b7,
b8) ended the bursts and held the highest crest near 2.05 V in the window, where the worst pair fell to 2.17 to 2.21
V. Narrower shunts (b9, b10) made the loop gentler, so the window stayed at or below 2.04 V on every device (b10:
MN1 gate to drain 2.03 V, detector diodes and shunts 1.97 V, MP1 1.85 V).

The slow G loses the cold start. The domain rises at about 4 V/us, and each node rides about 1 V above it, so the
crest passes 2.1 V near 0.27 us with the domain at 1.15 V. G needs another 50 to 100 ns to reach the shunt's
threshold, and meanwhile the crest reaches 2.3 to 2.8 V. A faster G (b12, b14) gained only 0.04 to 0.07 V there and
raised the window by 0.03 to 0.09 V. A smoother detector (b15, b16) changed neither by more than 0.03 V.

The domain stays low while the limit holds the crests. The loop regulates the detector, and the crests still vary
from cycle to cycle. Over the window of b10 the crest of BP was 1.30 V in the lowest tenth of the cycles, 1.68 V in
the median and 1.94 V in the highest tenth (1.97 V at most). The median crest lies only 0.16 V above the domain,
the bridge's onset at no current, so the bridge charges the store only on the higher crests. The domain of b10 was
1.51 to 1.52 V at the end of the run and still rising by about 15 mV/us. The MCU's 19 uA and the 1.62-1.95 V
window were not shown by any run. A smaller pump share (b11, b13) did not lift the domain and raised MP1's gate
above its drain, so the share is not what holds the domain down.

At -10 dBm the shunts cost most. With 20 um shunts the store fell 9.5 to 9.8 mV/us faster than the reference
(b1, b3), and no match capacitor between 64 and 88 fF recovered it. With 10 um shunts the cost was 2.0 to 2.2 mV/us
(b4, b6). b10, with 5 um shunts, the lvt threshold leg and the slow G, cost 3.1 and 3.7 mV/us from 1.45 and 1.50
V. Read linearly between its two runs, b10 settles near 1.44 V against 1.46 V for the reference, far above the
1.0 V row. The match's shunt capacitor stays at the board's 80 fF, since 64 to 88 fF on b1 gave nothing better,
and b10 adds less than b1. The pumped NMOS gates help at -10 dBm: the same core with the gates on the opposite
nodes fell 4 mV/us faster (b3x).

The threshold is set by device thresholds alone and moves with the corner. At dc, a leg of one lvt diode, one
thin-oxide diode and a thin-oxide gain device turned G on at a node of 2.05 to 2.10 V at tt, 2.30 to 2.35 V at
ss and 1.80 to 1.85 V at ff (``dcdet``). b10 at the
corners (clamp deck) shows the same spread:

.. list-table::
   :header-rows: 1

   * - Corner
     - v_ox_max (V), device and pair
     - Worst pair in the window (V)
     - BP-BN peak (V), whole run / window
     - Domain in the window (V)
     - Run
   * - ss
     - 2.80, MN1 gate to drain, 0.42 us
     - 2.32 (MN1)
     - 2.74 / 2.38
     - 1.724 to 1.751, power-good rose within the window
     - ``run_b10_clamp_cm80f_ss``
   * - tt
     - 2.68, MN2 gate to drain, 0.33 us
     - 2.03 (MN1)
     - 2.65 / 2.13
     - 1.507 to 1.523, power-good low
     - ``run_b10_clamp_cm80f_tt``
   * - ff
     - 2.56, MP2 gate to drain, 0.25 us
     - 1.75 (MN1)
     - 2.55 / 1.89
     - 1.329 to 1.335, power-good low
     - ``run_b10_clamp_cm80f_ff``

At ss the limit sits too high for the oxides even in the window, and at ff it holds the domain far below the
window. No corner meets 2.1 V on every 1.8 V device.

At -10 dBm (core deck from 1.45 V) b10 drifted by +0.4 mV/us at ss and -11.8 mV/us at ff, against +2.5 and -2.1
mV/us for the bridge without the limit in the same deck (``run_b10_core1.45_cm80f_ss``, ``_ff`` and
``run_base_core1.45_cm80f_ss``, ``_ff``). At ff the limit already acts at -10 dBm, with G at 0.50 V on average.

The next cut needs a threshold that does not move with the corner (the reference voltage is not a port of the
core), a G that is fast while the crest is far above the threshold and slow near it, and a loop that holds every
crest near the limit, so that the bridge delivers the MCU's current with the domain inside its window.

Swing limit, second cut, native NMOS pair (F19)
-----------------------------------------------

The second cut moves the bridge NMOS pair to the kit's native thick-oxide device (nfet_03v3_nvt, three 4/0.5 um
units a side), whose 11.6 nm oxide is rated for 3.3 V. A native device conducts at zero gate voltage, so its gate
is not tied to the opposite node as the thin pair's was. Each gate is coupled from the opposite node through about
200 fF and returned through 1 MOhm to a bias VNB, and so it sits below ground in its off half. A small pump off the
bridge nodes (4 by 4 um capacitors, lvt diodes of 1/1 um, 1 MOhm returns) holds VNB near -0.3 V, and 4 MOhm to
ground starts it at ground. The swing limit keeps the first cut's detector and gain stages, and drives thick-oxide
shunts (nfet_g5v0d10v5) from each bridge node to ground in place of the thin shunt across BP-BN. Each shunt then
sees one node, not the differential, and its 5 V oxide takes the full gate. It was run on a scratch copy of the
core's schematic only, so the core's netlist, its layout and every signoff row still hold the former bridge. With s3 the scratch deck's match gives its best -10 dBm output of the shunt
capacitors tried (60, 63 and 66 fF) at 63 fF, against the board's 80 fF, and the board is not changed. No design met every figure.

Every figure comes from a scratch plain-ngspice run of the schematic core with 42 fF added from each bridge node
to ground, with the decks of the first cut. The +10 dBm runs are the clamp deck (whole macro, cold start, 3.5 us,
no load). The -10 dBm runs are the core deck (core alone into 100 kOhm, store started at 1.45 V, drift over the
last 1 us). The clamp bench's own stress list still takes the thin pair's gate at the opposite node, so the stress
figures below come from a scratch list of every terminal pair of every device in the core, with thin-oxide devices
against 2.1 V and thick-oxide devices against 3.3 V. Runs are folders under ``build/`` named after the attempt,
bench, store start, shunt capacitor of the match (cmatch, 80 fF on the board) and corner. A run marked ``ic``
starts VNB at -0.3 V: from the deck's operating point the swing takes about 1.5 us to build at -10 dBm with the
store at 1.45 V (``run_p5_core1.45_cm70f_tt``), so the 3 us deck would judge the start rather than the settled
output. The start of the macro at -10 dBm from an empty store was not run.

The bridge without the limit gives the reference in the same decks. At -10 dBm it gives 1.453 V rising by
1.4 mV/us at tt (BP-BN peak 1.80 V), 1.457 V and +2.5 mV/us at ss, 1.442 V and -2.1 mV/us at ff
(``run_base_core1.45_cm80f_*``). Its +10 dBm figure, 4.09 V on MP2, is the first cut's and was not run again.

The pair alone
~~~~~~~~~~~~~~

These attempts have no swing limit and are judged at -10 dBm, tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - cmatch (fF)
     - Output (V) and drift (mV/us)
     - BP-BN peak (V)
     - Run
   * - n1
     - three native units a side, 10 by 10 um coupling, gates returned to ground
     - 45, 60, 70, 75, 80
     - 1.257 -68.3, 1.284 -57.3, 1.394 -1.4, 1.329 -22.6, 1.269 -62.3
     - 0.78, 1.66, 1.74, 1.65, 1.43
     - ``run_n1_core1.45_cm*_tt``
   * - n2
     - n1 with two units and 8 by 8 um
     - 65
     - 1.272 -64.8
     - 1.51
     - ``run_n2_core1.45_cm65f_tt``
   * - n3
     - n1 with four units and 12 by 12 um
     - 80
     - 1.257 -66.8
     - 1.02
     - ``run_n3_core1.45_cm80f_tt``
   * - dn0.3
     - n1 returned to an ideal -0.3 V source
     - 60, 70, 75
     - 1.270 -66.2, 1.395 -18.2, 1.483 +11.3
     - 1.31, 1.76, 1.84
     - ``run_dn0.3_core1.45_cm*_tt``
   * - dn0.5
     - n1 returned to an ideal -0.5 V source
     - 60
     - 1.273 -66.5
     - 1.22
     - ``run_dn0.5_core1.45_cm60f_tt``
   * - p1
     - pump with lvt diode clamps on the pump nodes and 72 fF on VNB
     - 70, 75, 80
     - 1.251 -67.7, 1.249 -70.7, 1.247 -71.5 (VNB +0.09 to +0.14 V)
     - 1.51, 0.66, 0.59
     - ``run_p1_core1.45_cm*_tt``
   * - p2
     - p1 with 1 MOhm returns in place of the clamps
     - 70, 75, 80
     - 1.254 -59.5, 1.250 -69.6, 1.247 -71.1 (VNB +0.11 to +0.14 V)
     - 1.55, 0.82, 0.61
     - ``run_p2_core1.45_cm*_tt``
   * - p3
     - p2 with 4 MOhm from VNB to ground
     - 70, 75, 80
     - 1.323 +12.1, 1.267 -42.3, 1.256 -66.5
     - 1.70, 1.58, 1.17
     - ``run_p3_core1.45_cm*_tt``
   * - p4
     - p3 with diodes of l 1 um
     - 70, 75
     - 1.341 +15.6, 1.279 -22.5
     - 1.71, 1.63
     - ``run_p4_core1.45_cm*_tt``
   * - p5
     - p4 without the 72 fF on VNB
     - 65, 70
     - 1.327 -14.9, 1.318 +14.4
     - 1.68, 1.70
     - ``run_p5_core1.45_cm*_tt``
   * - p5 ic
     - p5, VNB started at -0.3 V
     - 65, 70, 75, 80
     - 1.298 -46.9, 1.432 -7.3, 1.475 +10.8, 1.405 -9.0
     - 1.57, 1.78, 1.83, 1.74
     - ``run_p5_core1.45_cm*fic_tt``

Returned to ground, the native pair conducts near the zero crossings, where its gate is near 0 V and its drain
near the middle of the swing. With 1.8 V on its drain a 4/0.5 um unit carries about 120 uA at zero gate voltage at tt,
45 uA at ss (-40 C) and 180 uA at ff (85 C), and it falls below 0.1 uA only at about -0.4, -0.3 and -0.6 V of
gate (``run_opcheck``, dc sweeps). The lvt clamps of p1 left
VNB positive, because their leakage at small swing outruns the pump, and the pair then damped the swing for good.
With VNB near -0.3 V (p5 ic at 75 fF) the output is 22 mV above the reference's at tt. The extra capacitance
moves the match's best shunt capacitor from 80 fF to about 70 to 75 fF, and the output falls off within 5 fF of
it.

With the swing limit
~~~~~~~~~~~~~~~~~~~~

Unless named, every attempt has the p5 pair and bias. The +10 dBm columns give the worst thin-oxide device with
its pair, the worst thick-oxide device, the BP-BN peak over the run, and the domain at the end of the run with
power-good. Those runs take the match's shunt capacitor at 70 fF for s1, 75 fF for s3 and 63 fF from s4 on,
unless named. The -10 dBm column gives output and drift with VNB started at -0.3 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - +10 dBm thin-oxide worst (V)
     - +10 dBm thick-oxide worst (V)
     - BP-BN peak (V)
     - Domain at +10 dBm
     - -10 dBm output (V), drift (mV/us)
     - Runs
   * - s1
     - p3 pair, lvt detector diodes, lvt threshold drop and first gain device, 10 um thick shunt a node, thin
       pump-share switches, cmatch 70 fF
     - 2.46 (xmd1, BP to bulk), 2.38 (MP1)
     - 3.62 (native pair, gate to drain)
     - 2.65
     - 1.877 to 1.900 V, power-good high
     - not run
     - ``run_s1_clamp_cm70f_tt``
   * - s2
     - s1 on the p5 pair
     - not run
     - not run
     - not run
     - not run
     - 1.455 +4.5 at 70 fF, 1.403 -9.3 at 75 fF
     - ``run_s2_core1.45_cm*fic_tt``
   * - s3
     - s2 with four 10 um shunts a node
     - 2.00 (MP1)
     - 2.89 (native pair, gate to drain)
     - 2.22
     - 1.647 V on average, power-good low
     - 1.426 -6.9 at 60 fF, 1.442 +1.2 at 63 fF, 1.418 -3.8 at 66 fF
     - ``run_s3_clamp_cm75f_tt``, ``run_s3_core1.45_cm*fic_tt``
   * - s4
     - s3 with a standard first gain device and thick pump-share switches
     - 2.78 (MP1, gate to drain)
     - 3.07
     - 2.33
     - 1.59 V at 2 us, power-good low
     - 1.445 +2.2 at 63 fF
     - ``run_s4_clamp_cm63f_tt``, ``run_s4_core1.45_cm63fic_tt``
   * - s5
     - s4 without the pump share
     - 3.00 (MP1, gate to drain)
     - 3.06
     - 2.32
     - 1.720 V on average, power-good low
     - not run
     - ``run_s5_clamp_cm63f_tt``
   * - s6
     - s4 with four times the detector's resistors
     - not run
     - not run
     - not run
     - not run
     - 1.447 +3.3 at 63 fF, with G at 0.42 V
     - ``run_s6_core1.45_cm63fic_tt``
   * - s7
     - s5 with a thick PMOS (1/0.5 um) from each pumped gate to the domain, gated by the pmos's own drain
     - 2.62 (MP2, gate to drain)
     - 3.06
     - 2.31
     - 1.706 V on average, power-good low
     - not run
     - ``run_s7_clamp_cm63f_tt``
   * - s8
     - s7 with five native units a side and 12 by 12 um coupling
     - 2.57 (MP2, gate to drain)
     - 3.01
     - 2.20
     - 1.706 V on average, power-good low
     - not run
     - ``run_s8_clamp_cm63f_tt``
   * - s9
     - s7 with 3 by 3 um pumping capacitors
     - 2.43 (MP1, gate to drain)
     - 3.06
     - 2.32
     - 1.706 V on average, power-good low
     - not run
     - ``run_s9_clamp_cm63f_tt``
   * - s10
     - s8 with 3 by 3 um pumping capacitors, 4/0.5 um gate switches and a standard threshold drop
     - 2.31 (MP1, gate to drain), 2.28 (xmd1), and 2.32 with cmatch 45 fF
     - 3.22
     - 2.39
     - 1.801 to 1.827 V, power-good high, and 1.801 to 1.816 V with cmatch 45 fF
     - 1.319 -54.7 at 40 fF, 1.351 -8.7 at 45 fF, 1.292 -25.9 at 50 fF, 1.276 -66.3 at 55 fF, 1.278 -64.7
       at 63 fF, 1.278 -64.6 at 70 fF
     - ``run_s10_clamp_cm63f_tt``, ``run_s10_clamp_cm45f_tt``, ``run_s10_core1.45_cm*fic_tt``
   * - s11
     - s10 with an lvt threshold drop of l 2 um
     - 2.22 (MP1, gate to drain)
     - 3.08
     - 2.26
     - 1.740 V on average, power-good low
     - 1.278 -64.7 at 63 fF
     - ``run_s11_clamp_cm63f_tt``, ``run_s11_core1.45_cm63fic_tt``

Attempt s3, the core's schematic now, at the three corners with the match's shunt capacitor at 63 fF
(``run_s3_clamp_cm63f_*`` and ``run_s3_core1.45_cm63fic_*``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Thin-oxide worst (V)
     - Thick-oxide worst (V)
     - BP-BN peak (V)
     - BP low and high (V)
     - Domain in the final window (V)
     - -10 dBm output (V), drift (mV/us)
   * - ss
     - 2.36 (xmd1, BP to bulk), 2.34 (MP1, gate to drain), 2.11 (MN5)
     - 3.40 (native pair, gate to drain)
     - 2.48
     - -0.33, 2.36
     - 1.846 to 1.867, power-good high
     - 1.481 +9.9
   * - tt
     - 1.99 (MP1, gate to drain)
     - 2.91 (native pair, gate to drain)
     - 2.23
     - -0.42, 1.96
     - 1.658 on average, power-good low
     - 1.442 +1.2
   * - ff
     - 1.89 (MP1, gate to drain)
     - 2.68 (native pair, gate to drain)
     - 1.98
     - -0.48, 1.83
     - 1.521 on average, power-good low
     - 1.322 -21.8, G at 0.54 V

From store starts of 1.45, 1.50 and 1.55 V at tt the store drifts by +1.2, -5.1 and -11.4 mV/us with s3 at
63 fF, against +1.4, -4.2 and -9.8 mV/us for the reference at 80 fF (``run_s3_core1.50_cm63fic_tt``,
``run_s3_core1.55_cm63fic_tt``, ``run_base_core1.50_cm80f_tt``, ``run_base_core1.55_cm80f_tt``), so both settle
near 1.46 V.

At tt every device stays inside its rating over the whole cold start, but the domain does not reach its window.
At ss the domain reaches its window and the thin detector diodes, MP1 and the native pair exceed their ratings.
At ff the limit holds the domain near 1.52 V at +10 dBm, and already acts at -10 dBm.

Attempt s10 with the match's shunt capacitor at 45 fF shows the same spread (``run_s10_clamp_cm45f_*``,
``run_s10_core1.45_cm45fic_ff``). At ss the domain holds 1.839 to 1.903 V with power-good high, BP-BN peaks at
2.64 V, and the thin detector diodes (2.54 V), MP1 (2.42 V) and the native pair (3.66 V) exceed their ratings. At
ff every device stays inside its rating (MP1 1.98 V, native pair 2.71 V), but the domain stays near 1.54 V with
power-good low, and at -10 dBm the store falls by 26.7 mV/us from 1.45 V.

The attempts show three limits that the second cut does not resolve.

- The worst thin-oxide pair is MP1's gate against its drain. The pumped gate still rides above the domain while
  the drain sits below ground. The drain falls to -0.26 to -0.48 V at +10 dBm, against -0.1 V at -10 dBm, and the
  shares of the native pair and of the shunts in that low excursion were not separated. Five native units a side
  (s8, s10) lifted the minimum at tt from -0.42 V to -0.26 V. With the domain at 1.88 V, MP1's source against its
  drain alone is then 2.14 V, so the pmos pair needs the drain's low excursion bounded too.
- The domain needs a BP-BN peak of about 2.4 V at tt to reach its window with power-good high (s1, s10). Near
  2.2 V (s3) the oxides stay inside their ratings at tt, but the domain stops near 1.65 V. The swing limit's
  threshold is one lvt drop and one MOS threshold, so it moves with the corner, and at ff it already acts at
  -10 dBm.
- s10 and s11 add capacitance on the bridge nodes (five native units with larger coupling, the 4 um gate
  switches), and the match's best shunt capacitor moves below 55 fF. Of 40 to 70 fF the best is 45 fF, where
  the swing recovers (BP-BN 1.62 V) but the store still falls by 9 mV/us at -10 dBm. The shares of the three
  changes were not separated.

The next cut needs a threshold from a reference that holds its value over the corners within about 0.1 V of
BP-BN, and a bound on the bridge nodes' low excursion at +10 dBm, before the pmos pair can meet 2.1 V with the
domain in its window.

Swing limit, third cut, threshold from the reference (F19)
----------------------------------------------------------

The third cut keeps the second cut's s3 (the native pair with its pumped bias, the detector diodes, the thick node
shunts and the pump share) and replaces its threshold, one lvt drop and one MOS threshold, by a comparison against
VREF. The core gains a VREF port. A poly divider takes a fixed share of the detected crest DET to DV, and an lvt
pair with a PMOS mirror load compares DV against VREF. The pair and its load are supplied from DET, so the
comparison acts from the first cycles at any domain voltage, and its output drives the PMOS that lifts G as in s3.
No bias current is taken from IBIAS. The core's layout is not redrawn and the circuit is not in the macro: the
figures below come from the schematic core with 42 fF added from each bridge node to ground, in scratch copies of
the macro and of the decks that wire VREF from the board's reference model (zero below a 0.6 V domain, 0.6 V
above 1.0 V). The core's netlist, the macro's netlist and the benches keep the four-port core.

The decks are the second cut's: the clamp deck at +10 dBm (whole macro, cold start, 3.5 us, no load) and the core
deck at -10 dBm (core alone into 100 kOhm, store started at 1.45 or 1.50 V, drift over the last 1 us, VNB started
at -0.3 V), both with the match's shunt capacitor at 63 fF as for s3. The stress figures are the largest difference
between any two terminals of a MOSFET in the core over the whole run, thin-oxide devices against 2.1 V and
thick-oxide devices against 3.3 V. The poly resistors and MiM capacitors are not in that list. Runs are folders
under ``build/`` of the scratch copy named after the attempt, bench, store start, shunt capacitor and corner. The
attempts below are at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Thin-oxide worst (V)
     - Thick-oxide worst (V)
     - BP-BN peak, whole run and final window (V)
     - Domain at +10 dBm
     - Runs
   * - r1
     - DV at 0.343 of DET, the pair's tail an lvt NMOS (1/2 um) with VREF on its gate, and s3's threshold kept
       as a start threshold, enabled by an lvt inverter (1/0.5 um, 4 MOhm) on VREF
     - 3.24 (MP2, 0.48 us)
     - 3.85 (native pair)
     - 2.98, not recorded
     - 1.877 to 1.896 V, power-good high
     - ``run_r1_clamp_cm63f_tt``
   * - r2
     - r1 with DV at 0.400 of DET, a 2/1 um tail and a weaker inverter (0.5/4 um, 8 MOhm)
     - 2.74 (MP1, 0.37 us)
     - 3.42 (native pair)
     - 2.68, 2.44
     - 1.872 V, power-good high
     - ``run_r2_clamp_cm63f_tt``
   * - r3
     - r2 with DV at 0.432 of DET
     - 2.53 (MP1, 0.34 us)
     - 3.24 (native pair)
     - 2.56, 2.32
     - 1.842 to 1.853 V, power-good high
     - ``run_r3_clamp_cm63f_tt``
   * - r4
     - r2 with DV at 0.476 of DET
     - 2.20 (MP1, 0.30 us), 2.07 in the final window
     - 3.04 (native pair)
     - 2.38, 2.18
     - 1.749 V on average and rising, power-good low
     - ``run_r4_clamp_cm63f_tt``
   * - r5
     - r4 with a 200 kOhm tail and without the start threshold or its inverter
     - 2.12 (xmd1, BP to bulk, 0.31 us), 2.09 in the final window (MP1)
     - 3.07 (native pair)
     - 2.35, 2.20
     - 1.746 to 1.782 V, power-good high
     - ``run_r5_clamp_cm63f_tt``
   * - r6
     - r5 with a 100 kOhm tail
     - 2.11 (xmd1, BP to bulk, cold start), 2.07 in the final window (MP1)
     - 3.04 (native pair)
     - 2.34, 2.18
     - 1.750 V on average, power-good low
     - ``run_r6_clamp_cm63f_tt``

The loop holds DV at VREF within 11 mV over the final window at every corner (r4: 0.5996, 0.6111 and 0.5936 V at
tt, ss and ff), so the reference itself no longer moves the limit. r5's resistor tail leaves DV 9 to 39 mV above
VREF (0.6204, 0.6390 and 0.6086 V at tt, ss and ff). What still moves with the corner is the detector's drop from the crest of BP to
DET, 0.78, 0.86 and 0.71 V at tt, ss and ff in r4. The crest of BP in the final window is 2.04, 2.14 and 1.96 V
(r4), and 2.18, 2.28 and 2.09 V (r3), a spread of 0.19 V in both, against 0.5 to 0.6 V of BP-BN for the second
cut's threshold (1.98 to 2.48 V). The divider sets the level: raising DV's share from 0.432 to 0.476 of DET lowered
the window's BP-BN from 2.32 to 2.18 V at tt.

The attempts at the three corners, in the clamp deck. The thin-oxide column gives the worst pair of every thin
device over the whole run, and over the final window that of MP1 and the detector diodes only. The domain column
gives the final window.

.. list-table::
   :header-rows: 1

   * - Attempt and corner
     - Thin-oxide worst, run and window (V)
     - Thick-oxide worst (V)
     - BP-BN peak, run and window (V)
     - BP low and high (V)
     - Domain (V)
     - Run
   * - r3 ss
     - 2.60 (MP1, 0.41 us), 2.28 (xmd1)
     - 3.42 (native pair)
     - 2.62, 2.39
     - -0.33, 2.39
     - 1.871 to 1.878, power-good high
     - ``run_r3_clamp_cm63f_ss``
   * - r3 tt
     - 2.53 (MP1, 0.34 us), 2.21 (MP1)
     - 3.24
     - 2.56, 2.32
     - -0.42, 2.26
     - 1.842 to 1.853, power-good high
     - ``run_r3_clamp_cm63f_tt``
   * - r3 ff
     - 2.46 (MP1, 0.38 us), 2.21 (MP1)
     - 3.07
     - 2.45, 2.25
     - -0.48, 2.14
     - 1.754 to 1.772, power-good high
     - ``run_r3_clamp_cm63f_ff``
   * - r4 ss
     - 2.33 (MP1, 0.36 us), 2.14 (xmd1)
     - 3.20
     - 2.47, 2.26
     - -0.33, 2.23
     - 1.796 to 1.833, power-good high
     - ``run_r4_clamp_cm63f_ss``
   * - r4 tt
     - 2.20 (MP1, 0.30 us), 2.07 (MP1)
     - 3.04
     - 2.38, 2.18
     - -0.42, 2.14
     - 1.749 on average, power-good low
     - ``run_r4_clamp_cm63f_tt``
   * - r4 ff
     - 2.09 (MP2), 2.06 (MP1)
     - 2.88
     - 2.30, 2.12
     - -0.48, 2.06
     - 1.653 on average, power-good low
     - ``run_r4_clamp_cm63f_ff``
   * - r5 ss
     - 2.41 (MP1, 0.38 us), 2.19 (xmd1)
     - 3.28
     - 2.52, 2.31
     - -0.33, 2.29
     - 1.841 to 1.862, power-good high
     - ``run_r5_clamp_cm63f_ss``
   * - r5 tt
     - 2.12 (xmd1, 0.31 us), 2.09 (MP1)
     - 3.07
     - 2.35, 2.20
     - -0.42, 2.12
     - 1.746 to 1.782, power-good high
     - ``run_r5_clamp_cm63f_tt``
   * - r5 ff
     - 2.05 (MP1), 2.05 (MP1)
     - 2.87
     - 2.19, 2.11
     - -0.48, 1.97
     - 1.644 on average, power-good low
     - ``run_r5_clamp_cm63f_ff``
   * - r6 ss
     - 2.32 (MP1, 0.36 us), 2.16 (xmd1)
     - 3.23
     - 2.47, 2.27
     - -0.33, 2.24
     - 1.814 to 1.847, power-good high
     - ``run_r6_clamp_cm63f_ss``
   * - r6 tt
     - 2.11 (xmd1), 2.07 (MP1)
     - 3.04
     - 2.34, 2.18
     - -0.42, 2.11
     - 1.750 on average, power-good low
     - ``run_r6_clamp_cm63f_tt``
   * - r6 ff
     - 2.04 (MP1), 2.04 (MP1)
     - 2.85
     - 2.18, 2.10
     - -0.48, 1.96
     - 1.637 on average, power-good low
     - ``run_r6_clamp_cm63f_ff``


At -10 dBm the core deck gives the output and drift below from store starts of 1.45 and 1.50 V. The bridge
without the limit has the board's 80 fF (``run_base_core*_cm80f_*``), the third cut 63 fF
(``run_r4_core*_cm63fic_*``, ``run_r5_core*_cm63fic_*``). In every r5 run DV stays near 0.51 V against VREF's 0.6 V,
so the comparator stays off at -10 dBm. G's mean is 21 mV at ff and under 1 mV at tt and ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start (V)
     - Without the limit: output (V), drift (mV/us)
     - r4
     - r5
   * - ss
     - 1.45
     - 1.457 +2.5
     - 1.465 +8.0
     - 1.471 +9.5
   * - ss
     - 1.50
     - 1.491 -2.6
     - 1.501 +3.1
     - 1.507 +4.8
   * - tt
     - 1.45
     - 1.453 +1.4
     - 1.433 -1.1
     - 1.444 +2.4
   * - tt
     - 1.50
     - 1.486 -4.2
     - 1.466 -7.4
     - 1.478 -3.6
   * - ff
     - 1.45
     - 1.442 -2.1
     - 1.378 -15.9
     - 1.398 -9.9
   * - ff
     - 1.50
     - 1.471 -8.4
     - 1.407 -22.8
     - 1.429 -16.4

Read linearly between its two starts, r5 settles near 1.470 V at tt against 1.462 V without the limit, and above
1.50 V at ss against 1.474 V. At ff both settle below 1.45 V, and r5 falls 7.8 to 8.0 mV/us faster than the bridge
without the limit from the same start, against 13.8 to 14.4 mV/us for r4. The start of the macro at -10 dBm from
an empty store was not run.

r5 is the best of the attempts. At ff every device stays inside its
rating over the whole run, at tt the detector diodes exceed 2.1 V by 19 mV during the cold start and MP1 stays at
2.09 V in the final window, and at ss MP1 reaches 2.41 V during the cold start and the detector diodes 2.19 V in
the final window. The thick-oxide devices stay inside 3.3 V at every corner, the native pair at ss by 22 mV.
Power-good is high in the final window at tt and ss and low at ff. The domain is still rising by 25 to 36 mV/us at
the end of every r5 run (``run_r5_clamp_cm63f_*``, 2.0 to 3.4 us), so none of these domain or stress figures is
the settled one, and MP1's source against its drain grows with the domain.

Three limits remain.

- The detector's drop, not the reference, sets the spread. DET sits 0.67 to 0.86 V below the crest of BP in r4
  and r5, largest at ss and smallest at ff, as the lvt threshold moves. A replica of the detector diode in the
  reference's path may cancel most of it, and was not tried.
- The cold start peaks where VREF has just reached its value, 0.30 to 0.48 us into every run. In r1 to r4 the
  start threshold was released before the comparator's tail, gated by VREF, had turned on. In r5 the tail is
  always on, but at ss the comparator still needs about 0.1 us to lift G once DV has passed VREF (DV 0.654 V
  against 0.602 V at 0.35 us with G at 0.10 V), and the crest of BP reaches 2.26 V meanwhile. Twice the tail
  current (r6) lifts G to 0.36 V by then and lowers MP1's peak at ss from 2.41 to 2.32 V, but at tt it lowers
  the window's BP-BN by 20 mV and power-good is low in the final window (domain 1.750 V on average). At -10 dBm
  from 1.45 V at tt r6 gives 1.443 V rising by 1.9 mV/us (``run_r6_core1.45_cm63fic_tt``).
- The domain and the ratings still meet only at the edge. With 2.25 to 2.39 V of BP-BN in the final window (r3)
  the domain is inside its window with power-good high at every corner, but MP1 is at 2.19 to 2.21 V and, at ss,
  the detector diodes at 2.28 V. With 2.11 and 2.20 V (r5 at ff and tt) MP1 and the diodes stay within 2.09 V in
  the window, but the domain is 1.65 and 1.78 V at 3.4 us. BP still falls to -0.24 to -0.25 V in the final
  window, so MP1's source against its drain is 2.10 V at ss with the domain at 1.86 V (r5), and the low excursion
  needs its own bound before MP1 can meet 2.1 V at the top of the window.

A wide hysteresis at ss, -40 C
------------------------------

In the whole run of f8a2b05 the trim bench gave sample 6 at ss, -40 C a hysteresis of 86.65 mV (code 7, rise
1.7502 V, slow fall 1.6636 V), against 68.0 to 70.9 mV for the other seven samples there, whose slow falls lay at
1.6794 to 1.6861 V. The fast fall of the same run came at 1.6622 V, so its falling delay printed 0.010 us against
0.13 to 0.17 us elsewhere at that corner. The figures were read from the run's command log only. The sample meets
pg_hyst and vdd_pg_fall, but a slow fall 20 mV low with almost no delay on the fast one points to the comparator's
tap or the string during the slow ramp rather than to the hysteresis leg, and the untrimmed glitch noted above was
seen at the same corner. It was not simulated again, and its cause is open.

Planted port-capacitor fault lost at ss
---------------------------------------

The whole CI run of f8a2b05 failed on the planted fault that draws the port's series capacitors too small. The
macro's rows all ran (2936 s, SIGNOFF OPEN on the listed rows), but the faulted model bench at ss stopped with "the
macro has no settled window after 2 refinements": its three finals at 0.9021, 0.8940 and 0.8971 V left the store
carrying -0.396, +0.225 and +0.124 uA against a limit of about 0.09 uA. With two runs of 450 cycles in place of 900,
the secant between finals that each start from the previous one's bridge means needs more steps. The model bench
now allows four refinements, as the sens search allows five finals. In a copy with the fault's patch applied,
``signoff sim signoff/isarectifier.toml model --corner ss`` then met the same three finals and settled on the fourth
(0.9009 V, store -0.68 % of the load), and the model's output of 0.8967 V fails the model output row, as the fault
needs. The same run also refused and remade one false start there
(``macro_final1``, 3515 V inside the limiter's nulling resistor), so the check of false operating points acted.

Limiter at one set point, first cut (F20)
-----------------------------------------

The first cut makes the limiter one two-stage Miller amplifier that compares TAPL with VREF and drives the shunt
gate. The level path, the rate path (kick, window and push) and the path that let mid follow the gate are removed,
so nothing else acts on the gate except cf and the lockout's pull-down. The cut was run on a copy of the project;
the macro keeps the previous limiter, because the cut cannot catch a start (below). The bias start-ups, the lockout and the enable logic
are as before. Four changes were needed to keep the phase margin, to bring the offset down and to keep the tap's
ratio:

- The input pair is 20 x 4 um of lvt PMOS (8 x 2 um before), because lvt PMOS mismatch is 10.9 mV um in the kit's
  model. Each load is eight separate 1 x 4 um units (one before), and the output driver is four units (one
  before), so that x rests within about 80 mV of y.
- The larger devices add capacitance at x and y, and with 1.6 MOhm and 3.2 pF the margin at 1 mA fell to 20 deg
  with the crossover still near 1.5 MHz. Above the compensation zero the amplifier's gain is gm1 rz, so rz is now
  800 kOhm and cc 6.3 pF (56 x 56 um), which keeps the zero at about 30 kHz and halves the crossover at high
  currents.
- A follower holds x about 160 mV under its regulating level once the gate is at the supply, so that x does not
  fall to ground. Its gate is a stack of a replica of the driver and a copy of the follower at a quarter of the
  bias, and it carries about 1 nA in regulation (2 nA at ff 85 C).
- The larger pair couples TAPL to the supply through its well. In a scratch run of the string and limiter with the
  domain ramped to 1.883 V in 2 us (``build/ratio_body.spice``, tt) TAPL/VDD read 0.3317 at 1.2 us and 0.3297 at
  3 us, against 0.3239 and 0.3242 with the previous limiter, so after a fast start the limiter would regulate about
  1.7 % low until the string settles. A 0.2 pF capacitor from TAPL to ground (10 x 10 um) gives 0.3248 and 0.3242.
  With 0.1 and 0.4 pF the ratios were 0.3283 / 0.3270 and 0.3185 / 0.3192.

Loop attempts, each ``signoff sim signoff/isarectifier.toml loop --corner tt`` on the schematic (worst margin over
10 uA to 2 mA; the first run is ``build/run_loop_tt1``, the others were made in ``build/scratch_loop``):

.. list-table::
   :header-rows: 1

   * - Pair
     - Load units a side
     - Driver units
     - cc, rz
     - Worst margin (deg)
   * - 20 x 4
     - 8
     - 8
     - 3.2 pF, 1.6 MOhm
     - 19.9 (1 mA)
   * - 20 x 4
     - 4
     - 8
     - 3.2 pF, 1.6 MOhm
     - 26.5
   * - 8 x 2
     - 4
     - 8
     - 3.2 pF, 1.6 MOhm
     - 37.4
   * - 8 x 2
     - 4
     - 1
     - 3.2 pF, 1.6 MOhm
     - 51.2
   * - 8 x 2
     - 1
     - 1
     - 3.2 pF, 1.6 MOhm
     - 60.6
   * - 20 x 4
     - 4
     - 1
     - 6.3 pF, 1.6 MOhm
     - 40.8
   * - 20 x 4
     - 4
     - 1
     - 6.3 pF, 800 kOhm
     - 69.6 (10 uA)
   * - 20 x 4
     - 8
     - 4
     - 6.3 pF, 800 kOhm
     - 68.7 (1 mA)
   * - 20 x 4
     - 8
     - 4
     - 3.2 pF, 800 kOhm
     - 55.9 at tt, 49.7 at ff (10 uA)

The last row was tried for twice the slew rate and dropped. With the kept design (the row above it) the planted
fault, adapted to the cut as rz drawn 14 um long for 140 um, gives -14.9 deg at tt, so the fault is still caught.

The offset was measured on a scratch deck (``build/offset_sweep.spice``) of the limiter with the sense string at
code 8, the store and the bench's reference and bias, at ss -40 C with twelve fixed mismatch seeds (``.option
seed=1`` to 12). A current source standing for the rectifier landed the operating point on the string's false
state at ss, so the domain is swept down from 1.97 V by a source instead, and the domain at which the shunt takes
100 uA is read. The same deck with the previous limiter gives the spread before:

.. list-table::
   :header-rows: 1

   * - Limiter
     - Domain at 100 uA (V)
     - Spread (mV)
     - Sigma (mV)
     - TAPL - VREF mean, sigma (mV)
   * - previous (level, rate and amplifier)
     - 1.8315 to 1.8785
     - 47.0
     - 16.6
     - -4.4, 5.18
   * - 10 x 2 pair, 8 load and 8 driver units
     - 1.8426 to 1.8765
     - 33.9
     - 10.8
     - -1.2, 3.22
   * - one set point, before the tap capacitor
     - 1.8460 to 1.8820
     - 36.0
     - 9.2
     - -0.9, 1.61
   * - one set point, as kept
     - 1.8580 to 1.8695
     - 11.5
     - 3.9
     - -0.9, 1.63

The amplifier's own offset of 1.63 mV sigma at TAPL is 15.2 mV at three sigma referred to the domain, within the
20 mV budgeted for it. The rest of the spread is the sense string's ratio (0.27 to 0.29 % sigma over the same
seeds, about 5 mV at the domain), which the limiter does not set. The last two rows differ only by one capacitor,
whose extra instance changes every later draw of the seeds: the amplifier's sigma is the same, while the domain's
spread over twelve samples moves with how its offset and the string's ratio happen to combine. The second row was read from the operating point with the
current source, where no seed landed on the false state.

Figures of the kept design, each a ``signoff sim signoff/isarectifier.toml BENCH --corner tt`` with the extracted
core and the other blocks as schematics (loop on schematics alone). The runs ending in ``2`` are of the kept design.
The others were made before the tap capacitor and are given for comparison.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - loop
     - ``build/run_loop_tt2``
     - pm_deg 69.3 / 72.4 / 68.7 / 71.6 at 10 uA / 100 uA / 1 mA / 2 mA, ugf 82 kHz to 718 kHz
   * - loop at ss and ff
     - ``build/run_loop_ss2``, ``build/run_loop_ff2``
     - 71.0 deg worst at ss and 64.0 deg at ff, both at 10 uA
   * - softstart
     - ``build/run_softstart_tt2``
     - ishunt_ua 0.0014, pg_max_v 0.029 (the same before the capacitor, ``build/run_softstart_tt``)
   * - iq
     - ``build/run_iq_tt2``
     - idd_ua 2.587 (2.90 with the previous limiter), i_bridge_ua 0.217
   * - clamp, +10 dBm, nominal
     - ``build/run_clamp_tt2``
     - vdd_peak_start 3.270 V, vout_min 3.269 V, vout_max 3.378 V, 0.58 mA in the shunt, v_ox_max 5.69 V (before
       the capacitor, ``build/run_clamp_tt``: 3.235, 3.235 and 3.348 V)
   * - clamp deck at 0 dBm, 6 us (scratch copy)
     - ``build/scratch_clamp0dbm2``
     - vdd_peak_start 2.347 V at 3.60 us (vout_max), final 1.2 us 2.129 to 2.267 V (vout_avg 2.197 V), 0.18 mA
       in the shunt, v_ox_max 3.56 V (before the capacitor, ``build/scratch_clamp0dbm``: 2.316 V at 3.58 us, then
       2.103 to 2.235 V)
   * - powerup
     - ``build/run_powerup_tt2``
     - window_margin_mv -314.8 (0 dBm start: vdd_max 2.265 V with power-good high; -10 dBm cycle: 61.7 mV),
       power-good rose at 1.856 V, 792 s (before the capacitor, ``build/run_powerup_tt``: -287.7 mV)

The clamp at +10 dBm on the bridge without a swing limit runs away, and the 0 dBm copy leaves the window too. The
amplifier alone moves the gate no faster than its tail current allows through cc (200 nA into 6.3 pF, about 32
mV/us), so the domain passes 3.2 V during the 10 V/us start and is still there after 3.5 us, with 0.58 mA in the
shunt. A scratch deck of the store, string and limiter (``build/catch_body.spice``, tt, started empty with 100 kOhm
of load, before the tap capacitor) shows a second cause. From 3 V behind 4 kOhm (about a 0 dBm start) the domain
peaked at 2.234 V and was still at 2.03 to 2.08 V after 6 us, with the gate near 0.73 V and x near its regulating
level. A run of the same start with the device currents saved (``build/catch_dbg.spice``, with the slew boost below)
shows why. During the rise, while the pmos bias start-up still overdrove the tail (1.3 uA in the tap side), x rose
to 1.1 V past the two diodes that should stop it near 0.8 V, and cc charged mid to 0.79 V. Once the tap is above the
reference, mid can fall only through rz, at the tail current, so the gate stays put for microseconds with the tap 50
to 100 mV above the reference. The lower follower does not act then, because mid holds x up.

Three changes were tried on the same scratch deck and not kept, since there was no time left to rerun every bench:

- A copy of the follower's current onto the gate (about 30 times the tail). It changed neither the loop margin nor
  the figures above, because x never reaches the follower.
- A slew boost: small copies of the pair (2 x 4 um lvt) compare its two halves, and while one carries more than
  twice the other (the tap about 25 mV off the reference) a switch adds 0.8 or 3.2 uA to the tail. The copies scale
  with the tail, so the boost cannot hold itself on, and it sets no level of its own. The release side acts only
  while the shunt gate is high.
- The boost of 3.2 uA with an upper clamp of x, described below the table.

.. list-table::
   :header-rows: 1

   * - Scratch deck, tt, before the tap capacitor
     - 3 V behind 4 kOhm, 6 us: peak, final 1.2 us (V)
     - 4 V behind 1 kOhm, 4 us: peak, final 1.2 us (V)
   * - kept design
     - 2.234, 2.031 to 2.082
     - 3.261, 3.087 to 3.236
   * - slew boost of 0.8 uA
     - 2.210, 1.887 to 1.984
     - 2.796, 2.636 to 2.770
   * - slew boost of 3.2 uA
     - 2.120, 1.864 to 1.958
     - 2.770, 2.678 to 2.769
   * - slew boost of 3.2 uA and an upper clamp of x
     - 2.107, 1.861 to 1.954
     - 2.713, 2.662 to 2.713

The upper clamp was an lvt PMOS follower from x to ground, its well on its source, with its gate on a replica stack
like the lower one, so that x stops about 90 mV above its regulating level. It carried 4.4 nA in regulation at tt,
which moved TAPL 3.6 mV below the reference (sweep deck, tt), and it changed the starts little. The boost helps, but
with either change the 0 dBm start still peaks above 2.1 V and ends a few mV above 1.95 V, so the gate's own slew
rate is still the limit. Near the window's top the swing limit will leave the domain rising at about 0.1 V/us, and
the gate must then move at roughly 0.5 V/us, about fifteen times what the amplifier alone has. The next changes to
try are a larger boost that also lifts the output stage's source, and a pmos bias start-up that does not overdrive
the tail, judged again on the same scratch deck before the benches. The set point itself holds on every small-signal
and static figure above. On the bridge without a swing limit the cut would fail powerup, a row the previous limiter
meets, so the cut waits for the swing limit.

Unit test of the run queue's close, a race
------------------------------------------

The whole CI run of 526c645 stopped in ``make unit``: ``test_close_drops_queued_runs`` got a cancelled future for
the run it meant to hold. The test submitted a held run and a queued run and closed the queue at once; when the
worker thread had not yet taken the held run, ``close`` found both in the queue and dropped both, as it should.
Cause: the test's own precondition was not awaited. Fix: the test waits until the held run is running before it
closes the queue. Run alone 200 times, the old test failed once and the new one not at all; ``Runs`` is unchanged.

Single runs past signoff's 30-minute limit
------------------------------------------

The whole CI run of 0f893d9 (clean clone, 8 cores, nothing else running) ended SIGNOFF FAIL because powerup at ss
had not finished after 30 minutes, signoff's default time-out of a single run. Cause: on this machine every bench
ran about twice as long as in the run of b0482a7 (powerup 1518 s ff and 1717 s tt, softstart 1549 to 1602 s, pce
1274 to 1455 s, clamp 621 to 1133 s), with sixteen runs sharing the cores. Fix: powerup, softstart, pce and clamp
carry ``minutes = 60`` in the sign-off configuration; in the next whole run powerup at ss took 1799 s and CI passed.
The runs themselves are no shorter, so the aim of every run near 10 minutes (design review F27) stays open.
