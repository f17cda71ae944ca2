# saplow_clkgen: non-overlapping clock generator (notes)

Files: `ip/clkgen.spice` (the block), `benches/clkgen.sp` + `.py` (timing and current at
40 MS/s), `benches/clk_latch.sp` + `.py` (TRK and NR_EN toggled near CLK's edges; its
`[[bench]]` entry is appended to `signoff/saplow.toml`).

## Circuit

- One contention-free level shifter per input (current-mirror type). Rising: MN1 pulls
  the diode MP1, the mirror MP2 (1:4) charges Y with MN2 off; once Y has flipped, MNA
  (gate YB) cuts the mirror's current, so there is no static current, and a weak keeper
  (W/L 0.5u/4u) holds Y. Falling: MN2 pulls Y against the keeper only (MP2's gate is
  back at VDD through the diode and RX). Sized at ss, -40 C, DVDD 1.08 V, VDD 3.6 V:
  there the hv NMOS gives ~240 uA per 10 um at Vgs = 1.08 V, the PMOS ~2 mA per 10 um
  at 3.6 V, so a cross-coupled shifter would need ~10x NMOS; this one needs none.
- CLK shifter -> taps CA, CB (4 inverters later), CC (2 more). REQ = CB & TRK_L. The
  TRK latch is transparent only while CA and CC are both low, a window inside CB low,
  so TRK_L never changes while CB is high.
- The NR_EN latch is transparent only while PH2 is high (see failure 3).
- Non-overlap: A = NOR(!REQ, PH2'), B = NOR(REQ, PH1') with PH1', PH2' the loaded
  outputs through 10k of rppd, so each phase waits for the other's real line.
- ph1e lead and ph1r width from rppd-C delays driven by AB = !A: AD (R 21.5u/0.5u,
  C 5u x 5u) and AR (R 101u/0.5u, C 7.3u x 7.3u, recharged by a reset PMOS while A is
  low). PH1 = AD, PH1E = A2 & AD, PH1R = A2 & AD & !(NR_L & AR), PH2 = B; A2 is AB
  through 7 inverters, so the lead is R*C less a few inverters: the inverters' share
  is slightly negative and offsets part of the kit's R*C spread.
- Drivers: NAND -> 3 stages (x1/16, x1/4, x1) for the phase, 2 stages (x1/4, x1) for
  the complement; final NMOS widths wf1 = 36u (PH1/PH1B), wf2 = 32u (PH2/PH2B), 8u for
  PH1E and PH1R, PMOS 3x. wf1 and wf2 are parameters of `saplow_clkgen`.
- Bench loads (estimates until the core is final): PH1/PH1B 300 fF, PH1E/PH1EB and
  PH1R/PH1RB 60 fF, PH2/PH2B 250 fF.

## Figures (bench clkgen, schematic of saplow_clkgen, `signoff sim`)

| Figure | tt | ss_cold, VDD 3.6, DVDD 1.08 | ff_cold at 85 C, VDD 3.0, DVDD 1.32 | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|---|---|
| t_delay_ns | 3.61 | 3.68 | 3.73 | 4.89 | 4.03 | 2.74 | - |
| duty_ph1 | 0.467 | 0.486 | 0.459 | 0.463 | 0.480 | 0.472 | ph1 ~12 ns |
| t_gap_min_ns | 0.761 | 0.748 | 0.800 | 0.981 | 0.831 | 0.604 | >= 0.3 |
| t_lead_ns | 0.394 | 0.460 | 0.330 | 0.474 | 0.454 | 0.323 | 0.3-0.5 |
| t_ph1r_ns | 3.15 | 3.73 | 2.62 | 3.81 | 3.87 | 2.55 | 2.5-4 |
| t_ph1r_end_ns | 8.26 | 8.08 | 8.68 | 7.45 | 7.80 | 9.02 | >= 4 tau = 6.4 |
| t_edge_max_ps | 106 | 104 | 116 | 144 | 112 | 80 | <= 150 |
| clk_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| i_vdd_ua | 801 | 868 | 749 | 678 | 664 | 955 | - |

