# SFDR stretch row: attempts

The stretch row asks for 70 dB at 9.375 MHz (2 Vppd, 64-point coherent record) at every
corner on the extracted core, with the 50 Ohm source, the 1 pF loads and the input level
as they are. Before these attempts (CI's run of cd336ac, extracted core): 69.98 dB at tt,
64.5 at ss_hot, 63.60 at ss_cold, 69.0 at ff_cold; the third harmonic is the worst spur
at every corner.

Runs: `signoff sim signoff/saplow_core.toml sfdr --corner C` (extracted core: Magic's
C-only extraction of the drawn core, fingers merged as in CI, in the analog top with the
other blocks as schematics) or `signoff sim signoff/saplow.toml sfdr --corner C`
(schematic core with its estimated wire loads), on a copy of the project with the change
named ("scratch") where the change is not committed. The deck runs at reltol 1e-3 with
KLU, as in CI.

## What limits it

The split at ss_cold (design notes, "Corners, crossings, the drawn core and CI's cost",
entry 5; schematic): the input at the pins, distorted by S_IN's load on the 50 Ohm
source (-66.9 dBc HD3), S_IN's own drop (-72.4 dBc, in phase with it), the hold's
read-time residual (-69.6 dBc) and X's residual (-82.5 dBc). S_IN is a transmission gate
with a 400u PMOS: at 3.0 V and -40 C its PMOS nearly turns off at the bottom of the input
range and its NMOS at the top, so its channel charge, ~0.8 pF, is a strongly nonlinear
capacitor on the pin, and its R_on moves 22-30 Ohm over the range (ron_sweep).

## Attempt 1: the held output settled when it is read

- Change (committed): ph2 ~1 ns longer at the slow corners through the clock
  generator's REQ delay, with AD rising with A so that the track keeps its length
  (design notes, "Margins before the rest is drawn", entry 1). The read error of the
  settle bench's full-scale step falls from 0.319 to 0.112 mV at ss_cold and from 0.233
  to 0.083 mV at ss_hot.
- Why: to remove the hold's read-time term (-69.6 dBc at ss_cold).
- Figures, extracted core (ph1e lead rppd 31.7u): ss_cold 63.398 dB (HD3 -63.40 dBc,
  HD2 -104.8), ss_hot 65.438 dB (HD3 -65.44, HD2 -87.6). With the final lead (36u):
  see the SFDR sweep record (tt and ss_cold at bin 15) and the table below.
- What limits it: ss_hot gained 0.9 dB, ss_cold lost 0.2 dB. At ss_cold the hold's term
  was partly in antiphase with the input's, so removing it uncovered the input term:
  the third harmonic there is now S_IN's (pins and drop), about -63.4 dBc on the
  extracted core.

## Attempt 2: a bootstrapped NMOS in place of S_IN's transmission gate (scratch)

- Change (scratch, schematic core only; not drawn): each S_IN a 150u/0.45u NMOS whose
  gate is held at V_in plus ~0.75 VDD through track by a 1.5 pF boot capacitor charged to
  VDD in hold (the fallback named in the architecture's S_IN budget). Eight small
  devices a side: the capacitor's charge switches, a cascoded gate pull-down, the
  input-side switch and the gate-side PMOS with its control pair; PMOS wells on the
  capacitor's top plate. The phases are PH1 and PH1B as before.
- Why: V_gs constant makes R_on flat and the channel charge nearly constant, so the
  switch no longer hangs a nonlinear capacitor on the 50 Ohm source; what is left is the
  body effect and the junctions of the boot network.
- Figures, schematic, ss_cold: 69.013 dB (HD3 -69.01 dBc, HD2 -101.3) against 61.558 dB
  for the same project without the change (both with attempt 1's clock, lead 31.7u):
  +7.5 dB.
- What limits it: see attempt 3.

## Attempt 3

(pending)

## Best figures

(pending)
