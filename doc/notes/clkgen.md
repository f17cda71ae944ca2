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
- The CLK shifter's node Y carries the sampling edge itself (CLK's fall pulls Y down
  through MN2, 16u, whose gate the DVDD inverter drives with 20u of PMOS); YD is Y
  through an rppd-C delay (rppd 4u/0.5u, C 5u x 5u, output inverter 1.5u/4.5u): the
  ph1e lead. Taps CB (6 inverters after the shifter's output) and CC (2 more) serve the
  tail section and the TRK latch's window.
- Request: REQB = !((Y | YD) & TRK_L), an OAI21: it falls as Y rises and rises once YD
  has fallen. REQ = !REQB & !REQB_late, REQB_late through an rppd-C delay (22u/0.5u,
  C 5u x 5u): REQ falls with REQB's rise, so the hold starts without a delay, and rises
  a delay after REQB's fall, so ph2 ends after CLK's rise (row hold_valid). The TRK
  latch is transparent only while Y and CC are both low, so TRK_L never changes while
  Y or YD is high.
- The NR_EN latch is transparent only while PH2 is high (see failure 3).
- Non-overlap: A = NOR(PH2', REQB), B = NOR(PH1', REQ) with PH1', PH2' the loaded
  outputs through rppd (12u and 6u of 0.5u), so each phase waits for the other's real
  line; the phase lines drive the PMOS at VDD. B's NOR 4u/24u, A's 1u/6u.
- Phases: PH1E = Y & A, PH1 = YD & A, PH1R = Y & A & !(NR_L & AR), PH2 = B. AR is A
  through an rppd-C delay (140u/0.5u, C 5u x 5u, recharged by a reset PMOS while A is
  low): the ph1r width.
- Drivers: NAND -> 3 stages (A1, A2, A3) for the phase, 2 stages (B1, B2) for the
  complement; each final sized for its own real load and edge, each pre-driver a
  quarter of the gate it drives (1:3 N:P). Finals (N/P): PH1 12u/8u, PH1B 6u/24u,
  PH1E 6u/18u, PH1EB 13u/39u, PH1R 6u/18u, PH1RB 12u/36u. PH2 and PH2B are each two
  gates from B: PH2 through 2u/6u and 6u/18u, PH2B through 4u/12u. PH1 and PH1B are
  skewed: the edge that opens S_IN (PH1 falling, PH1B rising) has the larger device;
  the edge that closes it is slow.
- Edges: PH1E/PH1EB and PH1R/PH1RB <= 170 ps at every corner; PH1/PH1B and PH2/PH2B
  relaxed to <= 1.2 ns (10-90%). Why: only PH1E/PH1EB sets the sample (S_FB opens
  first); S_IN's first turn-off comes after S_FB is fully open (figure t_order_ns > 0);
  PH1's fall stays <= 0.3 ns since the lead is measured on it; the non-overlap gaps are
  measured on the loaded lines (PH1/PH2 at 10%, PH1B/PH2B at 90%: t_gap_b_ns); S_FL's
  edge starts the hold and the whole-circuit settling row judges it.
- Logic at minimum size (0.5u/1.5u) where no load needs more: taps, window NOR, latch
  clocks, the request's delay inverter, the shifters' output buffers; the phase NANDs
  2u/3u (NAND3 3u/3u), the OAI21 2u/3u (PMOS stack 6u), REQ's NOR 2u/6u.
- Pulls RPA/RPB 400k (768u of rppd; were 100k, ~30 uA; now ~8 uA).
- Bench loads: the real core (`saplow_core` in benches/clkgen.sp and clk_latch.sp, from
  its own supply, inputs at 1.65 V through 50 Ohm, outputs at 1.65 V, X at 2.3 V
  through 100k, VBN/VBNC 0.97/1.38 V) plus the top's wire loads (cparasitic 40 fF on
  PH1, PH1B, PH2, PH2B; 30 fF on the others). The core does not make the bench slow
  (tt: ~1.6-2 min for clkgen, ~3 min for clk_latch).

## Figures (bench clkgen, schematic of saplow_clkgen, `signoff sim`)