Runs: `signoff sim signoff/saplow.toml clkgen clk_latch --corner tt -j 2`;
`signoff sim signoff/saplow.toml clkgen --corner ss_cold --at vdd=3.6 --at dvdd=1.08`;
`signoff sim signoff/saplow.toml clkgen --corner ff_cold --at vdd=3.0 --at dvdd=1.32 --at temp=85`;
`signoff sim signoff/saplow.toml clkgen --corner ss_hot`;
`signoff sim signoff/saplow.toml clkgen --corner ss_cold,ff_cold -j 2`.
i_dvdd_ua is 1.0-1.4 uA everywhere.

clk_latch: runt_count = 0 at tt (n_ph1 = 14 of 18 periods, n_ph1r_long = 4), and at
ss_hot, ss_cold, ff_cold (n_ph1 = 13, 16, 14: a TRK change 10-50 ps before CLK rises
lands on either side of the latch's closing, whole pulses either way). The three corner
runs used AR's resistor at 101u (now 98.5u, which touches no latch timing).

The spread of the lead and of ph1r over corners is that of the kit's R*C (bcs 0.81 to
wcs 1.21): ph1r keeps ~0.05 ns (ff_cold) and ~0.13 ns (ss_cold) inside 2.5-4 ns, the
lead ~0.02 ns inside 0.3-0.5 ns at ff_cold and ss_hot.

Lever measured (scratch ngspice, tt, same deck and post, `saplow_clkgen wf1=16u
wf2=14u`, i.e. PH1/PH2 drivers at less than half): i_vdd_ua 617 (-185 uA, -0.61 mW),
t_edge_max_ps 161 (PH1/PH2 only; PH1E and PH1R unchanged), every other figure within
0.1 ns of the default.

## Design failures (cause and fix)

1. Operating point: ngspice's first Newton from all-zero diverged to NaN on this many
   gain stages (ff, -40 C and other corners, chaotically with small netlist changes) and
   every later attempt (gmin stepping, source stepping, transient op) started from the
   NaN. Fix: `.options noopiter` in both benches (straight to gmin stepping: converges
   at all six corner and crossing cases tried), and ~100k rppd pulls on A (to VSS) and B
   (to VDD) that put the non-overlap pair in its hold state (~30 uA). Whole-circuit
   benches that include this block may meet the same failure: `noopiter` in the
   configuration's `[spice] options` would cover them (the lead's file).
2. Runt on PH1R: with NR_EN latched in the CLK window, NR_EN falling as CLK fell let
   PH1R re-open for 0.17 ns at the end of ph1 (A2 and AD fall well after CB). Fix: the
   NR_EN latch is transparent only while PH2 is high.
3. ph1r 0.4 ns longer after a period without track (the AR capacitor, RC ~4 ns, was only
   ~93% recharged after a normal hold): fix, a reset PMOS recharges it while A is low.
4. Complement edges at 153 ps: the 2-stage complement path had a fanout-8 pre-driver;
   now fanout 4.
5. The ph1e lead from a 4-inverter rppd-C cell was 0.83 ns and inverter-dominated; now
   the RC node is driven by AB and the early path has matching inverters.
6. ph1r at ss_cold 3.98 ns (limit 4) once the reset made each delay start full: AR's
   rppd shortened from 101u to 98.5u, centring 2.55-3.87 ns.

## Unmet or open

- Supply current: 0.80 mA at tt (2.6 mW; the whole-circuit power bench at tt showed
  2.75 mW for an earlier cut, total 10.76 mW against the 10 mW row) with the estimated loads, against the
  architecture's clock budget of 1.0 mW. The loads alone take C*V^2*f = 1.34 pF *
  3.3^2 * 40 MHz = 0.58 mW; drivers that make <= 150 ps edges have a final-stage gate
  plus drain about as large as the load, so ~1.2 mW is the floor at these edges, plus
  the logic. The budget is wrong at 150 ps edges. The lever is wf1/wf2: S_IN (PH1) opens
  after the sampling edge (PH1E) and S_FL (PH2) only starts the hold, so their edges
  need not be 150 ps; only PH1E's edge sets the sampling instant.
- The phases are not yet loaded by ip/core.spice: the loads are bench estimates.
- No layout.
