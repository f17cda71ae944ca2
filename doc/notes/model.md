# model: the real-number model and its agreement bench

Files: `model/saplow_th.sv` (the model), `model/saplow_th_tb.sv` (its record bench),
`benches/model.py` with the decks `benches/model_track.sp` and `benches/model_blocks.sp`
(command bench `model`, row model_agreement), `meas.spectrum.sndr` with
`tests/test_sndr.py`.

Every figure below comes from `signoff sim signoff/saplow.toml model --corner C` unless
it says otherwise; all transistor figures are schematic figures (saplow_core, saplow_ota,
saplow_bias with the estimated wire loads).

## The model

Module `saplow_th` (clk, trk, nr_en, pd, real vinp, vinn; real voutp, voutn). Per period:

- clk high (track): outputs at VCM (S_OR shorts them, the OTA is reset); trk and nr_en
  are taken at clk's rise, which is what the clock generator's latches (transparent while
  clk is low) hold through the track phase. trk = 0 skips the track phase: the output
  keeps the held value.
- clk's fall + T_AP (S_FB opens): v_s = v_in,d + n_track, n_track ~ N(0, ratio * 2kT/Cs)
  with ratio the noise-reducing or the conventional figure as nr_en was latched.
- hold: target = v_s / (1 + 1/(A0 beta)) + n_hold, beta = Cs/(Cs + Cp), so the gain error
  is (1 + Cp/Cs)/A0; n_hold ~ N(0, vn_hold^2). The output starts from 0 (shorted) and
  settles with tau = 1/(2 pi f_u), each step limited to the slew rate.
- pd = 1: outputs 0 V; after pd falls they stay at 0 V for T_WAKE_NS (default 1000 ns).
- Noise from `$dist_normal` with the integer `seed` (plusarg SEED, default 1). +NOISE=0
  turns all noise off, +HOLD_NOISE=0 the hold noise only.

### Track-phase noise (per side, units kT/Cs)

The model solves the small-signal nodal equations of one half circuit in track at each
frequency and integrates each source's density through its transfer to the island charge
q (the charge that crosses S_FB), 10 kHz to 100 GHz, 40 points a decade, trapezoid.
P is folded into X: R = R_s + R_on,in in series with Cs gives X the admittance
y_s = sCs/(1 + sRCs). With g_f = 1/R_FB, g_sw = 1/R_on,fb, g_L = 1/R_L + g_ds:

    X:  (y_s + sCp + g_sw) v_x - sCgd v_y - g_sw v_w                   = i_x
    Y:  (g_m - sCgd) v_x + (g_L + g_f + s(Cgd + C_Y)) v_y - g_f v_w    = i_y
    W:  -g_sw v_x - g_f v_y + (g_f + g_sw + sC_W) v_w                  = i_w
    q/Cs = (g_sw (v_w - v_x) + i_sw) / (s Cs)

| Source | Density | Injection (i_x, i_y, i_w; i_sw) |
|---|---|---|
| source 50 Ohm and S_IN | 4kT R | (y_s e, 0, 0; 0) |
| pair drain current, R_L | 4kT (gamma g_m (1 + f_k/f) + 1/R_L) | (0, 1, 0; 0) |
| R_FB | 4kT/R_FB | (0, -1, 1; 0) |
| S_FB | 4kT/R_on,fb | (1, 0, -1; 1) |
| pair's induced gate noise | S_ig(1 GHz) (f/1 GHz)^2 | (1, 0, 0; 0) |

ratio = integral of the summed |q/Cs|^2 S over kT/Cs; the halves are independent, so
the differential power over 2kT/Cs is the same number. Conventional mode (S_BY closed):
R_FB is replaced by R_FB || R_on,by. With Cgd = C_Y = C_W = 0 and R -> 0 the equations
reduce to the first-order formula of the Saplow architecture (Budgets table),
(C_X/Cs)(gamma A R_L + R_L + R_F)/((1+A)(R_L+R_F)), plus R G Cs/(C_X + R G Cs) for the
source (the closed form with the source keeps R in the first term too:
S_i (C_X^2 + R G Cs Cp)/(4 G (C_X + R G Cs) Cs kT)). Checked: with Cgd = C_Y = C_W = 0 the
numerical integral and that closed form agree to 0.1%.

Not in the model: the OTA's input devices in track (0.3% of the transistor figure at tt),
the tail and bias (common mode only), the correlation of induced gate and drain noise
(PSP's cigid 0.27), the distributed capacitance of R_FB (lumped at Y and W), and the
flicker's correlation from sample to sample (the model draws independent samples with
the integrated variance, so its spectrum is white where the transistors' has a 1/f part
below ~2 MHz).