Present cut, bench with the real core's loads (benches/clkgen.sp as now):

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold, VDD 3.6, DVDD 1.08 | ff_cold at 85 C, VDD 3.0, DVDD 1.32 | target |
|---|---|---|---|---|---|---|---|
| t_delay_ns | 4.049 | 5.548 | 4.5569 | 3.0329 | 4.1748 | 4.1466 | - |
| duty_ph1 | 0.4586 | 0.4476 | 0.4682 | 0.4674 | 0.4761 | 0.4505 | ph1 ~12 ns |
| t_gap_min_ns | 0.6321 | 0.8485 | 0.703 | 0.4775 | 0.619 | 0.6633 | >= 0.3 |
| t_lead_ns | 0.4069 | 0.4568 | 0.4552 | 0.3558 | 0.4994 | 0.311 | 0.3-0.5 |
| t_ph1r_ns | 3.11 | 3.6972 | 3.7672 | 2.5659 | 3.6335 | 2.6217 | 2.5-4 |
| t_ph1r_end_ns | 8.1414 | 7.3119 | 7.7068 | 8.8993 | 7.9701 | 8.5304 | >= 6.4 |
| t_edge_ph1e_ps | 99 | 136.2 | 107.3 | 73.2 | 101.8 | 111.6 | <= 150 |
| t_edge_ph1r_ps | 104.5 | 143.4 | 113.2 | 76.8 | 107.1 | 111.2 | <= 150 |
| t_edge_ph1_ps | 793.5 | 1109.8 | 793.8 | 587.7 | 672 | 1028.6 | <= 1200 |
| t_edge_ph2_ps | 478.6 | 661.2 | 506.8 | 354.7 | 459.8 | 559.4 | <= 1200 |
| t_gap_b_ns | 0.3641 | 0.4281 | 0.3549 | 0.3097 | 0.3606 | 0.3519 | > 0 |
| t_order_ns | 0.1759 | 0.1507 | 0.2134 | 0.1765 | 0.2572 | 0.0748 | > 0 |
| clk_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| i_vdd_ua | 498.63 | 434.33 | 425.58 | 575.03 | 533.65 | 470.41 | ~450 at tt |

Runs: `signoff sim signoff/saplow.toml clkgen --corner tt`, `... clkgen --corner ss_hot`,
`... --corner ss_cold`, `... --corner ff_cold` (each with `--out build/signoff/ck_final_CORNER`), `signoff sim signoff/saplow.toml clkgen --corner ss_cold --at vdd=3.6 --at dvdd=1.08`,
`signoff sim signoff/saplow.toml clkgen --corner ff_cold --at vdd=3.0 --at dvdd=1.32 --at temp=85`.
All six with the final sizes (AD 26.7u) and `rshunt=1e12` in the bench. The lead is
0.311 at the ff crossing and 0.4994 at the ss crossing: inside the window by 11 ps and
0.6 ps (failure 11). i_dvdd_ua is 1.0-1.4 uA.
clk_latch (real core loads, final sizes): runt_count = 0 at tt (n_ph1 = 14,
n_ph1r_long = 4; `signoff sim signoff/saplow.toml clk_latch --corner tt --out
build/signoff/ck_final_latch_tt`), and at ss_hot, ss_cold and ff_cold (n_ph1 = 14, 16,
14; `--corner CORNER --out build/signoff/ck_final_latch_CORNER`); not run at the two
crossings.

Whole circuit (`signoff sim signoff/saplow.toml power --corner tt --out
build/signoff/ck_final_power_tt`, final sizes): p_mw = 9.6653 (row: at most 10),
p_clkgen_mw = 1.6599 (503 uA); core 3.2462, OTA 4.6105, bias 0.1473 mW. The earlier
cut gave 10.76 mW with 2.75 mW in the clock generator.

Before (the earlier cut, wf1 = 36u, wf2 = 32u), at tt:
- bench capacitors (the old bench: 1.34 pF of estimates): i_vdd_ua 801.3, t_gap_min
  0.761, t_lead 0.394, t_ph1r 3.154, t_ph1r_end 8.260, t_edge_max 106 ps; clk_latch
  runt_count 0 (n_ph1 14, n_ph1r_long 4);
- real core loads (the new bench, `--out build/signoff/ck_before_real`): i_vdd_ua 861.3,
  t_gap_min 0.762, t_lead 0.401, t_ph1r 3.153, t_ph1r_end 8.279, edges PH1E 120 ps,
  PH1R 123 ps, PH1 184 ps, PH2 111 ps, t_gap_b 0.689, t_order 0.175.
Where the 861 uA went (scratch ngspice, tt, same deck with each driver and the CLK
shifter on its own supply): PH1/PH1B driver 296 uA, PH2/PH2B 204, PH1E/PH1EB 54,
PH1R/PH1RB 54, CLK shifter 26, all other logic 228 (pulls ~30). The real gate loads
draw less than C*V*f of their track-state capacitance (2.85 pF would be 375 uA): an
off switch's gate sees little more than overlap, so the core's lines took only ~60 uA
more than the bench's 1.34 pF of estimates. The same split of the present cut: PH1
~175, PH2 ~60, PH1E ~55, PH1R ~50, shifter 18, logic ~140 uA (scratch, interpolated
from the n1/n2 runs below, not run on the final cut).

