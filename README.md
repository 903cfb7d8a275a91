# isarectifier

isarectifier is a 900 MHz RF-to-DC harvester macro on SKY130 for a batteryless microcontroller, designed at
transistor level in hand-written SPICE. A differential, fully cross-coupled rectifier charges a 200 pF MIM store.
The PMOS gates of the bridge are decoupled by pumping capacitors and biased adaptively by two feedback NMOS from a
SENSE divider of the domain, which cuts reverse conduction at a high domain without costing sensitivity. A shunt
limiter holds the domain within 1.62 to 1.95 V, and a power-good comparator with trimmed, ratio-set hysteresis
enables the microcontroller. The main figure is 1.0 V held across 100 kOhm from -10 dBm of available power.

```
 50 ohm source ── L-match (255 nH, 80 fF, inductor Q = 40, off-core) ── RFP/RFN
   isar_rect (1 pF series port capacitors, latched bridge, pumped PMOS gates,
              MN5/MN6 from SENSE) ──► VDD ◄── isar_store (200 pF)
   isar_sense (trim T0..T3, HYST) ─ TAPL ─► isar_limiter (OTA, fast path, shunt, lockout, LIMEN)
                                  ─ TAPC ─► isar_pgcomp (lockout, TEST) ─► PG ─► microcontroller enable
   rtl/isar_trim.sv: 4-bit SAR that sets T0..T3 in test mode, fuses in mission mode
```

## Results

