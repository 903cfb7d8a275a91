Corners and crossings
=====================

Every row of the macro's configuration holds at three corners. The supply is the domain's level wherever a bench
forces it, and the bench supplies a 0.6 V reference and a PTAT bias of 100 nA at 27 C, so the bias follows the
corner's temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - ``vref``
     - ``ibias``
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - 0.6 V
     - 100 nA
   * - ss
     - ss
     - 1.62 V
     - -40 C
     - high
     - 0.6 V
     - 78 nA
   * - ff
     - ff
     - 1.95 V
     - 85 C
     - low
     - 0.6 V
     - 119 nA

Crossings
---------

The specification's ranges also allow corners that pair the devices with the other end of temperature, supply or
passives. Each block's shortest bench is run once at these crossings, outside CI, by ``make crossings``. The
benches are sens for the rectifier and the store, loop for the limiter, and trim for the sense string and the
power-good comparator. At tt they took 318 s, 3 s for each of the four shunt currents, and 37 s. The softstart bench,
which shows the limiter's start-up, takes 10 to 14 minutes a corner and is run by hand at the four crossings that
are not corners of the macro (below).

None of these benches takes the corner's supply. The rectifier makes the domain in sens, the limiter holds it in
loop, and the tester ramps it from 1.55 to 1.90 V in trim, so signoff refuses ``--at vdd`` for them. A crossing
in supply therefore reduces to its temperature, and the ff devices at 1.62 V and 85 C run as the ff corner. A
temperature set by ``--at temp`` leaves the corner's bias as it is, so ``ss_85c`` runs with the 78 nA of the ss
corner and ``ff_m40c`` with the 119 nA of the ff corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - Temperature
     - Resistors and capacitors
     - Crossing
   * - ``ss_m40c``
     - ss
     - -40 C
     - high
     - ss at 1.62 V and -40 C, and passives high with ss devices (the ss corner)
   * - ``ff_85c``
     - ff
     - 85 C
     - low
     - ff at 1.62 V and 85 C, and passives low with ff devices (the ff corner)
   * - ``ss_85c``
     - ss
     - 85 C
     - high
     - ss at 1.95 V and 85 C
   * - ``ff_m40c``
     - ff
     - -40 C
     - low
     - ff at 1.95 V and -40 C
   * - ``ss_rc_low``
     - ss
     - -40 C
     - low
     - passives low with ss devices
   * - ``ff_rc_high``
     - ff
     - 85 C
     - high
     - passives high with ff devices

The two corners with passives opposite the devices are defined in corners/crossings.toml, which includes the
macro's configuration and is never run by CI (it lies outside signoff/). They keep the supply, temperature, reference and bias of their device
corner. The locked trim rows carry mismatch samples, which ``--samples 0`` leaves out, so the same file holds the
nominal part to the same limits in the rows ``pg_rise_nominal`` and ``pg_hyst_nominal``.

Each case runs as ``signoff sim corners/crossings.toml sens loop trim --corner CORNER --at temp=TEMP --samples 0
-j 1 --out build/crossings/CASE``, two cases at a time, and ``make crossings`` then prints signoff's own table of each case. Note that a crossing run is no sign-off, and each verdict below is signoff's
status of the row in that run.

Results
-------