Scratch runs on the way (ngspice on the signoff deck with the clock generator swapped,
tt unless said): n1 (drivers resized, taps at minimum) 537 uA, lead 0.392, ph1r 3.15;
n2 (logic at minimum, AR C 5u with R 210u, PH1/PH2 smaller) 497 uA, lead 0.33, ph1r
3.93, and at ss_hot lead 0.364, ph1r 4.66, PH1E 143 ps, PH1RB 155 ps; n3 (AD 26u, AR
169u, PH1E/PH1R/PH1RB up) 498 uA, lead 0.394, ph1r 2.92, ff_cold ph1r 2.41.

## Design failures (cause and fix)

1. Operating point: ngspice's first Newton from all-zero diverged to NaN on this many
   gain stages (ff, -40 C and other corners, chaotically with small netlist changes) and
   every later attempt (gmin stepping, source stepping, transient op) started from the
   NaN. Fix: `.options noopiter` in both benches (straight to gmin stepping: converges
   at all six corner and crossing cases tried), and ~100k rppd pulls on A (to VSS) and B
   (to VDD) that put the non-overlap pair in its hold state (~30 uA). Whole-circuit
   benches that include this block may meet the same failure: `noopiter` in the
   configuration's `[spice] options` would cover them. The whole-circuit fixture instead gives
   first guesses (.nodeset) for the bias lines, the phases and X (design notes).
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

7. ph1r 3.93 ns at tt (4.66 at ss_hot, limit 4) after AR's capacitor went from 7.3u to
   5u square with R scaled by the area ratio (98.5u to 210u): cap_cmim's perimeter term
   and the rppd's heads do not scale, so R*C grew ~25%. Fix: R from two runs (169u:
   2.92 ns; 210u: 3.93 ns) set to 178u (3.12 ns at tt).
8. Lead 0.33 ns at tt after the A2 chain, LD1/LD2 and the phase NANDs were halved and
   PH1's driver shrunk (PH1 falls later, but the PH1E NAND drives a larger B1). Fix:
   AD's rppd 21.5u to 26u (0.39 ns). The lead's MOS share is now more negative:
   ss_hot less tt is 0.046 ns (was 0.08).
9. PH1RB 155 ps and PH1E 143 ps at ss_hot with finals from a first guess of the real
   loads (10u/30u, 5u/15u). Fix: 12u/36u and 6u/18u.
10. Operating point at ss_cold: the present cut diverged to NaN again at ss_cold with
   `noopiter` (gmin and source stepping and transient op all failed), with the pulls at
   100k, 200k or 400k alike (scratch runs), where the earlier cut converged. Fix:
   `rshunt=1e12` in the two benches' options (1 TOhm a node, ~3 pA): source stepping
   then converges. The whole-circuit fixture (benches/th_fixture.spice) takes its
   operating point in track with first guesses (.nodeset) instead; a whole-circuit
   bench that fails its operating point with this cut would want the same option.

11. Lead 0.298 ns (limit 0.3) at ff, 85 C, VDD 3.0 V, DVDD 1.32 V with AD's rppd at 26u
   (ss, -40 C, 3.6 V: 0.484; the cut's lead moves more with VDD than the earlier
   cut's, 0.330-0.460, since the PH1E NAND now drives the larger share of its load).
   Fix: 26.7u, centring the span (0.186 ns of the 0.2 ns window). Making the PH1E
   NAND stronger to shrink the VDD dependence is the better fix, not yet made.

## Unmet or open

- Supply current 0.50 mA at tt in the bench with the real loads (goal ~0.45 mA): about
  0.2 mA of it is the core's gate charge itself. Levers not taken: PH1R/PH1RB relaxed
  like PH1 (S_BY's edge ends the plain auto-zero >= 6.4 ns before the sample, but the
  brief keeps it at 150 ps; ~25 uA), the AB/A2/AD path at minimum with a re-trim of
  the lead (~10-15 uA), PMOS 2x instead of 3x in the logic (~15-20 uA, re-trim of the
  lead and gaps).
- ph1r at ff_cold is 2.58 ns against 2.5 (ss_cold 3.77): the RC corner spread leaves
  ~0.1 ns each side.
- No layout.

## Margins step: a longer hold at the slow corners, t_order

Changes (ip/clkgen.spice): REQ = REQB through an rppd-C delay (rcdel, 40u/0.5u, C 5u x
5u) in place of an inverter, so ph2 ends ~1 ns later at ss; LD2 a NAND of ADX and AB,
so AD rises with A and falls after the lead's RC as before; AR's rppd 186u -> 166u; the
lead's rppd 31.7u -> 36u. Nothing else, and no new output.

| Figure | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|
| t_gap_min_ns | 0.6586 | 0.8810 | 0.7277 | 0.4993 | >= 0.3 |
| t_lead_ns | 0.5719 | 0.6665 | 0.6394 | 0.4879 | >= 0.3 |
| t_ph1r_ns | 3.2214 | 3.8115 | 3.9118 | 2.6633 | 2.5-4 |
| t_ph1r_end_ns | 7.6971 | 6.7992 | 7.1708 | 8.5436 | >= 6.4 |
| t_order_ns | 0.3945 | 0.4320 | 0.4514 | 0.3478 | >= 0.1 |
| i_vdd_ua | 513.69 | 447.39 | 438.35 | 592.88 | - |

Runs: `signoff sim signoff/saplow.toml clkgen --corner tt,ss_hot,ss_cold,ff_cold`
(which also ran each corner at the rows' two supply pairs: t_order 0.2811 ns at ff,
85 C, 3.0 V, DVDD 1.32 V; 0.4975 ns at ss, -40 C, 3.6 V, DVDD 1.08 V), and
`signoff sim benches/crossings.toml clkgen --corner ss_cold_hv,ff_hot_lv,ss_hot_rclow,ff_cold_rchigh`
(t_order 0.1776 ns at ss_hot_rclow, the least; lead 0.4088 ns there). The clock
generator draws ~15 uA more at tt (513.7 against 498.6 uA), ~0.05 mW.

t_order: from S_FB fully open to S_IN's first turn-off. S_FB is open once both its
gates are past V_gs = 0 at either end of X's track range (PH1E below VDD - 1.15 V,
PH1EB above VDD - 0.80 V), a whole threshold beyond turn-off; S_IN starts to turn off
when PH1 leaves 90% or PH1B 10% of VDD, as its R_on and channel charge move from
there. The former figure, with 10%/90% thresholds on S_FB's gates and the former clock
generator, was 0.040 ns at ss_hot_rclow.

