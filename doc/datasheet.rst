isarectifier datasheet
======================

isarectifier is a 900 MHz RF-to-DC harvester macro on SKY130 that powers a batteryless microcontroller. A
differential, fully cross-coupled rectifier with adaptively biased PMOS gates charges a 200 pF MIM store. A shunt
limiter holds the domain within 1.82 to 1.95 V at high field, and a power-good comparator with trimmed, ratio-set
hysteresis enables the microcontroller. A 4-bit successive-approximation search, clocked by the production tester,
trims the rising power-good threshold to 1.75 V, and the code is kept in fuses.

The rectifier core is drawn (127.0 x 130.35 um, 16555 um2) and its extracted netlist is what the macro's benches
simulate. The store, the sense string, the limiter and the comparator are schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFP, RFN
     - input
     - Differential RF from the antenna through the board's L-match (255 nH in series, 80 fF across the port)
   * - VDD
     - supply out
     - The harvested domain, on the 200 pF store
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.6 V reference from the SoC's bandgap
   * - IBIAS
     - input
     - PTAT bias current, 100 nA at 27 C, sourced into the pin
   * - T0 to T3
     - input
     - Trim code for the rising threshold, from the fuses in mission mode or from the trim logic in test
   * - LIMEN
     - input
     - Limiter enable, high in use; low only for characterisation
   * - TEST
     - input
     - High during production trim: power-good carries no hysteresis
   * - PG
     - output
     - Power-good, high while the domain is above the falling threshold after crossing the rising one

The trim logic (rtl/isar_trim.sv) has the ports clk, rst_n, test, pg, fuse[3:0], trim[3:0], code[3:0] and done.
Outside test, trim equals fuse.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply where forced
     - Temperature
     - Passives
     - IBIAS
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - 100 nA
   * - ss
     - ss
     - 1.62 V
     - -40 C
     - high
     - 78 nA
   * - ff
     - ff
     - 1.95 V
     - 85 C
     - low
     - 119 nA

The field is 900 MHz from a 50 Ohm differential source, -20 to +10 dBm available. The microcontroller is modelled
as 100 kOhm behind a low-side NMOS switch driven by PG. The crossings of these corners (devices against
temperature and against the passives) are given in the corners and crossings page.

Operation
---------

From an empty store, PG is low and the microcontroller draws nothing while the field charges the store. PG rises
at the trimmed threshold (1.75 V) and the microcontroller runs. If the harvest is smaller than the load, the domain
falls to the falling threshold (about 70 mV lower), PG falls within 0.1 us at ff (0.16 us at ss, -40 C), and the
store recharges. Above the load's need the limiter shunts the excess and holds the domain near 1.866 V. The
limiter and the comparator are held off below about 1.0 V by supply lockouts that do not depend on VREF.

Results
-------