The table holds one run of every case by ``make crossings`` on commit 858464d, with the extracted core in sens and
the other blocks from their schematics. signoff's table calls every row "on the schematic", because those blocks
are. The six cases took 21 minutes on two cores, with other simulations running beside them. The worst of the four
shunt currents is given for loop.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Row
     - Figure
     - Verdict
     - Arguments after ``signoff sim CONFIG BENCHES``
   * - ``ss_m40c``
     - sens
     - ``vout_m10dbm``
     - 1.560 V
     - met
     - ``--corner ss --at temp=-40``
   * - ``ss_m40c``
     - loop
     - ``limiter_pm``
     - 65.0 deg at 1 mA
     - met
     - ``--corner ss --at temp=-40``
   * - ``ss_m40c``
     - trim
     - ``pg_rise_nominal``, ``pg_hyst_nominal``
     - 1.7511 V, 69.9 mV (code 7)
     - met
     - ``--corner ss --at temp=-40``
   * - ``ff_85c``
     - sens
     - ``vout_m10dbm``
     - 1.491 V
     - met
     - ``--corner ff --at temp=85``
   * - ``ff_85c``
     - loop
     - ``limiter_pm``
     - 65.4 deg at 1 mA
     - met
     - ``--corner ff --at temp=85``
   * - ``ff_85c``
     - trim
     - ``pg_rise_nominal``, ``pg_hyst_nominal``
     - 1.7495 V, 70.0 mV (code 8)
     - met
     - ``--corner ff --at temp=85``
   * - ``ss_85c``
     - sens
     - ``vout_m10dbm``
     - 1.546 V
     - met
     - ``--corner ss --at temp=85``
   * - ``ss_85c``
     - loop
     - ``limiter_pm``
     - 66.3 deg at 1 mA
     - met
     - ``--corner ss --at temp=85``
   * - ``ss_85c``
     - trim
     - ``pg_rise_nominal``, ``pg_hyst_nominal``
     - 1.7496 V, 69.4 mV (code 7)
     - met
     - ``--corner ss --at temp=85``
   * - ``ff_m40c``
     - sens
     - ``vout_m10dbm``
     - 1.518 V
     - met
     - ``--corner ff --at temp=-40``
   * - ``ff_m40c``
     - loop
     - ``limiter_pm``
     - 56.4 deg at 1 mA
     - met
     - ``--corner ff --at temp=-40``
   * - ``ff_m40c``
     - trim
     - ``pg_rise_nominal``, ``pg_hyst_nominal``
     - 1.7525 V, 70.2 mV (code 8)
     - met
     - ``--corner ff --at temp=-40``
   * - ``ss_rc_low``
     - sens
     - ``vout_m10dbm``
     - 1.501 V
     - met
     - ``--corner ss_rc_low --at temp=-40``
   * - ``ss_rc_low``
     - loop
     - ``limiter_pm``
     - 72.5 deg at 100 uA
     - met
     - ``--corner ss_rc_low --at temp=-40``
   * - ``ss_rc_low``
     - trim
     - ``pg_rise_nominal``, ``pg_hyst_nominal``
     - 1.7508 V, 69.6 mV (code 7)
     - met
     - ``--corner ss_rc_low --at temp=-40``
   * - ``ff_rc_high``
     - sens
     - ``vout_m10dbm``
     - 1.535 V
     - met
     - ``--corner ff_rc_high --at temp=85``
   * - ``ff_rc_high``
     - loop
     - ``limiter_pm``
     - 56.4 deg at 1 mA
     - met
     - ``--corner ff_rc_high --at temp=85``
   * - ``ff_rc_high``
     - trim
     - ``pg_rise_nominal``, ``pg_hyst_nominal``
     - 1.7497 V, 69.8 mV (code 8)
     - met
     - ``--corner ff_rc_high --at temp=85``

Every case met every row, so no block stopped working at a crossing. The phase margin is lowest with ff devices
(56.4 deg at 1 mA, both cold and with high passives), against 60.9 deg at tt. The lowest output is 1.491 V, with ff
devices at 85 C. The sens bench took 211 to 256 s a case, the trim bench 36 to 46 s, and each loop point 2 to 53 s.

The softstart bench ran once at each crossing that is not a corner of the macro, on the same commit, as
``signoff sim corners/crossings.toml softstart`` with ``--out build/crossings/CASE_softstart``, four at a time. Both
rows were met in every case (at most 1 uA of shunt current and 0.3 V on power-good while the domain rises).

.. list-table::
   :header-rows: 1

   * - Case
     - ``ishunt_ua``
     - ``pg_max_v``
     - Seconds
     - Arguments after ``signoff sim CONFIG softstart``
   * - ``ss_85c``
     - 0.0033
     - 0.038
     - 730
     - ``--corner ss --at temp=85 --samples 0 -j 1``
   * - ``ff_m40c``
     - 0.0015
     - 0.035
     - 632
     - ``--corner ff --at temp=-40 --samples 0 -j 1``
   * - ``ss_rc_low``
     - 0.0134
     - 0.047
     - 690
     - ``--corner ss_rc_low --at temp=-40 --samples 0 -j 1``
   * - ``ff_rc_high``
     - 0.0013
     - 0.099
     - 731
     - ``--corner ff_rc_high --at temp=85 --samples 0 -j 1``

The highest power-good level, 0.099 V, comes with ff devices and high passives during the slow rise without a
field.

Tolerance of the match
----------------------

The L-match on the board (255 nH in series, 80 fF across the port) was tuned on the extracted core at tt, so the
macro's output at -10 dBm depends on how closely the port's capacitance and the carrier follow that tuning. The
shunt capacitor sits in parallel with the macro's own port capacitance, and a change of either moves the resonance
alike. ``make port-cap`` measures the port at 900 MHz with an ac run of benches/port_cap.spice (tt, 27 C, extracted
core, domain forced at 1.5 V by the tester, no field). It gives 32.73 fF and -22.1 uS. The negative conductance
comes from the bridge's cross-coupled pairs at their balanced operating point (both bridge nodes at 0.624 V). With
the board's 80 fF the port sees 112.7 fF in all.

