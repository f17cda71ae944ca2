# SFDR stretch row, attempt 3 of 3: the bootstrapped switch larger

The row, the runs and what limits the SFDR are in the record of attempt 1; the
bootstrapped switch's netlist is in the record of attempt 2.

## The attempt

- Change (scratch, schematic): attempt 2 with the NMOS at 250u/0.45u and the boot
  capacitor at 2 pF.
- Why: if the body effect's R_on swing or the gate's lift (the boot capacitor against
  the gate's own capacitance) set attempt 2's -69 dBc, a wider switch with a stiffer
  boot would lower it.
- Figures, schematic, ss_cold: 68.875 dB (HD3 -68.88 dBc, HD2 -95.9 dBc): no gain.
- What limits it: not the switch's R_on. What is left at -69 dBc on the schematic at
  ss_cold is the hold (its read-time error is now 0.12 mV), X's residual through the
  pair (-82.5 dBc in the earlier split) and the junctions of the boot network on the
  input; the split was not rerun with the bootstrap.

## Best figures and where this stops

Three attempts missed 70 dB at ss_cold; per the plan of this step the work stops here.

- On the drawn core (the row's judge), the best at ss_cold is CI's 63.60 dB before
  attempt 1 and 63.37 dB after it; attempt 1 is kept because the held output must be
  settled when it is read (row read_settled), not for the SFDR.
- On the schematic, the bootstrapped S_IN gives 69.0 dB at ss_cold against 61.6 dB
  with the transmission gate, and 66.5 against 63.0 dB at ss_hot. The extracted core has read ~2 dB above the schematic at
  ss_cold (63.4 against 61.6 dB), so a drawn bootstrap might reach 70 dB there; that is
  a guess until the switch is drawn, extracted and run.
- Next: draw the bootstrapped switch in the core (8 small devices and a 1.5 pF boot
  capacitor a side, PMOS wells on the capacitor's top plate), rerun the split at
  ss_cold with it, and check the boot network's voltages against the kit's ratings
  (the capacitor's top plate reaches V_in + VDD, ~5.75 V at 3.6 V).
