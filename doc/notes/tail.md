# The preamp tail switched off in hold

Blocks: `ip/preamp.spice` (the switches), `ip/bias.spice` (branch T), `ip/clkgen.spice`
(saplow_clkgen_tail, a section of its own), `ip/th.spice` (the new lines and their wire
loads). Figures: the power bench (`benches/power.sp/.py`) and the clkgen bench
(`benches/clkgen.sp/.py`). Every figure is from the schematic, `signoff sim
signoff/saplow.toml BENCH --corner C --samples 0`, unless it names another run.

## Why

The preamp is needed only in track. Its 1.0 mA tail off through most of the hold saves
~1.2 mW at tt. On the old lines it could not be switched: VBN fed the preamp's tail and
the OTA's first-stage tail, VBNC the preamp's cascode and the bank's branch P, and a
tail cut with its gates on the lines pulled ~80 fC from VBN and left the OTA's tail
35-40% low through the hold (design review, third section, R8).

## How

- **Own bias unit.** Branch T of saplow_bias: a PMOS unit from VBP/VBPC (25 uA) into an
  NMOS unit reference built as branch N (R_T 17 k between the cascode gate VBTC and the
  unit gate VBT), with a 2u/0.45u replica of the tail's source switch, gate at VDD,
  under the unit. VBT and VBTC have their own 0.5 pF cap_cmim each, their own PD
  pull-downs (2u: they fight no current) and 25 fF of estimated wire each in th.spice.
  VBN and VBNC now feed only the OTA and branch P.
- **Switches in the preamp** (saplow_preamp, so in saplow_core): XMSG and XMSGC, 1u/0.45u
  NMOS between VBT, VBTC and the tail's gates (TG, TGC), gate PTG; XMS, 80u/0.45u (8
  fingers) NMOS between the tail units' sources (TAILS) and VSS, gate PTS, ~15 mV at
  1 mA, copied 1/40 in branch T so the tail keeps its current.
- **Order.** Off: PTG falls (gates isolated, they keep their charge), then PTS (source
  cut). On: PTS rises (source back, the gates still at their held voltage), then PTG
  (gates rejoin their lines, which then see only the switches' injection).
- **Timing** (saplow_clkgen_tail): off from B's rise (the non-overlap node that makes
  PH2, so after ph1e's and ph1's fall) to the next CLK rise (CB). PTG = ON & OND,
  PTS = ON | OND, with OND a skewed copy of ON (falls ~0.1 ns, rises ~0.6 ns after it).
  The on edge comes from CB through the latch QT or from B's fall, whichever is first;
  a skewed inverter pair puts PTS's rise ~0.7 ns after the read (0.1 ns before PH2
  leaves 90%).
- **Long holds.** QT latches !B while CB is high, so in every period of a long hold
  after the first (B high through CLK high) the tail stays on. The first period stays
  on too when TRK is already low at the hold's start (TRKT from TRKHB, the TRK level
  shifter's spare output; the control logic launches TRK on CLK's fall, ~1.4 ns ahead
  of B's rise). So a single-shot hold keeps the tail on throughout, and S_FB never sits
  with ~1 V across it for more than one period (review R13).

## Figures

FIGURES

## Design failures (cause and fix)

FAILURES

## Open

OPEN