## Timing from the pins: the sampling edge from the shifter

The settling row counts from CLK's fall at the pin, so the path from CLK to ph2 was
cut ("Hold settling from CLK's fall, attempt 1 of 3"): the sampling edge leaves from
the CLK shifter's node Y, REQ is delayed on its rise only, the early path A2 and its
seven inverters, AD and the tail's copy of REQ's delay are gone, B's NOR drives PH2's
and PH2B's gates directly, and the non-overlap resistors are shorter. The tail section
now takes CB through one inverter, and ON straight from its NAND3.

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| CLK's fall to ph1e's fall (50%) | 0.91 ns | 1.45 ns | 1.39 ns | 0.61 ns | settle (t_clk_edge_ns) |
| CLK's fall to ph2's rise (50%) | 1.98 ns | 2.84 ns | 2.56 ns | 1.45 ns | settle (t_clk_ph2_ns) |
| ph1/ph2 gap | 0.452 ns | 0.547 ns | 0.498 ns | 0.380 ns | clkgen |
| ph1e lead | 0.442 ns | 0.586 ns | 0.482 ns | 0.344 ns | clkgen |
| ph1r width | 3.20 ns | 3.89 ns | 3.83 ns | 2.59 ns | clkgen |
| ph1r's end to the sampling edge | 7.69 ns | 6.57 ns | 7.17 ns | 8.65 ns | clkgen |
| t_order | 0.266 ns | 0.354 ns | 0.297 ns | 0.204 ns | clkgen |
| complement gap (t_gap_b, no row) | 0.150 ns | 0.077 ns | 0.114 ns | 0.184 ns | clkgen |
| tail on after the read | 1.85 ns | 2.65 ns | 2.14 ns | 1.34 ns | clkgen |
| held output valid after CLK's rise | 1.49 ns | 2.10 ns | 1.78 ns | 1.07 ns | track_hold (t_valid_ns) |
| VDD current at 40 MHz | 600 uA | 523 uA | 512 uA | 692 uA | clkgen |

At the supply pairs: ss_cold at 3.6 V with DVDD 1.08 V, gap 0.454 ns, lead 0.457 ns,
ph1r 3.66 ns, t_order 0.271 ns; ff_cold at 3.0 V, 85 C with DVDD 1.32 V, gap 0.451 ns,
lead 0.445 ns, ph1r 2.79 ns, t_order 0.265 ns. The least lead over the pairs run is
0.340 ns (ff_cold at 3.6 V with DVDD 1.08 V). All from `make signoff`'s first run of
this step and `signoff sim signoff/saplow.toml clkgen|settle|track_hold --corner C`,
schematic.

The complement gap, with no row, is 0.08-0.18 ns: PH2B falls one gate after B rises. In a transient at VDD 3.6 V (clkgen at ff_cold, every node
saved) coupling takes OND in the tail section 0.47 V above VDD and 0.33 V below VSS,
and REQLB (the gate of REQ's NOR) 0.50 V below VSS.
