# Design failures

Each entry gives what failed, the cause and the fix, with the run that showed it.

## Store capacitance 100 times low

The first store deck charged at 1.8 nA per V/s instead of 200 pF (iq bench scratch run at tt, 1.8 V ramp in 1 ns:
3.3 mA instead of 360 mA). The kit's cap_mim_m3_1 takes `mult` only into its mismatch term, so 111 units with
`mult=111` simulated as one. The store now uses `m=111` on the kit instance, which multiplies (363 mA, 202 pF at tt).

## MOSFETs as M lines

The kit's combined library defines each MOSFET as a subcircuit, so an M line naming it fails. Every transistor,
the board's switch and mirror included, is an X instance.
