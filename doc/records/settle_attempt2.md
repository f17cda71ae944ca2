# Hold settling from CLK's fall, attempt 2 of 3: the OTA's first-stage reset

The row and the bench are those of attempt 1 ("Hold settling from CLK's fall, attempt 1
of 3"). Runs: `signoff sim signoff/saplow.toml settle --corner C` and `make signoff`
(schematic), with attempt 1's clock generator.

## What limits it

After attempt 1, ph2 rises 1.45 to 2.84 ns after CLK's fall, and the hold loop takes
8.0 ns (ss_hot) and 8.5 ns (ss_cold) more. The OTA's first stage is shorted by a reset
switch (PH2B high, so through track) so that the hold starts from its balanced point;
at ~1 kOhm (4u NMOS, 8u PMOS) the imbalance left on V1P-V1N at ph2's rise adds to the
step that the loop has to slew.

## The attempt

- Change (committed): the reset switch doubled, 8u NMOS and 16u PMOS, two fingers each
  (~0.5 kOhm).
- Figures, settle bench, schematic:

  | Corner | Reset ~1 k: settled | read error at CLK's rise | Reset ~0.5 k: settled | read error |
  |---|---|---|---|---|
  | tt | 8.87 ns | 0.020 mV | 8.82 ns | 0.028 mV |
  | ss_hot | 10.88 ns | 0.179 mV | 10.54 ns | 0.114 mV |
  | ss_cold | 11.02 ns | 0.209 mV | 10.77 ns | 0.154 mV |
  | ff_cold | 8.05 ns | 0.036 mV | 8.00 ns | 0.033 mV |

  With the ~1 k reset the read error at ss_cold, 0.209 mV, missed the project's row
  read_settled (0.2 mV); with ~0.5 k every row of `make signoff` other than settling
  is met (hold_pm 61.76 deg at ff_cold, hold_pm_mc 60.02 deg, power 8.63 mW at tt).
- What limits it now: still the hold loop, 7.7 ns (ss_hot) and 8.2 ns (ss_cold) from
  ph2's rise. The row stays missed by 0.54 and 0.77 ns.