``make match-tolerance`` runs the sens bench at tt, -10 dBm into 100 kOhm, two cases at a time, over a change of
that whole capacitance of -10 to +10 % (taken up by ``cmatch``, so -10 % is 68.73 fF) and over the carrier from
860 to 940 MHz at the board's 80 fF. Each case is ``signoff sim signoff/isarectifier.toml sens --corner tt --at
pin=-10 --at rload=100k --at cmatch=VALUE --at freq=VALUE --samples 0 --out build/match/CASE``, and the target then
writes build/match/table.md. A case whose search finds no settled state would be entered as no output, because the
store then feeds the load. Every case below settled.

Runs of ``make match-tolerance`` with the sens bench of commit 1ed9a10, tt, extracted core:

.. list-table::
   :header-rows: 1

   * - Port capacitance
     - ``cmatch``
     - Carrier
     - vout
     - PCE
     - Runs
     - run_s
   * - -10 %
     - 68.73 fF
     - 900 MHz
     - 0.7275 V
     - 50.2 %
     - 10
     - 698
   * - -5 %
     - 74.36 fF
     - 900 MHz
     - 1.1721 V
     - 46.0 %
     - 5
     - 276
   * - nominal
     - 80 fF
     - 900 MHz
     - 1.5401 V
     - 47.2 %
     - 4
     - 238
   * - +5 %
     - 85.64 fF
     - 900 MHz
     - 1.4660 V
     - 47.2 %
     - 4
     - 223
   * - +10 %
     - 91.27 fF
     - 900 MHz
     - 1.2374 V
     - 46.1 %
     - 5
     - 344
   * - nominal
     - 80 fF
     - 860 MHz
     - 0.8118 V
     - 50.6 %
     - 8
     - 497
   * - nominal
     - 80 fF
     - 880 MHz
     - 1.2223 V
     - 46.5 %
     - 5
     - 342
   * - nominal
     - 80 fF
     - 920 MHz
     - 1.4712 V
     - 46.8 %
     - 4
     - 226
   * - nominal
     - 80 fF
     - 940 MHz
     - 1.2557 V
     - 45.4 %
     - 5
     - 320

The output keeps 1.0 V from -6.9 % of the port capacitance (``cmatch`` 72.2 fF) to beyond +10 % (91.3 fF), and
from 869 MHz to beyond 940 MHz. Each lower edge is the line between the two settings about it. The output falls
steeply on that side, so the edge is known only to within the 5 % and 20 MHz steps. Below the edge the macro settles
at 0.73 V (-10 %) or 0.81 V (860 MHz) with a PCE near 50 %, but only 5.3 % of the available power reaches the load
at -10 % against 23.7 % at nominal, because most of it is reflected at the port. Note
that a smaller capacitance and a lower carrier detune the match the same way, so a board whose port runs low in
capacitance has little margin at the bottom of the band. The cases shared the machine with other simulations.

Run time
--------

