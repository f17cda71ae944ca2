# The pair's model form and offset

The extracted noise ratio moved from 0.503 to 0.552 when the pair's 16 drawn fingers a
side were merged into one ng=16 device, and every extracted device carries
`pre_layout=0`. This note settles which model form matches the drawn pair, what Magic's
extraction supplies of the capacitance that `pre_layout=0` takes out of the model, and
the pair's offset in both forms.

Runs (each recorded whole, failures too):

- `make pair-form` (doc/records/pair_form.txt): the pair_form bench at the four corners
  (schematic: `signoff sim signoff/saplow.toml pair_form`), the drawn finger and row
  (`layout/pair_device.py`, `benches/pair_device.toml`) extracted by `signoff extract`
  and simulated against their schematic at tt, and track_noise on the extracted core as
  signoff runs it (four corners) and with every finger merged (tt).
- `make extracted-prelayout` (doc/records/extracted_prelayout.txt): track_noise at the
  four corners and sfdr at tt and ss_cold on the extracted core with every device at
  `pre_layout=1`.
- `make extracted-offset` (doc/records/extracted_offset.txt): the offset bench on the
  extracted core, 10 mismatch seeds at each corner.

## One pair device in each form

pair_form biases one side of the pair at the track operating point that the schematic
core finds at the corner (tt: X 2.325 V, VGS = VDS = 0.986 V, 492 uA) in five forms:
the schematic's XM1P (ng=16, its own junctions, pre_layout=1), one ng=16 device and its
16 fingers in parallel, both with the drawn junctions (per side 14 fingers between shared
strips, 2 at a row's end; the ng=16 device carries their sums, as `merge_fingers.py`
writes it), each at `pre_layout` 1 and 0. Capacitances come from the terminal currents
at 10 MHz with one terminal driven, gm and gds at 1 kHz, the drain-current noise with
gate, source and bulk held by sources. gamma = S_id/(4kT gm).

At tt (schematic voltages):