Figures from the whole sign-off run of commit 268805c (58.8 minutes of CI on 8 cores; the run of f8a2b05 printed the same figures), nominal unless samples are
named, with the extracted core in the macro's benches; the bridge current at ss and ff is from ``signoff sim`` of
the iq bench alone, and the PCE range at ss and ff from ``signoff sim`` of the pce bench (commits 4e3439f and
db94a72).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - View
   * - Output into 100 kOhm at -10 dBm
     - >= 1.0 V
     - 1.540
     - 1.561
     - 1.491
     - extracted core
   * - Peak PCE into 30 kOhm, limiter off
     - >= 30%
     - 64.7
     - 65.5
     - 62.5
     - extracted core
   * - PCE range at >= 0.9 of peak
     - >= 3.5x (judged at tt)
     - 3.80 (closed at the rating)
     - 2.87
     - 7.33
     - extracted core
   * - Output at +10 dBm, no load, lowest, 8 samples
     - >= 1.82 V
     - 1.722 (not met)
     - 1.677 (not met)
     - 1.787 (not met)
     - extracted core
   * - Output at +10 dBm, no load, highest, 8 samples
     - <= 1.95 V
     - 2.011 (not met)
     - 2.014 (not met, two samples print none)
     - 1.974 (not met)
     - extracted core
   * - Limiter phase margin, 10 uA to 2 mA
     - >= 50 deg
     - 60.9
     - 65.0
     - 65.4
     - schematic
   * - Rising threshold after trim, 8 samples at -40, 27 and 85 C
     - 1.72 to 1.78 V
     - 1.745 to 1.756
     - 1.748 to 1.755
     - 1.748 to 1.755
     - schematic
   * - Hysteresis, same runs
     - 60 to 140 mV
     - 67.5 to 70.8
     - 67.5 to 86.7
     - 68.0 to 71.3
     - schematic
   * - Domain at PG's fall, trimmed, falling at 140 mV/us, same runs
     - >= 1.62 V
     - 1.659 to 1.672
     - 1.656 to 1.665
     - 1.667 to 1.676
     - schematic
   * - Quiescent current at 1.8 V
     - <= 4 uA
     - 2.90
     -
     -
     - extracted core
   * - Window margin with PG high
     - >= 0 mV
     - 11.5
     - 13.1
     - 5.8
     - extracted core
   * - Shunt current from 1.0 to 1.6 V
     - <= 1 uA
     - 0.0018
     - 0.011
     - 0.0013
     - extracted core
   * - PG level from 1.0 to 1.6 V
     - <= 0.3 V
     - 0.029
     - 0.047
     - 0.091
     - extracted core
   * - Bridge current with the match, no field, 1.8 V
     - <= 0.3 uA at tt
     - 0.217
     - 0.152 (1.62 V)
     - 0.655 (1.95 V)
     - extracted core
   * - Oxide stress at +10 dBm
     - <= 2.1 V
     - 3.43 (not met)
     - 3.39 (not met)
     - 3.40 (not met)
     - extracted core
   * - Model against transistors at -10 dBm
     - <= 5%
     - 0.007
     - 0.057
     - 0.016
     - model against extracted core
   * - Model output at -10 dBm into 100 kOhm (the project's own row)
     - >= 1.0 V
     - 1.539
     - 1.560
     - 1.489
     - model
   * - Trim logic: search bench failures (14 parts, codes 0 to 15, around the model)
     - 0
     - 0
     -
     -
     - RTL and model
   * - Trim logic: reset test, unknown outputs
     - 0
     - 0
     -
     -
     - RTL
   * - Trim logic routed: setup and hold slack, violations
     - >= 0 ns, 0
     - 2396.6 ns, 0.172 ns, 0
     -
     -
     - routed, slow and fast corners

The widest hysteresis (86.7 mV) is one sample at ss, -40 C, whose slow falling edge came about 20 mV below those of
the other seven samples (see the design-failure notes). The two ss samples without a highest output at +10 dBm hold
PG low over the clamp's window.

Curves
------

.. image:: pce.png

PCE and output on 30 kOhm against available power, limiter off, at each corner (pce bench, ``signoff sim`` at
tt and ss of commit 4e3439f and at ff of commit db94a72, extracted core). The sweep runs past the 1.95 V rating
until PCE falls a point below its best or the output passes 2.4 V, and the points past the rating count only for
the 0.9 level. The range is 3.80x at tt (-10.29 to -4.48 dBm), 2.87x at ss (-9.09 to -4.52 dBm) and 7.33x at ff
(-12.95 to -4.29 dBm), each closed by the rating. The specification does not close the band at the rating.
The bench's gear integration at 25 ps reads the rectifier's current low near the peak, which widens these closed
ranges. At tt the band closed at the rating falls short of 3.5x with a finer integration, and the unclosed band runs
on past the rating. The picture is made by ``python3 tools/plot_pce.py doc/pce.png
tt=LOG ss=LOG ff=LOG`` from the point lines that the bench prints into its command.log.

Model
-----

model/isar_model.sv is a real-number SystemVerilog model of the macro. It integrates the store in steps of 10 ns,

    C dV/dt = I_rect(P_av, V) - I_load(V) - I_q(V) - I_shunt(V)

where I_rect is the rectifier's mean output current, interpolated bilinearly in the available power (in watts)
and the domain voltage from a table, I_q is the quiescent current of the string, limiter, comparator and bias,
and I_shunt = gm (V - V_clamp) above the clamp level while LIMEN is high. The microcontroller's load is drawn only
while power-good is high. Power-good rises once the domain has stayed above V_rise for the rising delay and falls
once it has stayed below V_fall for the falling delay. V_rise moves by one LSB a trim code from its code-8 value,
and TEST removes the hysteresis. A tester input forces the domain through 10 Ohm, and the RF power into the port is
interpolated from a second table, so the model gives PCE as well as the efficiency from available power.

Every parameter is fitted by the model bench (tools/model_fit.py) from block runs at the same corner, in the same
run that compares the model with the transistors. The rectifier tables come from the extracted core with the store
and the board's match, at -20 to +10 dBm in 5 dB steps and at forced domains of 0.6 to 2.4 V. The string, limiter
and comparator are run on the tester's staircase, once at code 8 and once at code 9. The tt fit, kept in
model/fitted/tt by ``make model-params CORNER=tt`` for the trim logic's testbench, gives:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt fit
   * - Rectifier current at -10 dBm, domain at 1.0 / 1.4 / 1.8 V
     - 31.6 / 21.4 / 10.8 uA
   * - Quiescent current at 1.0 / 1.8 V
     - 1.29 / 2.67 uA
   * - Store
     - 201.8 pF
   * - Clamp level and transconductance
     - 1.8953 V, 4.14 S
   * - V_rise and V_fall at code 8, LSB
     - 1.7555 V, 1.6775 V, 7.88 mV
   * - Rising and falling delay after a large step
     - 0.064 us, 0.141 us

The model agrees with the transistors within 0.07% on the -10 dBm output into 100 kOhm at every corner (0.0093 /
0.068 / 0.022% at tt / ss / ff, results table above). The model bench took 756, 637 and 895 s in that run. It carries the records that are too long for the transistors:

.. list-table::
   :header-rows: 1

   * - Command
     - Record (model, tt fit)
   * - ``make pce SWEEP=-20:10:0.1 MODEL=1``
     - PCE and output into 30 kOhm with the limiter off; 58.0% and 0.951 V at -10 dBm, 62.2% and 1.58 V at
       -6 dBm; points past the highest fitted level (2.4 V, from about -2.5 dBm) are named and not given
   * - ``make model-startup``
     - -10 dBm from an empty store, the microcontroller on power-good: power-good first rises at 13.35 us, then the
       macro runs intermittently (468 cycles in 2 ms, power-good high 61% of the time), because the field gives
       1.54 V into 100 kOhm, below V_fall. The domain stays within 1.674 to 1.759 V while power-good is high
   * - ``make model-reader``
     - the field steps -20, -10, +10 and back to -10 dBm, 500 us each: 0.401 V with power-good low; intermittent
       operation between 1.674 and 1.759 V; 1.8955 V with power-good high and 680 uA in the shunt; intermittent
       operation again

Each run first fits the model at CORNER (``make model``), and every line it prints starts with ``model``.

.. image:: model_pce.png

PCE and output on 30 kOhm against available power with the limiter off: the model's sweep in 0.1 dB steps at tt,
with the four points that the pce bench gave on the extracted core at tt (doc/pce_tt_points.txt, 54.2 / 59.0 / 61.6
/ 64.0% at -12 / -10 / -8 / -6 dBm). The model lies 1 to 2 points below them. The dashed line is the model's
output power over the available power. Both pictures are drawn by ``make model-plots`` (tools/plot_model.py).

.. image:: model_startup.png

The first 100 us of ``make model-startup`` at tt.

RF stress
---------

At +10 dBm the bridge nodes swing 0.5 to 0.8 V beyond both rails at milliampere currents, and the pumped PMOS gates
follow the opposite node. The worst peak on any terminal pair of the core's 1.8 V devices is 3.43 V at tt (3.39 V
ss, 3.40 V ff), on MP2 from gate to drain, and the port lines reach 3.10 V against the rails (clamp bench, extracted
core). This is above the 2.1 V that the design holds itself to, until a swing-driven RF limit with thick-oxide
bridge devices is built (three cuts on the schematic are in the design-failure notes). At the PCE peak (-6 dBm, limiter off, 1.63 V on 30 kOhm) the bridge nodes
reach 2.09 V against the rails, so the limit is passed somewhere between -6 and +10 dBm. That crossing power was
not measured.