The whole CI run of commit 268805c (``.ci/run`` from a clean clone under /tmp/Ci on 8 cores, with the shared
documents beside it and nothing else running) took 58.8 minutes: 2808 s for the macro's rows and 648 s for its
three planted faults, with the core's own configuration and the unit tests before them. The run before it, of
commit f8a2b05, took 60.9 minutes and failed on one planted fault. The run of 9747ec8 took 85.0 minutes. The whole run of
commit b0482a7, on the same circuits, took 73.7 minutes (3542 s for the macro's rows and 799 s for the faults),
with every figure as in the run of 268805c and SIGNOFF OPEN on the same three rows. Every bench took 20 to 40 %
longer a run than in the run of 268805c (clamp 429 to 608 s, softstart 981 to 1030 s), on unchanged decks. Each bench
prints its own ``run_s``. The seconds of each run in the whole run of 268805c were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
   * - softstart
     - 3
     - 785, 787, 854
   * - powerup
     - 3
     - 609, 725, 812
   * - pce
     - 3
     - 562, 563, 623
   * - model
     - 3
     - 394, 467, 499
   * - clamp
     - 27 (3 nominal and 24 samples)
     - 335 to 484
   * - sens
     - 3
     - 238, 255, 256
   * - flow
     - 1
     - 102
   * - logic
     - 1
     - 56
   * - loop
     - 12
     - 2 to 38
   * - trim
     - 72
     - 28.0 to 34.4, and 57.0 to 59.5 for three
   * - iq
     - 1
     - 8

The aim of 30 minutes is still missed. The clamp's 27 cold starts take 9943 s of the machine's time, 44 % of the
8 cores over the 2808 s of the macro's rows, and they keep the 25 ps step because a longer one moved ``vout_max`` by
4.5 mV. Their window must hold the limiter's 2 us turns until the swing-limit work replaces the level path. Every
single run stayed within about 15 minutes beside the rest of the whole run, against 28 minutes in the run of
9747ec8.

Time steps and run lengths
--------------------------

A change of time step, solver or run length is kept only where every judged figure of its bench moves by under
2 mV (or 0.2 points of PCE) against the bench as it was, at each corner. The records below are nominal runs of
``signoff sim signoff/isarectifier.toml BENCH --corner CORNER --samples 0`` on the extracted core. The seconds are
those of runs made while other benches ran beside them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Corner
     - Figure before
     - Figure after
     - Seconds before, after
   * - powerup
     - 50 ps largest step for 25 ps, KLU, run ended at the last power-good edge
     - tt
     - ``window_margin_mv`` 6.283
     - 6.299
     - 1398, 845
   * - powerup
     - the same
     - ss
     - 7.98 (whole run of 9747ec8)
     - 7.871
     -
   * - powerup
     - the same
     - ff
     - 0.69 (whole run of 9747ec8)
     - 0.739
     -
   * - clamp
     - 35 ps largest step for 25 ps (dropped)
     - tt
     - ``vout_max`` 1.94576 V
     - 1.9413 V
     -
   * - clamp
     - 50 ps largest step for 25 ps (dropped)
     - tt
     - ``vout_max`` 1.94576 V
     - 1.9196 V
     -
   * - clamp
     - KLU for the default solver, 25 ps kept
     - tt
     - ``vout_max`` 1.94576, ``vout_min`` 1.88077, ``v_ox_max`` 3.4265 V
     - 1.9456, 1.8805, 3.4255 V
     - 439, 399
   * - clamp
     - the same
     - ss
     - 1.917, 1.882, 3.39 V (whole run of 9747ec8)
     - 1.9160, 1.8811, 3.3897 V
     - 490 after
   * - clamp
     - the same
     - ff
     - 1.873, 1.870, 3.40 V (whole run of 9747ec8)
     - 1.8727, 1.8696, 3.4039 V
     - 481 after
   * - softstart
     - KLU for the default solver (dropped)
     - tt
     - ``ishunt_ua`` 0.0017666, ``pg_max_v`` 0.029324
     - the same to every printed digit
     - 608, 636
   * - softstart
     - 50 ps largest step for 25 ps in the field part (dropped)
     - tt
     - ``ishunt_ua`` 0.0017666, ``pg_max_v`` 0.029324, ``t_rise_us`` 6.043
     - 0.0017666, 0.029324, 5.69
     - 608, 335

The powerup records at tt were made on the sense string before its hysteresis legs were shortened to 13.8 um, and
the ss and ff records compare with the whole run of 9747ec8, whose powerup ran at 25 ps. With the present string
the tt run gives 11.509 mV in 547 s. The softstart rows do not move at 50 ps because both are set in the slow part,
but the field part's rise from 1.0 to 1.6 V came 6 % sooner, so the step was not taken. KLU gave the softstart
bench no gain and was left out of it. A 50 ps step in the PCE
sweep had already put the port power 8 % low (design-failure notes, PCE sweep at ss).

Model bench
~~~~~~~~~~~

The model bench was shortened after the whole run of 9747ec8. From 1.0 V up its rectifier table runs end at 0.61 us instead of
1 us, and the macro's final run reads 450 cycles after its lead instead of 900. The macro's search starts from the
table's -10 dBm row and the blocks' quiescent current and runs ahead of the rest of the table, so it no longer waits
for the model. Both settings were judged at tt on the extracted core, with the other blocks from their schematics,
in two runs of ``signoff sim signoff/isarectifier.toml model --corner tt``: one of commit 24ac949 with its waveforms
kept, which also gave the new settings' figures from the same waveforms cut at the new stop times, and one of
commit 5c5b5ef. Other work ran five to six simulations on the 8 cores during both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old settings
     - New settings
   * - ``vout_model``
     - 1.53924 V
     - 1.53916 V
   * - ``vout_spice``
     - 1.53909 V
     - 1.53905 V
   * - Store share of the load current
     - 0.21 %
     - 0.22 %
   * - Power for 1.0 V into 30 kOhm (model sweep, -20 to -5 dBm by 0.1 dB)
     - -9.55 dBm
     - -9.55 dBm
   * - Largest move of the model sweep
     -
     - 0.20 mV, 0.03 points
   * - ``cpu_s``
     - 1358
     - 1100
   * - ``run_s``
     - 569
     - 379

The limiter, comparator, store and quiescent figures come from the same block runs in both settings and did not
move. Cut at 0.61 us, the 0.6 V level gave up to 2.4 % more current (8.63 against 8.43 uA at -15 dBm), which moved
the model sweep by up to 5.8 mV and 0.9 points near -15 dBm, so that level keeps its 1 us run. Its current still
falls by about 0.1 % each 0.1 us at 1 us, so the 0.6 V column is not settled in either setting.

With the new settings and the same load on the machine the bench took 366 s at ss (``vout_model`` 1.55967 V,
``vout_spice`` 1.55878 V) and 364 s at ff (1.48908 V and 1.48932 V), commit 5c5b5ef.
