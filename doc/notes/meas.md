# meas: measurement package (notes)

`meas/` (numpy, scipy only), tested by `python3 -m pytest -q` from the checkout root.

## Contract and conventions

- `meas.raw.read(path) -> list[Plot]`, `meas.raw.find(path, kind) -> Plot`: an own reader
  of ngspice raw files, binary and ascii, real and complex, several plots a file
  (`set appendwrite`, or `ngspice -r`). `find` prefers a match at the start of a word
  ('ac' finds 'AC Analysis', not 'DC transfer characteristic'; 'op' finds 'Operating
  Point'), then any plot containing the text. Vector names are lower case; lookup is
  case-insensitive. Every fault raises `RawError("<path>: <fault>: ...")` with the fault
  word one of `missing`, `empty`, `truncated`, `garbled`, or names the absent plot or
  vector.
- ngspice's `onoise_spectrum` is a density in V/sqrt(Hz): square it before
  `meas.noise.integrate` (V^2/Hz in, V^2 out; trapezoid over the points given, band edges
  interpolated). `onoise_total` in the 'Integrated Noise' plot is in V rms.
- `meas.spectrum.sfdr(samples, cycles, max_order=9)`: rectangular window, coherent
  record only (integer cycles, gcd(cycles, N) = 1, cycles < N/2, else ValueError).
  SFDR over every bin but DC. `worst_order` is the smallest harmonic order 2..9 whose
  aliased bin is the worst spur's, 0 when none is (for 64/15 the bins of orders 2..9 are
  30, 19, 4, 11, 26, 23, 8, 7).
- `meas.settle.settling_time`: the last exit from the band counts (a late glitch sets
  t_s); a record that ends outside the band raises `SettleError`.
- `meas.loop.phase_margin(f, T)`: T is the return ratio (+A0 at low frequency). Raises
  `LoopError` on a flipped sign (|arg T(f0)| > 90 deg), on |T(f0)| <= 1 and with no
  downward unity crossing; with several downward crossings the worst PM is returned.
- `meas.loop.tian(v_a, i_pr)`: probe `Vtian B A DC 0 AC {vac}`, `Itian 0 A DC 0 AC {iac}`
  in the cut (A drives, B is driven); run V (vac=1, iac=0) gives v_a = V(A), run I
  (vac=0, iac=1) gives i_pr = i(Vtian); T = (i_pr - v_a)/(1 + v_a - i_pr), which equals
  Middlebrook's (T_v T_i - 1)/(T_v + T_i + 2) (derived in the docstring, checked on random
  admittances). Fully differential: `tian_pair(v_ap, v_an, i_p, i_n, 'dm'|'cm')` with
  the N-half probe at 180 deg for dm, at 0 deg for cm. Two runs in one deck:
  `alter @vtian[acmag] = 0` / `alter @itian[acmag] = 1` between two `ac` lines, both
  written to one raw file with `set appendwrite`.

- `meas.wave` (the skeleton's module, kept as committed; tests/test_wave.py is new):
  `crossings(t, v, level, 'rise'|'fall'|'both')`, `value_at(t, v, when)`,
  `period_means(t, v, t0, period)`; `WaveError` (a ValueError) on anything it can't
  give. (A first cut of this package overwrote it in the working tree by mistake; the
  committed version is restored and passes the new tests.)

## Tests (tests/, inputs in tests/cases/)

| Test | Input | Result |
|---|---|---|
| raw forms | `rc_raw.cir` (RC, tran + ac + op, binary and ascii, three plots a file) | AC within 1e-6 of 1/(1+j w RC); binary = ascii |
| raw faults | cut copies (10%, 50%, 99.9%, inside the header), garbled header keys, numbers, flags, variable list, NaN bytes, stray bytes, random bytes, missing, empty | each RawError naming file and fault |
| kT/C | `rc_noise.cir` (1 kOhm, 1 pF, .temp 85, 1 kHz..1 THz) | integral / kT/C = 1.002 (limit 2%) |
| SFDR | synthetic 64-sample tones, HD2 -72 dBc, HD3 -80 dBc, spurs at bins 1 and 32 | within 0.1 dB, worst bin/order right in both orders |
| settling | exponential (tau ln 1000), late glitch, ringing above and below | within 1e-4 |
| phase margin | analytic two-pole (three sets) against the exact closed form | within 0.1 deg, f_u within 0.5% |
| Tian | `tian_se.cir` (single loop with loading at the cut), `tian_fd.cir` (dm and cm loops differ) | T within 1e-6 of the closed form; planted errors caught |
| wave | sine crossings both edges, a square-wave current's period means | within 1e-13 s / 0.2% |

Each figure's test also plants a factor of 2, a swapped edge and a flipped sign and
shows each moved beyond the tolerance or rejected. No xfail so far. `python3 -m pytest -q`: 64 passed in ~3 s.