## Where each parameter comes from (benches/model.py, at the corner)

model_track.sp: the core loaded as in use (benches/core_static.spice without its includes
of the cells, which come from $SIGNOFF_NETLIST), one thread:

- track operating point: X, Y and the tail voltage, the pair's gm (check against the
  lone device, 1%), X's common mode (printed x_cm);
- R_on of S_IN (1 A AC into P at 1 MHz, VCM's AC off: v(P) - v(INP)), of S_FB (1 A from
  X into W through the bench's S_FB copy: v(W) - v(X)), R_FB in place (Y to W);
- loop open (X held at its track voltage through 1 Ohm, S_FB's copy open, 10 MHz,
  differential currents into Y, then W): the two-port of Y and W; C_Y = Im(Y_YY)/w - Cgd,
  C_W = Im(Y_WW)/w;
- hold (X held through 1 MOhm noisy=0, as track_noise): Cs (4 cap_cmim units) and the
  bottom-plate load, Cp exactly as track_noise measures it; the OTA's gain A(f) from X to
  the outputs (10 kHz..10 GHz): A0 = |A(1 kHz)|, f_u where beta |A| = 1; the hold .noise at
  the loaded outputs (vn_hold, 10 kHz..100 GHz, referred with the gain of 1 as is);
  X's hold common mode checked against track (50 mV);
- track, noise-reducing loop and conventional: track_noise's method (the charge through
  S_FB's copy), giving noise_ratio_transistor and noise_ratio_conv_transistor; R_on of
  S_BY from R_FB || S_BY.

model_blocks.sp: XM1P with its sizes copied from the netlist's saplow_preamp, biased at
the track voltages (gate X, drain Y, source held at the tail's voltage): gm, g_ds, Cgd
(10 MHz, gate current), .noise of the drain current: gamma = S_id(1 GHz)/(4kT gm),
f_k = (S_id(100 kHz)/S_id(1 GHz) - 1) * 100 kHz, and of the gate current (S_ig at 1 GHz);
S_FB's own noise (both ends at X, its current noise: 1.005 of 4kT/R_on at tt, checked
0.8..1.25); the preamp's R_L and R_FB with the pair and tail off, Y and W at Y's track
voltage (1 kHz AC; R_L by its DC current too: 1982.5 against 1982.6 Ohm at tt).

The aperture delay comes from the same nodal equations: the phase of the sampled charge
against the source at 1 MHz gives the group delay from the sampling edge (1.49 ns with
the noise-reducing loop, 0.40 ns conventional, tt; `aperture_ns`). The whole circuit
shows ~1.6 ns (the held error of 10.6 mV on a 6.5 V/us slope in a scratch startup run
at tt, measured from ph1e's fall; design notes, "Model, control logic and the logic in
the run", entry 3). The clock generator's delay from CLK to ph1e is not in it, as the
clock generator is not among this bench's cells; a plusarg T_AP can set the whole delay.
Not measured by this bench: the slew rate (default 0.5 V/ns differential, the Saplow
architecture's target of 0.25 V/ns a side), a plusarg.

The model in Icarus (model/saplow_th_tb.sv): the input is set 1 ps before each sampling
instant to its value there, the held difference is read 1 ps before clk rises.
noise_ratio_model (the row's figure) = var(held)/gain^2 / (2kT/(Cs + C_bp)) from 40000
held samples of a zero input with hold noise off (seed 1; standard error of a variance
sqrt(2/N) = 0.7%), normalised as track_noise normalises (Cs with its 20 fF bottom-plate
load). noise_ratio_model_eq is the model's own integral, same normalisation.
noise_ratio_conv_model: 10000 samples, NR_EN = 0 (1.4%). Tones: 4096 held samples,
2 Vppd, bins 960 (9.375 MHz; 960 shares 64 with 4096, so `sndr` and `sfdr` take
coprime=False: the harmonics up to the 9th still land on bins of their own) and 2047
(19.99 MHz); floor = mean power of the bins that are neither DC, tone nor harmonic,
in dBFS per bin. The model is linear, so its SFDR is set by noise alone and is not
compared with the transistors'. The 9.375 MHz samples are in model_record_9m.txt.

## Figures

| Corner | transistor | model (record) | model (equation) | err % | conv transistor | conv model eq | SNDR 9.375 / 19.99 MHz dB | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5198 | 0.5347 | 0.5385 | 2.85 | 1.2924 | 1.2850 | 72.32 / 72.29 | 36.6 |
| ss_hot | 0.5119 | 0.5244 | 0.5282 | 2.45 | 1.1574 | 1.1441 | 71.66 / 71.64 | 38.6 |
| ss_cold | 0.4965 | 0.5140 | 0.5178 | 3.51 | 1.2247 | 1.2230 | 73.50 / 73.47 | 39.9 |
| ff_cold | 0.5396 | 0.5563 | 0.5603 | 3.10 | 1.4435 | 1.4463 | 73.21 / 73.18 | 45.6 |

CPU: user + system of `signoff sim` and its children (/usr/bin/time), one corner after
another on the shared machine. The model's SFDR (95-98 dB) and floor (-104.7 to -106.6
dBFS per bin) are noise alone.

Block figures at tt: gm 5.839 mS, g_ds 0.175 mS, gamma 0.989 (PSP's own sid gives 0.72:
the .noise figure holds the gate resistance's noise, which the loop sees as drain noise),
f_k 1.96 MHz, R_L 1982.6 Ohm, R_FB 5655.8 Ohm, R_on S_IN 21.8, S_FB 245.9, S_BY 245.9 Ohm,
Cs 1.0005 pF, Cp 0.577 pF, Cgd 40.8 fF, C_Y 86.9 fF, C_W 54.3 fF, A0 82.3 dB, beta 0.634,
f_u 171 MHz (tau 0.93 ns), vn_hold 160 uV, gain error 121 ppm.

Per-source shares at tt, transistor (ngspice's per-device contributions of the
noise-reducing run, grouped as track_noise groups them; a scratch run of this bench's
deck with `print all`) against the model's terms (same normalisation):

| | pair (drain, gate R, gate, flicker) | R_L | R_FB | S_FB | source + S_IN | OTA | total |
|---|---|---|---|---|---|---|---|
| transistor | 0.235 | 0.020 | 0.185 | 0.027 | 0.046 | 0.003 | 0.518 |
| model | 0.244 | 0.019 | 0.173 | 0.054 | 0.048 | - | 0.538 |

The model puts twice the transistors' noise on S_FB and 7% less on R_FB. A likely cause,
not verified: C_W is lumped at W, while part of it (R_FB's own distributed capacitance,
and the bench copy's junction on the ammeter side, which track_noise counts in the island)
does not sit where the model puts it.

Planted fault rfb_short (R_FB segments 0.52u) on a copy of the project at tt: R_FB
817.6 Ohm, noise_ratio_model 1.046, equation 1.053 (row model_noise_ratio: at most 0.7,
missed as intended), transistor 1.030, agreement 1.6%; 40.5 s CPU.

## Attempts (tt, scratch Python of the same equations with the bench's tt block figures)

1. The architecture's formula with S_FB in R_F, g_ds in R_L and the R G Cs term:
   0.4847 against 0.5198 (-6.8%).
2. Plus the pair's flicker (f_k from its own .noise) and Cgd as a branch from X to Y
   (Cp - Cgd to ground): 0.4886 (-6.0%). Cgd moved noise from the pair (0.29 -> 0.24) to
   R_FB (0.13 -> 0.17).
3. Plus nodes Y and W with their measured capacitances, S_FB's own noise at W and the
   pair's induced gate noise: 0.5385 (+3.6%); the model as built (record 0.5347, +2.85%).
   C_W alone is worth +0.045: S_FB's noise charges W's 54 fF.

## Failures, causes and fixes

- R_on vectors missing: a `let` vector lives in the plot of the analysis that made it; the
  next `ac` made a new plot. Fix: print each one to its own file right after its run.
- Identical spectra for the gate and switch noise: S_FB's `.noise` input source had no AC
  value, so ngspice ran nothing, warned once, and `setplot previous` wrote the last run's
  plot again. Fix: AC 1 on that source, and the bench fails on "has no AC value".
- `setplot noiseN` by number failed: ngspice numbers its plots across analysis kinds
  (op5, ac7, noise7). Kept `setplot previous` after each `.noise`, as track_noise does.
- Model race: trk was latched and the held state cleared in two `always @(posedge clk)`
  blocks, so the first track after a skip read the old trk and kept holding. Fix: one
  block latches trk, nr_en and clears the hold.
- `spectrum.sfdr` refuses 960 cycles of 4096 (gcd 64). Added coprime=False (default
  unchanged), which requires the harmonics up to max_order on bins of their own.
- Two corners of this bench started together: signoff refused the second ("another run is
  using build/signoff/saplow.sim.model"). Run corners one after another.
- Cost: Icarus time per 40000 held samples 5.9 s at 250 ps output steps, 2.8 s at 1000 ps
  (same held values: each step is the exact exponential); the bench uses 500 ps.
