# isarectifier

isarectifier is a 900 MHz RF-to-DC harvester macro on SKY130 for a batteryless microcontroller, at transistor
level. A differential, fully cross-coupled rectifier with pumping capacitors and adaptive PMOS gate bias charges a
200 pF MIM store. A shunt limiter holds the domain within 1.62 to 1.95 V, and a power-good comparator with
trimmed, ratio-set hysteresis enables the microcontroller.

```
 50 ohm source ── L-match (Q = 40, off-core) ── RFP/RFN
   isar_rect ──► VDD ◄── isar_store (200 pF)
   isar_sense (trim T0..T3, HYST) ─ TAPL ─► isar_limiter (shunt, LIMEN)
                                  ─ TAPC ─► isar_pgcomp ─► PG
   isar_trim (SystemVerilog SAR, not built yet)
```

## Results

No row of the specification has a figure yet: the blocks are first cuts still being brought up, and every row
stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| every row | the specification's | none yet | not run |

## Use

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 PIN=-10` | one steady-state transient of the whole macro (sens bench) |
| `make pce SWEEP=-20:10:1` | PCE against input power |
| `make trim CODE=auto` | the trim search bench |
| `make layout`, `make model` | not built yet: they say so and exit non-zero |
| `make test` | the project's own tests, then `signoff run`, then the open-item list |

`signoff` is a tool the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Design review

The findings and their coverage are in doc/design_review.rst. None of the runs that answer them has been made yet.
