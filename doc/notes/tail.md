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
  fingers) NMOS between the tail units' sources (TAILS) and VSS, gate PTS, 17 mV at
  1 mA, copied 1/40 in branch T so the tail keeps its current (tt operating point of
  the preamp_loop deck, scratch: TAILS 17.3 mV against the replica's 17.9 mV, tail
  0.991 mA).
- **Order.** Off: PTG falls (gates isolated, they keep their charge), then PTS (source
  cut). On: PTS rises (source back, the gates still at their held voltage), then PTG
  (gates rejoin their lines, which then see only the switches' injection).
- **Timing** (saplow_clkgen_tail): off from B's rise (the non-overlap node that makes
  PH2, so after ph1e's and ph1's fall) to the next CLK rise (CB). PTG = ON & OND,
  PTS = ON | OND, with OND a skewed copy of ON: PTS falls 0.44-0.78 ns after PTG, PTG
  rises 0.40-0.97 ns after PTS over the corners. The on edge comes from CB through the
  latch QT or from B's fall, whichever is first; a skewed inverter pair puts PTS's rise
  0.40-0.72 ns after the read (0.1 ns before PH2 leaves 90%).
- **Long holds.** QT latches !B while CB is high, so in every period of a long hold
  after the first (B high through CLK high) the tail stays on. The first period stays
  on too when TRK is already low at the hold's start (TRKT from TRKHB, the TRK level
  shifter's spare output). The control logic launches TRK on CLK's fall and it reaches
  the pin within 1.2 ns (startup bench); ph1e falls ~3 ns or more after CLK (3.3 ns at
  ss_cold in the settle deck), and the tail's first edge (PTG) 1.2-2.0 ns after that. So a single-shot hold keeps the tail on throughout, and S_FB never sits
  with ~1 V across it for more than one period (review R13).

## Figures

Power from both supplies (power bench, 8 periods at 40 MS/s):

| Corner | Total (mW) | Core | OTA and CMFB | Bias | Clock generator |
|---|---|---|---|---|---|
| tt, before (CI's run of the last step) | 9.686 | 3.25 | 4.61 | 0.15 | 1.68 |
| tt | 8.736 | 1.997 | 4.599 | 0.229 | 1.909 |
| ss_hot | 7.963 | 1.931 | 4.316 | 0.209 | 1.507 |
| ss_cold | 7.480 | 1.854 | 3.944 | 0.205 | 1.476 |
| ff_cold | 9.471 | 2.067 | 4.743 | 0.247 | 2.412 |

The core saves 1.25 mW at tt; branch T costs 0.08 mW and the clock generator 0.23 mW:
PTS's line (its 80u gate and wire, ~0.2 pF) takes ~0.09 mW by C*V^2*f, the new logic,
latch, skewed inverters and drivers the rest.

The two tail figures (power bench): the OTA's first-stage tail at its lowest in any hold
(its `ids` from the schematic OTA, which is a schematic in both configurations), and the
core's supply current 0.3 ns before ph1r's 90% fall point, the preamp's tail once Y has
settled, against its value 0.5 ns before the sampling edge:

| Corner | OTA tail, lowest in hold (uA) | of its track value | Preamp at the end of ph1r (uA) | of its value at the edge |
|---|---|---|---|---|
| tt | 610.1 | 0.991 | 992.3 | 1.011 |
| ss_hot | 612.2 | 0.988 | 988.2 | 0.996 |
| ss_cold | 595.6 | 0.985 | 969.0 | 1.007 |
| ff_cold | 600.6 | 0.990 | 986.8 | 1.020 |

Timing of the switch phases (clkgen bench, ns; worst over the periods): PTG's 90% fall
after ph1e's fall; PTS's fall after PTG's (50% points); PTS's 10% rise after the read
(0.1 ns before PH2 leaves 90%); PTG's rise after PTS's; ph1r's end after PTG's rise.

| Corner | Off after the edge | Cut after the gates | On after the read | Gates after the source | Before ph1r ends |
|---|---|---|---|---|---|
| tt | 1.58 | 0.58 | 0.54 | 0.65 | 3.87 |
| ss_hot | 2.04 | 0.78 | 0.72 | 0.97 | 4.50 |
| ss_cold | 1.75 | 0.63 | 0.51 | 0.55 | 4.90 |
| ff_cold | 1.24 | 0.44 | 0.40 | 0.40 | 3.30 |

At the two supply crossings of the clkgen rows the least margins are 0.40 ns after the
read (ff_cold, VDD 3.6 V, DVDD 1.08 V) and 3.02 ns before ph1r's end (ff, 85 C, VDD
3.0 V, DVDD 1.32 V).