| Figure | Schematic ng=16 | ng=16, pre_layout=1 | 16 fingers, pre_layout=1 | ng=16, pre_layout=0 (merged extraction) | 16 fingers, pre_layout=0 (extraction) |
|---|---|---|---|---|---|
| Id (uA) | 491.7 | 491.7 | 491.7 | 491.7 | 491.7 |
| gm (mS) | 5.839 | 5.839 | 5.839 | 5.839 | 5.839 |
| gds (uS) | 175.2 | 175.2 | 175.2 | 175.2 | 175.2 |
| Cgs (fF) | 187.3 | 187.3 | 205.4 | 178.9 | 178.9 |
| Cgd (fF) | 40.8 | 40.8 | 58.9 | 32.8 | 32.8 |
| Cgb (fF) | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 |
| Cdb (fF) | 57.3 | 43.0 | 27.8 | 43.0 | 27.8 |
| Gate resistance, model (Ohm) | 37.35 | 37.35 | 4.54 | 37.35 | 4.54 |
| Re Z_in at 1 GHz (Ohm) | 40.1 | 40.1 | 4.7 | 40.6 | 4.7 |
| gamma, channel alone (model's sid) | 0.719 | 0.719 | 0.719 | 0.719 | 0.719 |
| gamma at the drain, 100 MHz | 1.003 | 1.003 | 0.768 | 1.003 | 0.768 |
| gamma at the drain, 1 GHz | 0.989 | 0.989 | 0.751 | 0.988 | 0.751 |

At the four corners (pair_form, the corner's schematic track voltages; sch = schematic,
n16p0 = merged extraction, s16p1 = fingers at pre_layout=1, s16p0 = fingers as
extracted). Id, gm, gds and the channel's gamma agree between the five forms to four
digits at every corner; the gate resistance is 37.35 Ohm (ng=16) and 4.54 Ohm
(fingers) at every corner.

| Corner | VGS = VDS (V) | Id (uA) | gm (mS) | gds (uS) | Cgs sch / n16p0 / s16p1 / s16p0 (fF) | Cgd sch / n16p0 / s16p1 / s16p0 (fF) | Cgb (fF) | Cdb n16 / s16 (fF) | gamma, channel | gamma at 1 GHz, ng=16 / fingers |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.986 | 491.7 | 5.839 | 175.2 | 187.3 / 178.9 / 205.4 / 178.9 | 40.8 / 32.8 / 58.9 / 32.8 | 20.0 | 43.0 / 27.8 | 0.719 | 0.988 / 0.751 |
| ss_hot | 0.985 | 494.9 | 5.131 | 144.1 | 175.9 / 167.9 / 194.0 / 167.9 | 39.5 / 31.8 / 57.5 / 31.8 | 21.5 | 49.2 / 31.3 | 0.735 | 0.988 / 0.765 |
| ss_cold | 1.016 | 483.8 | 6.346 | 176.7 | 188.1 / 179.9 / 206.2 / 179.9 | 39.9 / 32.1 / 58.0 / 32.1 | 19.9 | 51.3 / 31.1 | 0.727 | 1.030 / 0.763 |
| ff_cold | 0.978 | 485.2 | 6.647 | 213.6 | 202.6 / 193.9 / 220.7 / 193.9 | 42.3 / 34.0 / 60.4 / 34.0 | 18.5 | 38.5 / 25.1 | 0.709 | 1.003 / 0.745 |

### Why the forms differ

The kit's wrapper (`sg13_hv_nmos` in sg13g2_moshv_mod.lib) hands ng to PSP as nf, and PSP
computes one finger of width w/ng and multiplies it by nf. So drain current, gm, gds, the
channel noise and the intrinsic charges are the same in both forms. Two terms are not,
gate resistance and outer fringe; the two readings after them follow from the first or
stay open:

- **Gate resistance.** The model card gives rshg = 20 Ohm/sq, rint and rgo = 35 Ohm, and
  the wrapper fixes ngcon = 2. PSP adds rgo once a device: one ng=16 device has
  rshg*w_f/(12 L)/16 + 35 = 37.4 Ohm; one 10 um finger has 37.0 + 35 + 0.7 = 72.6 Ohm,
  and 16 in parallel 4.5 Ohm. Nothing else differs at `pre_layout=0`: this alone is the
  0.503 -> 0.552 move of the merged extraction (design notes, "Corners, crossings, the
  drawn core and CI's cost", entry 3, named a smaller gate capacitance as the cause; that
  holds only at `pre_layout=1`).
- **Outer fringe.** The card sets cfrw = pre_layout*1.2e-16/ng, but PSP takes CFRW per
  finger width and multiplies by nf, so an ng-finger device carries one finger's fringe
  (1.2 fF a side for the pair) where 16 fingers carry 19.3 fF. With the 10 nm of overlap
  length (lov) that `pre_layout=1` adds, the ng=16 device has 18 fF less Cgs and Cgd a
  side than its fingers.
- gamma read at the drain with the gate held holds the gate resistance's own noise
  (about gm*R_g over the channel's 0.72): 0.99 for the ng=16 form, 0.75 for the fingers.
  The model bench reads gamma this way from the schematic's ng=16 pair.
- Cdb read from the drain current with the bulk driven differs by 15 fF between the
  forms (and the same 15 fF the other way on the source), though the model's own junction
  capacitances (cjd, cjs) agree. Not explained; it touches Y only.

### The choice: 16 single fingers

The drawn pair is 16 fingers of 10 um a side, two rows of one ng=16 PCell shared between
the sides (`layout/saplow_core.py`, the quad). Each finger has its own two gate edges
facing contacted strips, so its fringe to source and drain is its own; shared diffusion
changes only the junctions, which the extracted as/ad/ps/pd carry in both forms. Each
finger has its own poly contact on the bar, strapped in Metal1, so the contact
resistances are in parallel. The fingers in parallel match that; the ng=16 form puts one
device's access resistance on all 16 fingers and gives them one finger's fringe.

Signoff keeps the pair's fingers single today (`layout/merge_fingers.py XP XN`), so
nothing changes there. The schematic's ng=16 pair (ip/preamp.spice) is the other form:
18 fF less Cgs and Cgd a side and 33 Ohm more gate resistance than its drawn fingers at
`pre_layout=1`. Written as 16 instances a side (scratch copy of the project, the same
pair with the drawn junctions, `signoff sim signoff/saplow.toml track_noise`), the
schematic's noise ratio is 0.4813 (tt), 0.4739 (ss_hot), 0.4508 (ss_cold) and 0.4996
(ff_cold), against 0.5198, 0.5119, 0.4965 and 0.5396 with ng=16 (CI, cd336ac).

One term neither form gets right: the drawn gates are contacted at one end (the poly bar
faces the channel between the rows), and the wrapper fixes ngcon = 2. One-end contact
gives rshg*w_f/(3 L) = 148 Ohm a finger in place of 37, about 11.5 Ohm a side with the
fingers in parallel against the model's 4.5. A scratch run with 6.9 Ohm (noisy) in
series with each side's 16 gates of the extracted core, the one-end contact's
difference, gave a noise ratio of 0.5108 at tt against 0.5033 (`signoff sim
signoff/saplow_core.toml track_noise --corner tt -D merged=` a copy of the merged
netlist with the resistors added; not in a make target). The contact's own resistance is
not in the kit's card apart from rgo, so this is an estimate.

## What the extraction supplies

`pre_layout=0` takes 10 nm off the NMOS overlap length and sets the outer fringe to zero
(PMOS: lov 34.7 -> 10.7 nm, and dlq, the intrinsic charge's length offset, 100 nm
lower), leaving them to the extractor. pair_device draws one pair finger (10u/0.45u)
and one ng=16 row of the pair (160u/0.45u, its drains narrow and strapped on Metal2 as in
the core), extracts them by `signoff extract` (Magic, C only, as the core) and reads Cgs
and Cgd at the tt track voltages (VGS = VDS = 0.986 V) from the gate current:

| Device | Extracted (pre_layout=0 + Magic's C) | Schematic, pre_layout=1 | Kit device, pre_layout=0 | 16 fingers, pre_layout=1 |
|---|---|---|---|---|
| 10u/0.45u finger: Cgs | 11.37 fF | 12.84 fF | 11.18 fF | |
| 10u/0.45u finger: Cgd | 2.24 fF | 3.68 fF | 2.05 fF | |
| 160u/0.45u row: Cgs | 183.06 fF | 187.30 fF (ng=16) | 178.88 fF | 205.36 fF |
| 160u/0.45u row: Cgd | 36.43 fF | 40.81 fF (ng=16) | 32.80 fF | 58.87 fF |

Magic's netlist of the finger holds 0.19 fF from the gate to each of source and drain
(Metal1 on the gate contact to the strips' Metal1): 11% of the 1.65 fF a side that
`pre_layout=0` removed. On the row it holds 4.2 and 3.6 fF (the Metal2 straps cross the
gate ends), against 26 fF a side removed from 16 fingers. Magic extracts wire-to-wire
capacitance; the gate's edge over the diffusion is the device's, and its deck adds
nothing for it. So the extraction lacks about 22 fF of Cgs and of Cgd a side of the
pair, and in proportion to width on every other device of the core.

Pending row for the lead (not added here; the rows still pass):

    saplow_core:pex:saplow_core  tool: signoff's extraction writes every MOS with pre_layout=0, but Magic's C-only deck supplies little of the gate overlap and fringe that pre_layout=0 removes from the kit's model: one drawn 10u/0.45u sg13_hv_nmos finger extracts Cgs 11.37 / Cgd 2.24 fF against 12.84 / 3.68 fF at pre_layout=1 (Magic adds 0.19 fF of the 1.65 fF removed a side); a drawn 16-finger row 183.1 / 36.4 fF against 205.4 / 58.9 fF as 16 fingers at pre_layout=1 (make pair-form). Own check: make extracted-prelayout reruns track_noise and sfdr with the extracted netlist at pre_layout=1.

### The extracted rows at pre_layout=1

make extracted-prelayout: the merged extracted netlist (the pair's fingers single) with
`pre_layout=0` rewritten to 1 on every device, `-D merged=` pointed at it.

| Corner | noise_ratio, pre_layout=0 (as signed off) | noise_ratio, pre_layout=1 | sfdr, pre_layout=0 (CI, cd336ac) | sfdr, pre_layout=1 |
|---|---|---|---|---|
| tt | 0.5033 | 0.5221 | 69.98 dB | 64.81 dB |
| ss_hot | 0.4954 | 0.5110 | | not run |
| ss_cold | 0.4734 | 0.4868 | 63.60 dB | 61.36 dB |
| ff_cold | 0.5220 | 0.5446 | | not run |

The pre_layout=0 noise ratios are make pair-form's (the same as CI's); the pre_layout=0
SFDR figures are CI's run of cd336ac. Both rows are still met at pre_layout=1 where
run, with less room: the noise ratio at ff_cold is 0.005 under the 0.55 stretch row, and the SFDR
at ss_cold 1.36 dB over the 60 dB row (3.6 dB at pre_layout=0). The SFDR's worst spur
stays the third harmonic (-64.8 dBc at tt, -61.4 dBc at ss_cold). A likely cause, not
run apart: at pre_layout=1 a 10u/0.4u PMOS has 38% more gate capacitance when on (15.8
against 11.4 fF; overlap 1.71 against 0.53 fF a side; scratch op at tt, source and
drain at 1.65 V), so S_IN's 400 um PMOS loads the 50 Ohm source and the summing path
with more bias-dependent charge (design notes, "Corners, crossings, the drawn core and
CI's cost", entry 5, traced the third harmonic to the input at the pins). Not run: sfdr
at ss_hot and ff_cold at pre_layout=1.

The merged devices other than the pair carry, at pre_layout=1, one finger's fringe
each (the kit's /ng, above), so this check still under-counts their fringe; the pair's
fingers carry all of theirs.

## Spread of the noise ratio by model form

At tt, track_noise (estimate from .noise):

| Pair form | Gate resistance a side | Cgd a side | noise_ratio | Run |
|---|---|---|---|---|
| Schematic: ng=16, pre_layout=1, estimated wire loads | 37.4 Ohm | 40.8 fF | 0.5198 | CI, cd336ac (schematic) |
| Schematic: 16 instances a side, pre_layout=1, estimated wire loads | 4.5 Ohm | 58.9 fF | 0.4813 | scratch copy, above |
| Extracted, every finger merged (ng=16), pre_layout=0 | 37.4 Ohm | 32.8 fF + Magic's | 0.5522 | make pair-form |
| Extracted, the pair's fingers single, pre_layout=0 (signed off) | 4.5 Ohm | 32.8 fF + Magic's | 0.5033 | make pair-form |
| Extracted, the pair's fingers single, pre_layout=0, one-end gate contact (+6.9 Ohm) | 11.4 Ohm | 32.8 fF + Magic's | 0.5108 | scratch, above |
| Extracted, the pair's fingers single, pre_layout=1 | 4.5 Ohm | 58.9 fF + Magic's | 0.5221 | make extracted-prelayout |

The spread, 0.503 to 0.552, is set by two model terms of the pair: its gate
resistance (33 Ohm: +0.049) and its gate overlap and fringe (26 fF a side on Cgs and Cgd:
+0.019, with the other devices' at pre_layout=1). The form closest to the drawn pair is
the fingers single at pre_layout=1 with the one-end contact: about 0.52-0.53 at tt,
which no run holds in one piece (the two effects were run apart).

## The pair's offset

### The model's mismatch assumption

With `--samples`, signoff takes each corner's `_mismatch` library (mos_tt_mismatch and
so on) and a fixed seed a sample. For every sg13_hv_nmos instance the wrapper
(sg13g2_moshv_mod_mismatch.lib, values from sg13g2_moshv_mismatch.lib) draws, once an
instance and sample:

- delvto, the threshold shift: Gaussian, sigma 7 mV/sqrt(m*W*L in um2) (PMOS 4.5 mV);
- factuo, the mobility factor: Gaussian about 1, sigma 0.5%/sqrt(m*W*L in um2) (PMOS 0.4%);
- l and w: each Gaussian about the drawn value with sigma 3 nm, not scaled by area. w is
  the instance's total width, so an ng-finger device shares one draw of each among its
  fingers, and m copies share every draw.

The first two follow Pelgrom's area law; the length draw does not. On one 10u/0.45u
finger at the corner's track voltages (scratch op of the kit's typical-library device,
l = 0.453u against 0.45u), 3 nm more length moves the current by the equivalent of
3.23 mV at the gate at tt (1.1 mV/nm; 1/L alone gives 0.56 mV, the rest is the
threshold's roll-off at the minimum length), 2.41 mV at ss_hot, 2.43 mV at ss_cold and
3.91 mV at ff_cold. The 3 nm width draw moves it by 0.02 mV, factuo's draw by 0.05 mV.

So the pair's sigma(Vos) is sqrt(2 (s_L^2 + s_VT^2)) with s_VT = 7/sqrt(72) = 0.83 mV a
side. As one ng=16 device a side (the schematic) s_L is the whole 3 nm's; as 16 separate
fingers a side (the extraction) the fingers' length draws average, s_L/4:

| Corner | sigma(Vos), ng=16 a side (predicted) | X's offset sigma, schematic (measured) | sigma(Vos), 16 fingers a side (predicted) | X's offset sigma, extracted (measured) |
|---|---|---|---|---|
| tt | 4.71 mV | 4.25 mV (10 seeds) | 1.63 mV | 1.68 mV (10 seeds) |
| ss_hot | 3.61 mV | 3.61 mV (5 seeds) | 1.45 mV | 1.61 mV (8 seeds) |
| ss_cold | 3.63 mV | 3.18 mV (10 seeds) | 1.45 mV | 1.47 mV (10 seeds) |
| ff_cold | 5.65 mV | 5.26 mV (10 seeds) | 1.81 mV | 2.05 mV (9 seeds) |

The track loop leaves about A/(1+A) = 0.92 (A = gm*R_L, tt) of the pair's offset on X;
with 10 seeds a sigma is known to about +-25%. The prediction holds in both forms.

### Offset of the whole circuit, both forms

The offset bench (zero input, the whole circuit, four periods; held output and X's
differential voltage at the sampling edge) with 10 fixed mismatch seeds a corner. The
schematic's column is make mismatch-offset (doc/records/mismatch_offset.txt, schematic,
every block as hand-written transistors with the estimated wire loads); the extracted
column is make extracted-offset (doc/records/extracted_offset.txt: the extracted core,
fingers merged but the pair's, inside the analog top, the other blocks as schematics).

| Corner | Schematic: seeds run | X sigma (mV) | Held mean (mV) | Held sigma (mV) | Extracted: seeds run | X sigma (mV) | Held mean (mV) | Held sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 4.25 | 2.27 | 7.13 | 10 | 1.68 | -4.00 | 4.03 |
| ss_hot | 5 | 3.61 | -0.66 | 5.85 | 8 | 1.61 | 3.34 | 6.18 |
| ss_cold | 10 | 3.18 | 2.05 | 5.27 | 10 | 1.47 | -3.09 | 3.44 |
| ff_cold | 10 | 5.26 | 2.77 | 9.18 | 9 | 2.05 | -4.09 | 3.66 |

- With the pair as its 32 drawn fingers, X's offset falls to 1.5-2.1 mV sigma, as the
  area law alone predicts; the held output's sigma falls to 3.4-4.0 mV, except at ss_hot
  (6.2 mV, where seed 9 holds 13.6 mV with X at -0.16 mV: the hold, not the pair).
- The extracted core has a systematic part: with no mismatch, X 0.58 mV and the held
  output -1.10 mV at tt (scratch: `signoff sim signoff/saplow_core.toml offset --corner
  tt --samples 0`; the schematic gives 0.03 and 0.006 mV). The phase lines couple
  unequally into the two sides of the drawn core.
- Seeds with no whole-circuit operating point: extracted ss_hot seeds 2 and 6, ff_cold
  seed 2 ("Transient op failed, timestep too small", then "The operating point could
  not be simulated successfully"); schematic ss_hot seeds 3, 4, 6, 8, 10. The same
  failure as design notes, "Corners, crossings, the drawn core and CI's cost", entry 8;
  the start-up state of the fixture is being mended apart, and the failed seeds stand in
  the records as failed runs.
- A seed number draws different values in the two netlists (their instances differ), so
  the two columns compare as statistics, not seed by seed.

The schematic with its pair written as 16 instances a side (10u/0.45u each, the drawn
junctions; a scratch copy of the project, `signoff sim signoff/saplow.toml offset
--corner tt --samples 10`): X's offset 1.44 mV sigma, the held output 4.79 mV sigma,
mean -0.23 mV (10 seeds, tt). Its other corners were not run.