Match tolerance and sensitivity
-------------------------------

The board's L-match (255 nH in series, 80 fF across the port) is tuned to the port as drawn and extracted. The port
itself is 32.73 fF and -22.1 uS at 900 MHz with the domain at 1.5 V and no field (``make port-cap``, ac run at tt,
extracted core), so the shunt sees 112.7 fF in all. The output into 100 kOhm at -10 dBm against that capacitance
and against the carrier, from ``make match-tolerance`` (sens bench at tt, extracted core, commit 1ed9a10):

.. list-table::
   :header-rows: 1

   * - Port capacitance
     - ``cmatch``
     - Carrier
     - Output
   * - -10 %
     - 68.73 fF
     - 900 MHz
     - 0.728 V
   * - -5 %
     - 74.36 fF
     - 900 MHz
     - 1.172 V
   * - nominal
     - 80 fF
     - 900 MHz
     - 1.540 V
   * - +5 %
     - 85.64 fF
     - 900 MHz
     - 1.466 V
   * - +10 %
     - 91.27 fF
     - 900 MHz
     - 1.237 V
   * - nominal
     - 80 fF
     - 860 MHz
     - 0.812 V
   * - nominal
     - 80 fF
     - 880 MHz
     - 1.222 V
   * - nominal
     - 80 fF
     - 920 MHz
     - 1.471 V
   * - nominal
     - 80 fF
     - 940 MHz
     - 1.256 V