X's common mode in hold (track_hold, x_cm_hold, at the read) rises with the tail off:
the pair's channel charge returns to X and Y's rise to VDD couples through Cgd. It is
2.465 V at tt (track 2.318 V), 2.037 (1.906) at ss_hot, 2.074 (1.951) at ss_cold and
2.904 V (2.730) at ff_cold: +0.12 to +0.17 V. The OTA keeps its gain there: at ff_cold
with its inputs 0.32 V above X's track value (the hold's +0.17 V plus the 0.15 V of the
row ota_gain_cm_high), 83.2-84.0 dB over 9 mismatch seeds (ota_ac --at dvcm=0.32
--samples 10; the tenth seed's operating point converged only by the transient
fallback).

Rows at the four corners after the change (schematic): settling 7.05, 8.01, 8.47,
6.73 ns (tt, ss_hot, ss_cold, ff_cold; the extended hold of the settle bench keeps the
tail on, see below); function 0.335, 1.875, 0.234, 0.372 mV; hold_pm 67.8, 71.5, 71.1,
61.9 deg (beta 0.71 to 0.735, against 0.61 at ff_cold with the tail on), 60.2 deg
lowest over 10 seeds at ff_cold; preamp_pm 92.1, 92.1, 90.8, 92.1 deg; noise_ratio
0.520, 0.512, 0.497, 0.539; total_noise at 85 C 183.3, 181.4, 181.4, 188.6 uV;
cmfb_pm 70.6, 73.5, 75.9, 66.6 deg; every clkgen row met (gap 0.512 ns, lead 0.433 ns,
ph1r 2.643-3.871 ns, ph1r's end 7.307 ns, at their worst corners); latch_hold 0.465 mV,
latch_runts 0 and clk_runts 0 at tt; ota_gain 79.8 dB lowest (ss_hot); model_agreement
2.87% at tt. startup (the logic in the run, single-shot holds included): 0.675 us at tt
and 0.525 us at ss_hot (0.625 and 0.375 before), wake 9 and 11 periods (8 and 9),
held error of a valid sample 1.76 and 1.96 mV (1.73 and 1.94), no runt, no late edge.

Power-down (pd_power, tt): the bias block draws 21.15 uA as before, so branch T is off;
with CLK running the clock generator draws 580.7 uA against 514.9 uA, as PTS and PTG
keep toggling.

Settling in a normal hold (tail off), read 0.1 ns before the hold ends (scratch: the settle
deck with TRK held high, a -FS to +FS step, the held output at the read against the
next +FS sample's): -0.115 mV at ss_cold and -0.482 mV at ss_hot, against -0.135 and
-0.525 mV with the tail on in hold (the same scratch on the last step's netlists). The
higher beta with the pair off speeds the hold a little.

## The drawn core

`layout/saplow_core.py` draws the three new devices inside the pair's cell:

- **XMS** as a fifth row over the four tail rows, 80u in 20 fingers of 4u (the
  schematic's 8 of 10u give the same width, which LVS compares; the tail's row pitch
  keeps it in the cell's width). Each tail row's TAILS track meets XMS's drain track on
  one 5.2 um Metal3 collector; XMS's VSS track reaches the substrate ring at both ends
  and the core's VSS trunk. PTS leaves its gate bar for the cell's outer edge, away
  from the pair.
- **XMSG, XMSGC** at the upper ends of the tail's gate straps (TG, TGC), gates joined
  by a Metal1 PTG bar; VBT and VBTC leave beside them for the core's left edge, where
  VBN and VBNC came in.
- The pair's cell could not grow sideways: the N side's Y and W drops run beside it. It
  grew 5 um upward, so the core is 136 x 258 um (35 119 um2, 680 um2 more).
- **PTS, PTG** come in at the bottom edge beside the phase risers. Every path from
  there to the tail crosses XN's TopMetal1 stub; they cross it in Metal2 lanes under
  the VDD trunk (design notes, "Margins before the rest is drawn", entry 8).

Checks and extraction (`signoff run signoff/saplow_core.toml --only drc,lvs`, `make
layout`): zero DRC errors, LVS 55 devices and 20 ports; XP 75.7 fF, XN 75.9 fF; TAILS
43.6, TG 46.5, TGC 29.7, PTS 59.2, PTG 43.7 fF of wiring (PTS-PTG 19.8, PTS-PH2 7.8,
TAILS-TAILM 15.8, TAILS-TG 11.4 fF); XN-PTG 0.013, XN-PTS 0.003, XN-TGC 0.063 fF, none
to XP; PTG-VBT 0.46, PTG-VBTC 0.41 fF. The fault cs_plates_swapped still applies and LVS
still refuses it (scratch copy, `make gds`, `signoff run ... --only lvs`).

Benches with the extracted core (`signoff sim signoff/saplow_core.toml BENCH --corner
C`, this layout), against the schematic (Figures above) and, for the rows judged only
on the extracted core, the previous layout in CI's run of cd336ac:

| Bench, corner | Extracted core, this layout | Reference |
|---|---|---|
| power, tt | 8.801 mW: core 1.989, OTA 4.613, bias 0.229, clock generator 1.969 | schematic 8.736 mW: 1.997, 4.599, 0.229, 1.909 |
| power, tt: OTA tail lowest in hold; preamp at ph1r's end | 0.987; 1.0115 of their references | schematic 0.991; 1.011 |
| track_noise, tt | noise ratio 0.5037 | schematic 0.520; previous layout 0.5033 |
| settle, ss_cold | 8.460 ns | schematic 8.47 ns |
| sfdr, tt | 69.848 dB (HD3 -69.8 dBc, HD2 -98.3 dBc) | previous layout 69.982 dB |
| sfdr, ss_cold | 63.500 dB (HD3 -63.5 dBc, HD2 -101.5 dBc) | previous layout 63.598 dB |

Power is 0.065 mW above the schematic's at tt (0.03 mW before this step), 0.06 mW of it in
the clock generator: PTS's and PTG's wiring in the core (103 fF, on top of the analog
top's estimate for the lines outside it) takes ~0.045 mW by C*V^2*f. The runs start from
the track state (power: X at 2.319 V, PH2 low, PTS and PTG high at t = 0; sfdr: PH2
low, at tt and ss_cold); VBT moves 9 mV peak to peak through the periods. The
preamp's DC current in the extracted core is 0.989 mA (preamp_loop, tt), as in the
schematic.

## Design failures (cause and fix)

Each failure met here is an entry of the design notes ("Margins before the rest is
drawn", entries 1 to 7): the shared lines, the gate on TRK_L that broke the operating
point, the slow first delay, PTS's rise too near the read, the kick of a tail turned on
inside an extended hold, the isolated gates in the static hold fixtures, and the
current read on ph1r's edge.

The static fixtures: hold_loop and cmfb_loop hold the tail off (source cut, gates on
their lines), as at the read. core_static (track_noise, total_noise) keeps it on in hold:
with the tail off its cut nodes float in DC (the hold op at ss_cold converged only by
the transient fallback) and S_FB's leakage, with W at VDD, moved X 0.2 V off its track
value through the 1 GOhm path at 85 C. With the tail on, C_X carries the pair's Cgs, so
beta is lower and the hold noise higher than at the read: a scratch of total_noise at tt,
85 C, with the tail's source cut in hold and X's DC path at 100 MOhm (X 21 mV off its
track value) gave 167.9 uV of hold noise and 182.6 uV in all, against 168.8 and 183.3
uV with the tail on. A scratch of hold_loop at ff_cold with X's DC path 0.17 V above
its track value (X's hold common mode) gave 61.93 deg, against 61.92 deg.

## Open

- X's common mode in hold is 0.12-0.17 V higher than before; the row ota_gain_cm_high
  still holds the OTA 0.15 V above X's track value, and the +0.32 V run above is a
  scratch, not a row. hold_loop and cmfb_loop still give X its track voltage in DC, its
  common mode through ~10 MOhm a side and its difference through 1 GOhm.
- A TRK that falls after B's rise (inside a hold, later than the control logic
  launches it) turns the tail on before that hold's read; not measured.
- The clock generator's 0.23 mW: PTS's switch at 40u would halve its gate for ~30 mV on
  the source (the replica follows); not tried.

Changes to saplow_core (drawn as above): ports VBN, VBNC renamed VBT, VBTC (the tail's
own lines, no longer VBN and VBNC); PTS and PTG added after PH2B. In saplow_preamp:
XMS, sg13_hv_nmos 80u/0.45u ng=8, drain TAILS, gate PTS, source and bulk VSS; XMSG,
1u/0.45u, TG to VBT, gate PTG; XMSGC, 1u/0.45u, TGC to VBTC, gate PTG; XMT's source
moves from VSS to TAILS, its gate to TG, and XMTC's gate to TGC.
