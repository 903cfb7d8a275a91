Design review
=============

The architecture plan was reviewed by reading, before any circuit existed, by reviewers who saw only the
specification and the plan. A second reading of the plan found four more cases (R1 to R4). Each case below held for
the plan as written; the plan and the circuits carry the fix, and the last column names the bench or test that
covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A 0 dBm cold start raises the store at 0.7 to 1.5 V/us. A 0.8 uA Miller amplifier slews the shunt gate
       too slowly, so the domain peaks at 2.1 to 3 V.
     - high
     - A fast-attack output stage drives the shunt gate with at least 10 uA once TAPL is 10 mV above VREF.
     - powerup ``window_margin_mv`` (upper side), clamp ``vdd_peak_start``
   * - F2
     - The trim search decides each bit on a power-good level that is two synchroniser stages old, so it latches
       code 14 where 8 is right.
     - high
     - Three clocks per bit and 13 per search, with the clock period at least three comparator delays.
     - trim ``code`` against ``vth_untrimmed``; logic bench ``failures`` on the model, 14 parts needing codes 0 to 15
       (0, 4, 8 and 15 among them) at the tester's 4 us clock and at three fitted comparator delays a period
   * - F3
     - A PMOS enable gated by power-good conducts while power-good is low, so the load holds the store at 0 V.
     - high
     - The bench load is switched by an NMOS on the low side.
     - powerup ``iload_before_ua`` and ``iload_on_ua``
   * - F4
     - The first power-good uses fuse levels that power-good itself holds off, so the code is 0000 or floats.
     - medium
     - Fuse levels are static on the always-on domain and tied from t = 0 in every bench.
     - powerup and softstart, fuses tied from t = 0
   * - F5
     - A settling check of 0.5% over 50 cycles lets the store supply more current than the load draws.
     - high
     - The final window is at least 1 us and the store's mean current at most 1% of the load current.
     - tests of the steady-state measure; sens prints ``store_ua`` and ``store_pct``
   * - F6
     - With the limiter disabled the domain reaches several volts, and the PCE peak comes from overstressed
       points.
     - medium
     - Points above 1.95 V are out of the rating and the sweep stops there.
     - pce prints ``vout`` at the peak and crossings; reduction test on a sweep cut by the rating
   * - F7
     - With 100 mV of hysteresis and the comparator's delay, the microcontroller runs below 1.62 V.
     - high
     - 75 mV hysteresis, a falling delay within 0.5 us, and a power-good cycle at -10 dBm in powerup.
     - powerup ``window_margin_mv`` (lower side)
   * - F8
     - A current source in series with the rectifier's output resistance has no finite AC impedance, so the
       2 kOhm case cannot be built.
     - medium
     - A Thevenin source behind R_out, and a current source for the open case, with the shunt's DC current
       checked.
     - loop ``ishunt_dc``
   * - F9
     - At +10 dBm the bridge NMOS sees the domain plus two conduction drops, over the 1.95 V DC rating.
     - medium
     - DC at most 1.95 V on every 1.8 V device; the RF peak is printed and stated in the datasheet.
     - clamp and pce ``v_rf_max``
   * - F10
     - CI had a limit per deck but no total.
     - low
     - At most 60 CPU-minutes in total, with each bench printing its run time.
     - ``run_s`` of every bench; the CI log
   * - F11
     - The sense string's capacitance puts a pole near 0.8 MHz in the limiter loop.
     - medium
     - A MIM divider of TAPL's ratio across the string.
     - loop ``pm_deg`` at every corner
   * - R1
     - From an empty store rising slowly at ff and 85 C, the reference lags the taps until the domain passes
       about 0.78 V. Both amplifiers see an over-voltage, the shunt sinks the harvest and the domain stalls.
     - high
     - A lockout independent of VREF holds the shunt and power-good off below about 1.0 V. The softstart bench
       adds a rise from 0 V at 50 mV/us and judges both figures over all of it.
     - softstart ``ishunt_ua`` and ``pg_max_v``, slow part
   * - R2
     - At +10 dBm the store charges at up to 10 V/us, and the fast attack was sized for 1.5 V/us. No row judged
       the cold-start peak.
     - high
     - The clamp bench folds the cold-start peak into ``vout_max``; the fast attack is sized for 10 V/us, and
       acts only near regulation so that it does not throttle a fast start far below it.
     - clamp ``vout_max`` at every corner with mismatch
   * - R3
     - When the field is lost with the load running, the domain falls at about 97 mV/us, so after 0.5 us of
       delay it is below 1.62 V with power-good still high.
     - high
     - A falling delay of about 0.2 us, and a powerup part that cuts the field with power-good high at the
       lowest trimmed threshold. The shunt must let go at once when the field goes (two units of tail in the
       limiter's first stage), and the limiter tap's bypass must match the string's ratio, since a tap left high
       by a fast start holds the comparator's tap high for 10 us.
     - powerup ``window_margin_mv``, part from an empty store with the field cut
   * - R4
     - The -10 dBm start-up benches could pass with the domain stalled below 1.6 V or power-good never rising.
     - medium
     - softstart prints its figures only if the domain passes 1.6 V in both parts; powerup prints its margin only
       if each part shows its rising and falling power-good edges.
     - softstart and powerup

Findings from simulating the first cut
--------------------------------------

The first-cut netlists were simulated block by block, which showed six more faults (F12 to F17).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F12
     - The board's L-match is a DC path between RFP and RFN, so with no field both lines sat at half the domain
       and all four bridge devices conducted: 85 uA at 1.8 V (tt). At -10 dBm with no load the domain settled
       near 1.57 V, below the rising threshold.
     - high
     - The bridge draws at most 0.3 uA at 1.8 V with no field and the domain passes 1.80 V at -10 dBm with no
       load; the match stays a DC path in every bench.
     - iq ``i_bridge_ua`` (the project's row ``bridge_current``); powerup, part at -10 dBm (power-good rises) and part
       with the field cut. Met: 0.217 uA at 1.8 V at tt, 0.152 uA at ss (1.62 V) and 0.655 uA at ff (1.95 V) printed;
       power-good rises in the -10 dBm part at every corner (signoff sim of iq and powerup, extracted core).
   * - F13
     - The limiter's supply lockout had a node with no DC path, so it never released and the limiter never
       turned on.
     - high
     - A detector whose diodes conduct, released between 1.0 and 1.6 V at every corner.
     - softstart ``shunt_gate_max_*_v`` over the whole rise; clamp at every corner. Met: the lockout releases at
       1.29, 1.51 and 1.11 V (tt, ss, ff).
   * - F14
     - At +10 dBm the pumped PMOS gates swung to 3.8 V with the domain held at 1.885 V, 4.3 V across a 1.8 V
       oxide.
     - high
     - Every 1.8 V device within 2.1 V peak on every terminal pair at +10 dBm.
     - clamp ``v_rf_max`` and ``v_ox_max`` over every terminal pair of the core's devices (the project's row
       ``oxide_stress``). Open: 3.43, 3.39 and 3.40 V (tt, ss, ff, extracted core) with three attempts recorded
       in the design-failure notes.
   * - F15
     - nfet_01v8 at w=0.42 l=20 falls in a model bin whose ss parameters are invalid, which stopped every ss run.
     - high
     - Only geometries that solve at ss, tt and ff.
     - the ss runs of every bench. Met: every bench runs at ss.
   * - F16
     - The SENSE branch drew 2.85 uA at 1.8 V (tt) against its 0.6 uA budget.
     - medium
     - A branch within 0.6 uA at 1.8 V.
     - iq ``idd_ua`` at tt. Met: 2.90 uA, of it the SENSE divider 0.11 uA.
   * - F17
     - softstart read a shunt device that the limiter does not have, so its shunt current was never formed.
     - medium
     - The bench reads the limiter's shunt ``xsh``; a missing vector stops the run, so no figure is printed.
     - softstart at tt. Met: it reads ``xsh`` at every corner.

Note that TAPC carries a 110 fF MIM lead capacitor from the domain, which speeds the comparator's falling response at
ss -40 C. It is not a divider of the tap's ratio, and TAPC's capacitance stays at 0.254 pF, within its 0.3 pF.

Findings from the corners, layout and model work
------------------------------------------------

The landed netlists, the whole sign-off run of that work and its design-failure notes were read again, and one
reviewer broke the first draft of the plan's fixes with scratch runs of the schematic core at +10 dBm (F18 to F23).
Runs of the landed benches at conditions the rows do not name found five more (F24 to F28).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F18
     - PCE was still rising when the output passed 1.95 V (64.0 % at -6 dBm, tt, extracted core), so the
       reduction found no upper edge and gave 0x for a band of about 4x.
     - high
     - The 0.9 level comes from the highest PCE of every point, those past the rating included. The band about
       the best rated point is closed by its crossing or by the rating, whichever is lower, and an empty band
       gives 0 with ``range_top = none``. The sweep runs on until PCE is a point below its best or the output
       passes 2.4 V, in steps of at most 1 dB in the band. Runs from false operating points of the sense string
       are refused and remade.
     - tests/test_pce_reduce.py and tests/test_pce_sweep.py on the cases in tests/cases/ (band closed by the
       rating, peak past the rating, empty band, wobble, the recorded tt sweep); pce ``range_x`` and
       ``range_top`` at tt. Met: the band runs on past the 1.95 V rating (3.80x printed, closed at the rating;
       signoff sim, tt, extracted core, 532 s).
   * - F19
     - At +10 dBm the bridge's oxides see 3.4 V, and nothing driven from the domain can prevent it.
     - high
     - A swing limit of the bridge's own, pumped gates bounded actively, thick oxides where a thin one cannot
       hold 2.1 V.
     - clamp ``v_ox_max`` (row oxide_stress). Open: 3.43 V tt, 3.39 V ss, 3.40 V ff (whole run of 268805c,
       extracted core). Three cuts of the swing limit ran on scratch copies of the schematic core and none went
       into the macro (design-failure notes). A threshold made of device thresholds moved the crest limit from
       about 1.8 V (ff) to 2.5 V (ss). Referred to VREF, with a native NMOS pair, the best cut gave 2.12 V at tt
       (detector diodes, cold start), 2.41 V at ss (MP1) and stayed within the ratings at ff with power-good
       low. The detector's own drop and the bridge nodes' dip below ground are what remain.
   * - F20
     - Two thresholds act on one shunt gate, so the clamp leaves its window over mismatch (1.677 and 2.014 V at
       ss).
     - high
     - One amplifier at one set point once the swing limit takes the fast part, and a loop plant fitted from
       core transients.
     - clamp rows with eight samples at every corner; loop ``pm_deg``. Open. A one-amplifier limiter on a
       scratch copy met the loop margin (worst 64.0 deg, ff), softstart and iq, and cut the twelve-seed spread
       of the regulated domain at ss -40 C from 47 to 11.5 mV, but its gate slews 32 mV/us, so on the present
       bridge the +10 dBm start ran to 3.27 V and powerup failed. It waits for the swing limit.
   * - F21
     - The power-good falling edge had no budget left at ff. Power-good fell at 1.621 V on a nominal part, and the
       plan's own budget gave 1.617 V.
     - high
     - A falling delay of at most 0.1 us at ff with a hysteresis of 65 to 75 mV. The trim bench ramps each
       trimmed part down at 140 mV/us and prints ``vdd_pg_fall``.
     - trim ``vdd_pg_fall`` over corners, temperatures and samples (the project's row ``vdd_pg_fall``, at least
       1.62 V). Nominal parts: 1.6687 V tt, 1.6583 V ss -40 C, 1.6676 V and 0.085 us at ff 85 C, hysteresis
       69.9 to 70.2 mV (signoff sim of the trim bench, schematic).
   * - F22
     - The whole CI took 66.7 minutes against the 30 it aims at.
     - medium
     - Run lengths, windows, steps and solvers tested against the figures they serve, each change recorded at
       every corner.
     - the step records and the table of seconds in the corners and crossings page.
   * - F23
     - The PCE sweep and the model bench built their decks as Python strings.
     - low
     - Plain decks in benches/ with ``.param`` lines that the scripts fill. The sens search was moved the
       same way.
     - benches/pce.spice, benches/sens.spice, benches/model_rect.spice, benches/model_blocks.spice,
       benches/model_limiter.spice and benches/model_macro.spice; the fillers' tests.
   * - F24
     - The trim bench failed in any checkout whose path held a capital letter, because ngspice lowercased the
       path of the compiled logic.
     - high
     - The deck names the file relative to the run folder.
     - ``make trim CODE=auto`` from a copy under /tmp/CapTest: code 8, 1.7547 V, 75.97 mV at tt. The whole CI is
       run from a clone under a path with a capital letter.
   * - F25
     - The sens bench printed no output where its two secant steps did not settle (500 kOhm at tt, a detuned
       match).
     - high
     - A search that brackets the zero of the store current, accepts the limiter's hold and is limited by count.
     - tests/test_sens_search.py; sens at tt into 500 kOhm (1.8897 V, held by the limiter) and 50 kOhm
       (1.2059 V), extracted core.
   * - F26
     - The match is tuned on a cliff, and nothing stated its tolerance.
     - medium
     - The datasheet gives the -10 dBm output against the port capacitance and the carrier, and the sensitivity
       at each corner.
     - ``make match-tolerance`` and ``make model-sensitivity`` with one sens run at each corner, outside CI. 1.0 V
       is kept from -6.9 % to beyond +10 % of the port capacitance and from 869 to beyond 940 MHz (tt); the
       sensitivity is -12.59, -12.65 and -12.43 dBm (model, tt, ss, ff).
   * - F27
     - Single runs sat near signoff's 30-minute limit (sens 20 to 28 minutes and the ss PCE sweep 29.7 minutes in
       a loaded run).
     - high
     - Every single run about 10 minutes on an idle machine.
     - the table of seconds in the corners and crossings page. On a shared machine: sens 220 s, pce 532 s (tt)
       and 493 s (ss), model 379 s, powerup 547 s, clamp 399 s (tt).
   * - F28
     - The adaptive bias costs efficiency at low domain voltage, since SENSE holds a fixed 0.93 of the domain.
     - medium
     - SENSE near 0 below about 1.1 V and rising above it.
     - pce at tt (range and stretch rows). Met: the stretch is met as the specification words the range; the band
       runs on past the 1.95 V rating (3.80x printed, closed at the rating).