The output stays at or above 1.0 V from -6.9 % to beyond +10 % of the port capacitance, and from 869 MHz to beyond
940 MHz. Both lower edges are straight lines between the swept points across a steep fall, so they hold to within
the 5 % and 20 MHz steps. A board whose port capacitance may come out low must shift the shunt capacitor up by that
amount.

The sensitivity is the available power at which the output reaches 1.0 V across 100 kOhm. It comes from a bisection
on the model fitted at each corner (``make model-sensitivity CORNER=...``, kept fits in model/fitted), and one
transistor run of the sens bench at that power checks it (``signoff sim signoff/isarectifier.toml sens --corner
CORNER --at pin=POWER --samples 0``, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, power for 1.0 V
     - Transistors at that power
   * - tt, 27 C
     - -12.59 dBm
     - 1.035 V at -12.59 dBm
   * - ss, -40 C
     - -12.65 dBm
     - 1.036 V at -12.66 dBm
   * - ff, 85 C
     - -12.43 dBm
     - 1.037 V at -12.43 dBm

The transistors give 35 to 37 mV more than the model at these powers, so the sensitivity of the transistor circuit
lies slightly below the model's figure, at about -12.6 dBm at every corner.

Production trim
---------------

1. Hold the field off and force VDD to 1.754 V (1.750 V plus half an LSB) through the tester's 10 Ohm force line.
2. Drive TEST high and release rst_n of the trim logic.
3. Clock the logic at 250 kHz (4 us a period, three comparator delays or more) for 13 clocks. Each bit is tried MSB
   first, held for two clocks while PG passes the two-flop synchroniser, and decided on the third.
4. Read code[3:0] when done is high and blow it into the fuses. With TEST low the trim follows the fuses.

One LSB moves the rising threshold by about 8 mV. Code 8 gives about 1.75 V on a nominal part, and the range is
-64 to +56 mV about it.

Threshold before and after trim
-------------------------------

.. image:: trim.png

Each corner holds 24 runs (eight mismatch samples at -40, 27 and 85 C), trimmed at 27 C by the search at 1.754 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed
     - Trimmed
   * - tt
     - 1.729 to 1.782 V
     - 1.745 to 1.756 V
   * - ss
     - 1.733 to 1.785 V
     - 1.748 to 1.755 V
   * - ff
     - 1.725 to 1.779 V
     - 1.748 to 1.755 V

The picture and the table are made by ``python3 tools/plot_trim.py doc/trim.png RUN/command.log ...`` from the
figures that the trim bench printed in the whole run of commit a5dfd2c (the run of 9747ec8 gave the same trimmed
spread).

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - View
   * - Rectifier core
     - 127.0 x 130.35 um (16555 um2)
     - drawn, DRC and LVS clean
   * - Trim logic
     - 60 x 60 um die, about 46% placed
     - routed by the stock flow on sky130hd
   * - Store
     - about 0.1 mm2 of MIM (200 pF)
     - schematic

What was not run
----------------

The model's sweep, start-up and reader ramp were run at tt only, and its sensitivity search at tt, ss and ff. The trim search bench runs around the tt fit
and takes the comparator's delays after a large step, so a slower edge at half an LSB of overdrive is covered only
by its second pass at three delays a clock. The clamp rows over mismatch and the oxide stress are not met.
