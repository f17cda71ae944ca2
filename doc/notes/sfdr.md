# SFDR: what sets it (notes)

Files: `benches/sfdr.sp` + `.py` (whole circuit, 64 held samples, coherent FFT; the
deck's `bin` parameter sets the input to bin/64 of fs, 15 by default), `make sfdr-sweep`
(`doc/records/sfdr_sweep.txt`, plot `doc/img/sfdr_sweep.png`), the attempts at the
stretch row in the three records "SFDR stretch row, attempt N of 3". The post prints HD2, HD3, the worst spur,
the aperture delay and `x_edge_pk_mv`, the peak differential voltage on X when S_FB
opens (the track loop's residual, half of it a side).

## The track loop's residual at X

In track the preamp holds X while the input drives Cs, so X carries
V_X ~ j*w*Cs/G_M,eff * V_in, in quadrature with the input: about V_in*w*tau with tau
the noise loop's time constant (1.35 ns at tt). For 0.5 V a side at 9.375 MHz that is
~40 mV a side; the bench reads 26 mV a side at tt on the schematic (x_edge_pk_mv 52.8,
differential), 29 mV at ss_cold and 34 mV at ss_hot on the extracted core. It is
frozen with the sample, so it sets the aperture delay (1.6 ns at tt); its nonlinear
part, from the pair's transfer at that swing, is a distortion term.

- The pair (160u/0.45u, ~0.48 mA a side, V_ov ~0.17 V) stays in its linear range at
  9.375 MHz: X's term was -82.5 dBc in the split at ss_cold (design notes, "Corners,
  crossings, the drawn core and CI's cost", entry 5).
- The residual grows with the input frequency: the sweep below reads it at each bin.

## R_FB/R_L: noise against the loop's speed and the SFDR

R_FB/R_L sets G_M,eff = G_M*R_L/(R_L+R_FB): a larger ratio lowers the sampled noise and
slows the loop, so X's residual and its distortion grow. Measured at tt on the schematic,
the project as in commit 1afdc3f with only R_FB's segment length changed (scratch
copies; R_FB = 8 segments of lrf, R_L = 2 of 7.4u):

| R_FB/R_L | lrf | noise_ratio | noise loop tau | loop UGF | X at the edge, a side | SFDR | HD3 | aperture delay |
|---|---|---|---|---|---|---|---|---|
| 2.0 | 3.57u | 0.597 | 1.01 ns | 124 MHz | 21.0 mV | 67.38 dB | -67.38 dBc | 1.27 ns |
| 2.85 (built) | 5.2u | 0.520 | 1.35 ns | 95 MHz | 26.4 mV | 66.38 dB | -66.38 dBc | 1.61 ns |
| 4.0 | 7.4u | 0.460 | 1.82 ns | 72 MHz | 33.5 mV | 65.04 dB | -65.04 dBc | 2.06 ns |

Runs: `signoff sim signoff/saplow.toml track_noise preamp_loop --corner tt --samples 0`
and `signoff sim signoff/saplow.toml sfdr --corner tt`, in each copy (noise ratio: an
estimate from .noise). Each step of the ratio trades 12-13% of the noise power for
1.0-1.3 dB of SFDR at tt; the residual a side follows tau (21, 26, 34 mV against 1.0,
1.35, 1.8 ns). At 4.0 the loop's 1.82 ns at tt would be longer still at ss_hot, where
4 time constants must fit in the 6.8 ns after ph1r, which is why 2.85 was built (design
notes, "Where the plan was changed").

The SFDR at tt on the schematic core (66.4 dB) is 3.6 dB under the extracted core's
(about 70 dB). The cause was not isolated; the input-side term dominates both, and it
depends on S_IN's junctions and the wiring at the pins and at P, which the schematic
only estimates.

## SFDR against the input frequency

`make sfdr-sweep` (doc/records/sfdr_sweep.txt: extracted core, commit 8eace53's circuit,
tt and ss_cold, bins 3, 7, 15, 23 and 31):

| f_in | SFDR tt | HD3 tt | X a side, tt | SFDR ss_cold | HD3 ss_cold | X a side, ss_cold |
|---|---|---|---|---|---|---|
| 1.875 MHz | 79.02 dB | -79.02 dBc | 5.4 mV | 75.75 dB | -75.75 dBc | 5.8 mV |
| 4.375 MHz | 77.06 | -77.06 | 12.5 | 70.51 | -70.51 | 13.4 |
| 9.375 MHz | 69.43 | -69.43 | 26.9 | 63.37 | -63.37 | 28.9 |
| 14.375 MHz | 63.12 | -63.12 | 41.4 | 57.96 | -57.96 | 44.5 |
| 19.375 MHz | 57.72 | -57.72 | 56.2 | 53.41 | -53.41 | 60.5 |

- X's residual is linear in f_in (5.4 to 56 mV a side, ~2.9 mV/MHz at tt): twice the
  9.375 MHz figure near fs/2, as the loop's tau predicts.
- The third harmonic is the worst spur everywhere; HD2 stays below -92 dBc.
- The SFDR falls 10-12 dB from 9.375 to 19.375 MHz. Which share of that is X's
  residual through the pair and which is S_IN's input term was not split at the high
  bins; the split at 9.375 MHz (ss_cold) puts X's term at -82.5 dBc, and the
  bootstrapped S_IN of attempt 2 would tell the two apart at 19.375 MHz.
- The sfdr row (60 dB) holds at 9.375 MHz only. Near fs/2 the circuit gives 57.7 dB at
  tt and 53.4 dB at ss_cold.
