# SFDR stretch row, attempt 1 of 3: the held output settled when it is read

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
range and its NMOS at the top, so its channel (~0.8 pF of PMOS gate, an estimate) is a strongly nonlinear
capacitor on the pin, and its R_on moves 22-30 Ohm over the range (ron_sweep).

## The attempt

- Change (committed): ph2 ~1 ns longer at the slow corners through the clock
  generator's REQ delay, with AD rising with A so that the track keeps its length
  (design notes, "Margins before the rest is drawn", entries 1-3). The read error of
  the settle bench's full-scale step falls from 0.319 to 0.124 mV at ss_cold and from
  0.233 to 0.092 mV at ss_hot.
- Why: to remove the hold's read-time term (-69.6 dBc at ss_cold).
- Figures, extracted core, 9.375 MHz:

  | Corner | Before (CI, cd336ac) | Lead 31.7u (first cut) | Final (lead 36u) |
  |---|---|---|---|
  | tt | 69.98 dB | - | 69.43 dB (HD3 -69.43 dBc) |
  | ss_hot | 64.5 dB | 65.44 dB | 64.66 dB (HD3 -64.66 dBc) |
  | ss_cold | 63.60 dB | 63.40 dB | 63.37 dB (HD3 -63.37 dBc) |
  | ff_cold | 69.0 dB | - | 69.05 dB (HD3 -69.05 dBc) |

  Runs: `signoff sim signoff/saplow_core.toml sfdr --corner C` (ss_hot, ss_cold and
  ff_cold), tt and ss_cold also in `make sfdr-sweep` at bin 15.
- What limits it: the third harmonic, at every corner. The longer hold moved the SFDR
  by -0.6 to +0.9 dB, not towards 70 dB: at ss_cold the hold's term was partly in
  antiphase with the input's, so removing it uncovered S_IN's input term, about
  -63.4 dBc on the extracted core. The first cut and the final differ by 0.8 dB at
  ss_hot, for a lead 0.07 ns longer and a hold that much shorter (read error 0.083
  against 0.092 mV); the cause of that step was not isolated, and it is of the size
  that the solver (KLU against Sparse) moved the figure at tt (0.17 dB, design notes,
  "Corners, crossings, the drawn core and CI's cost", entry 10) only in part.