Figures on the schematic (the rectifier core is drawn and signed off alone, but the macro's benches simulate its schematic; tt 27 C, ss -40 C, ff 85 C). Rows marked "whole run" come from
one `signoff run signoff/isarectifier.toml` with the mismatch samples the row names; rows marked "signoff sim"
come from `signoff sim` of the bench alone at each corner, without mismatch samples, after the limiter's fourth
form (doc/failures.rst). Worst figure over the corners the row names.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Output into 100 kOhm at -10 dBm | >= 1.0 V | 1.371 V (1.536 tt, 1.513 ss) (signoff sim) | ff | met, schematic |
| Peak PCE into 30 kOhm, limiter off | >= 30% | 61.7% (63.0 tt, 63.3 ff) (signoff sim) | ss | met, schematic |
| PCE range at >= 0.9 of peak | >= 3.5x (stretch 4.5x) | 0x: upper edge not reached within 1.95 V (signoff sim) | tt | open, schematic |
| Output at +10 dBm, no load | 1.82 to 1.95 V | 1.835 to 1.964 V nominal (signoff sim); with 8 samples at ss 1.660 V low and 2.011 V high | ss | open, schematic |
| Limiter phase margin, 10 uA to 2 mA | >= 50 deg | 60.9 deg (signoff sim) | tt, 1 mA | met, schematic |
| Rising power-good threshold after trim | 1.72 to 1.78 V | 1.745 to 1.756 V over 72 runs (whole run) | tt -40 C | met, schematic |
| Hysteresis | 60 to 140 mV | 73.0 to 77.1 mV over 72 runs (whole run) | tt 85 C | met, schematic |
| Quiescent current at 1.8 V | <= 4 uA | 2.90 uA, of it the bridge with the match 0.22 uA (signoff sim) | tt | met, schematic |
| Window margin with power-good high, typical | >= 0 mV | 6.3 mV (signoff sim) | tt | met, schematic |
| Window margin with power-good high | >= 0 mV | 6.3 mV tt, 7.8 mV ss; no figure at ff, where the -10 dBm cycle never reaches power-good (signoff sim) | ff | open, schematic |
| Shunt current from 1.0 to 1.6 V | <= 1 uA | 0.011 uA in the slow rise from 0 V (signoff sim) | ss | met, schematic |
| Power-good level from 1.0 to 1.6 V | <= 0.3 V | 0.091 V (signoff sim) | ff | met, schematic |
| Drawn core alone, -10 dBm into 100 kOhm (isar_rect configuration) | >= 1.0 V | 1.5825 V, extracted (`make layout`) | ff | met, extracted |
| Model, trim logic, flow | see the specification | not built yet | | open |

Every open row stands in `signoff/pending` with its figure. The whole run is the sign-off run of commit 88ceeb8
(extracted core in the benches; the trim bench does not simulate the rectifier, so its rows hold for this tree):
3487 s for the rows on 8 cores, and 33 s for the planted fault (the limiter's nulling resistor a tenth of its
length, caught by the phase-margin row). The whole CI was not run on this tree.

## Layout

The rectifier core is drawn by a klayout.db script (layout/isar_rect.py), 127.0 x 130.35 um. The bridge devices are
interdigitated about the RFP/RFN axis, the port and pumping capacitors are mirrored, and the four xhigh_po
resistors lie as 50 um segments in a bank below. The picture is made by `make layout-plot`.

![drawn rectifier core](doc/isar_rect_layout.png)

## Use

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 PIN=-10` | one steady-state transient of the whole macro into 100 kOhm (sens bench) |
| `make pce SWEEP=-20:10:1` | PCE against input power into 30 kOhm, limiter disabled |
| `make trim CODE=auto` | the trim search bench (or `CODE=0..15` to force a code) |
| `make layout` | draws the rectifier core (layout/isar_rect.py), extracts it, merges the inner resistor segments (tools/merge_resistors.py) and runs `signoff run signoff/isar_rect.toml`: DRC, LVS and the core's own bench |
| `make layout-plot` | redraws doc/isar_rect_layout.png from the GDS |
| `make model` | not built yet: says so and exits non-zero |
| `make test` | the project's own tests, then `make layout` (the core's configuration), `signoff run` on the macro's configuration, and the open-item list |

`make sim` and `make test` do all the set-up on a fresh machine; `.ci/run` installs the system packages and calls
`make test`. Each target checks its variables before anything runs, so a bad corner, power, sweep or code stops
with an error and writes nothing.

`signoff` is a tool the project needs: it runs every bench at every corner the specification names, with the
mismatch samples where matching matters, and judges each figure against the locked limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, stand in
`signoff/pending` with their figures, and `make test` prints that list.

## Design review

| Finding | Failing case, in short | Answered by | Status |
|---|---|---|---|
| F1 | a 0 dBm cold start outruns a slow limiter | powerup `window_margin_mv` (upper side), clamp `vdd_peak_start` | 0 dBm start peaks at 1.889 V (tt) and 1.884 V (ss) in powerup; +10 dBm cold-start peak 1.922 V tt, 1.964 V ss, 1.871 V ff (signoff sim); open at ss with mismatch |
| F2 | the trim search decides on a stale power-good | trim `code` against `vth_untrimmed`; three clocks a bit in rtl/isar_trim.sv | three clocks a bit; code against untrimmed threshold in 72 trim runs |
| F3 | an inverted microcontroller enable loads the empty store | powerup `iload_before_ua`, `iload_on_ua` (NMOS low-side switch) | met: 0.003 uA before power-good, 17.7 uA after (tt) |
| F4 | the first power-good uses fuses that power-good holds off | fuses tied from t = 0 in powerup, softstart, sens, clamp, iq | tied in every deck |
| F5 | a loose settling check lets the store feed the load | sens `store_pct`, tests/test_steady_state.py (a settling store is refused) | met: store 0.7% of the load current or less in sens |
| F6 | overstressed points set the PCE peak | pce reduction on rated points only; tests/test_pce_reduce.py | met by the reduction and its tests |
| F7 | the microcontroller runs below 1.62 V in intermittent operation | powerup `window_margin_mv` (lower side) | -10 dBm cycle 55.1 mV (tt), 59.4 mV (ss); no edge at ff |
| F8 | the loop bench cannot make the 2 kOhm case | loop bench Thevenin feeds and `ishunt_dc` | met: ishunt_dc within 0.1% at every corner |
| F9 | bridge devices above their rating at +10 dBm | clamp and pce `v_rf_max` | open: 2.06 V in pce, 2.93 V in clamp |
| F10 | no total CI budget | `run_s` of every bench | every bench prints run_s; whole run about 40 min on 8 cores |
| F11 | the string's capacitance in the limiter loop | loop `pm_deg` at every corner with the string's MIM divider | met: 60.9 to 78.3 deg at every corner (signoff sim) |
| F12 | the bridge conducts through the match with no field | iq `i_bridge_ua`; powerup part at -10 dBm | open: bridge 0.22 uA at 1.8 V (tt, iq bench) against 0.3 uA, but 0.51 uA at ff in a scratch run; the -10 dBm cycle shows power-good at tt and ss |
| F13 | the limiter's lockout never releases | softstart `shunt_gate_max_*_v`, clamp | met: lockout releases at 1.29, 1.51, 1.11 V (tt, ss, ff) |
| F14 | pumped gates overstressed at +10 dBm | clamp `v_ox_max` | open: 3.58 to 3.62 V in the nominal clamp runs |
| F15 | an invalid ss model bin stops every ss run | the ss runs of every bench; an operating point of every geometry at ss, tt, ff | met: every bench ran at ss |
| F16 | the SENSE branch breaks the quiescent-current row | iq `idd_ua` | met: SENSE divider 0.11 uA of its 0.6 uA, iq 2.90 uA (signoff sim, tt) |
| F17 | softstart reads a shunt that does not exist | softstart at tt | met: softstart reads xsh |
| R1 | shunt and power-good on during a slow start | softstart slow part from 0 V | met: at most 0.011 uA in the shunt and 0.091 V on power-good at every corner (signoff sim) |
| R2 | fast attack too slow for +10 dBm | clamp `vout_max` with the cold-start peak | open: met nominal at tt and ff, 1.964 V at ss, and up to 2.011 V over the ss samples |
| R3 | a lost field takes the domain below 1.62 V before power-good falls | powerup part with the field cut at code 4 | power-good falls at 1.626 V (tt), 1.628 V (ss), 1.621 V (ff) |
| R4 | start-up benches pass without reaching 1.6 V or power-good edges | softstart and powerup print only with the rise and both edges | met: both benches printed no figure without the rise and the edges |

The findings are kept with their failing cases in doc/design_review.rst, and design failures met on the way, with
their causes and fixes, in doc/failures.rst.
