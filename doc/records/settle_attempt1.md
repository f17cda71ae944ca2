# Hold settling from CLK's fall, attempt 1 of 3: the clock generator's latency

The settling row asks that a full-scale step settle to 0.1% within 10 ns of the hold
edge, at every corner, on the schematic. The hold edge is CLK's fall at the pin (50%),
so the time counts the clock generator's delay to ph2 as well as the hold loop's
settling. The settle bench: the whole circuit (benches/th_fixture.spice), the input
stepped from -FS to +FS before the track phase, so that the held output steps from
S_OR's zero to +1 V; settled means within 1 mV of the held value.

Runs: `signoff sim signoff/saplow.toml settle --corner C` and
`signoff sim signoff/saplow.toml clkgen --corner C` (schematic). Figures marked
"before" are the settle bench on commit 80ab88c, the first commit that times the step
from CLK's fall.

## What limits it

Before this attempt ph2 rose 3.1 ns (ff_cold) to 6.0 ns (ss_hot) after CLK's fall. The
CLK edge crossed the level shifter, its two output buffers, six inverters to the tap
CB, the request NAND, REQ's rppd-C delay (which delays both of REQ's edges), the
non-overlap NOR, seven inverters of the early path A2, the phase gate and the driver,
and only then PH1's line and B's NOR. The hold then took 6.7 to 8.5 ns.

## The attempt

- Change (committed): the sampling edge leaves from the CLK level shifter's own node Y:
  PH1E = Y & A, PH1 = YD & A, with YD an rppd-C delay of Y for the ph1e lead; the
  request is REQB = !((Y | YD) & TRK_L); REQ falls with REQB's rise (so the hold starts
  without a delay) and rises an rppd-C delay after REQB's fall (so ph2 still ends after
  CLK's rise); the early path and its seven inverters are gone; B's NOR and PH2's line
  are two gates from B; the non-overlap resistors are shorter (12u and 6u of rppd).
  The CLK shifter's input inverter drives MN2's gate: 20u of PMOS against 16u of MN2.
- Why: to take every gate off the path from CLK's fall to ph2's rise that the
  non-overlap and the lead do not need.
- Figures, settle bench, schematic (the OTA as in 80ab88c):

  | Corner | Before: settled | After: CLK's fall to ph1e | After: to ph2 | After: settled |
  |---|---|---|---|---|
  | tt | 11.32 ns | 0.91 ns | 1.97 ns | 8.87 ns |
  | ss_hot | 14.07 ns | 1.45 ns | 2.83 ns | 10.88 ns |
  | ss_cold | 13.66 ns | 1.39 ns | 2.56 ns | 11.02 ns |
  | ff_cold | 9.85 ns | 0.61 ns | 1.45 ns | 8.05 ns |

  The first cut had the shifter's input inverter at 5u of PMOS against 32u of MN2:
  ph1e fell 2.65 ns and ph2 rose 3.81 ns after CLK at ss_cold (clkgen bench). Y's fall
  couples back through MN2's gate-drain capacitance into its gate, which a 5u PMOS at
  DVDD 1.08 V holds poorly.
- Every clkgen row stays met at the four corners and both supply pairs: gap 0.380 ns
  (ff_cold), lead 0.334 ns (ff_cold at VDD 3.6 V, DVDD 1.08 V), ph1r 2.59 to 3.89 ns,
  ph1r's end 6.57 ns before the sampling edge at ss_hot (row 6.4 ns).
- What limits it now: the hold loop. From ph2's rise the step takes 6.9 ns at tt and
  8.0 to 8.5 ns at the slow corners, so the row stays missed by 0.9 to 1.0 ns at ss_hot
  and ss_cold.
