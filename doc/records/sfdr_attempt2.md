# SFDR stretch row, attempt 2 of 3: a bootstrapped NMOS in place of S_IN's transmission gate

The row, the runs and what limits the SFDR are in the record of attempt 1.

## The attempt

- Change (scratch, schematic core only; not drawn): each S_IN a 150u/0.45u NMOS whose
  gate rides on the input through track, lifted by a 1.5 pF boot capacitor charged to
  VDD in hold (the fallback named in the architecture's S_IN budget). Eight small
  devices a side: the capacitor's two charge switches, a cascoded gate pull-down, the
  input-side switch and the gate-side PMOS with its control pair; the PMOS wells on
  the capacitor's top plate, which reaches V_in + VDD. The phases are PH1 and PH1B as
  before. The netlist is `saplow_sw_boot` in the patch below.
- Why: a gate that follows the input keeps V_gs, so R_on stays flat and the channel
  charge nearly constant, and the switch no longer hangs a nonlinear capacitor on the
  50 Ohm source; what is left is the body effect and the junctions of the boot network.
- Figures, schematic, ss_cold: 69.013 dB (HD3 -69.01 dBc, HD2 -101.3) against 61.558 dB
  (HD3 -61.56 dBc) for the same project without the change, both with attempt 1's
  first-cut clock: +7.5 dB. At ss_hot: 66.492 dB (HD3 -66.49 dBc) against 62.978 dB
  (HD3 -62.98 dBc): +3.5 dB. `signoff sim signoff/saplow.toml sfdr --corner C` in each
  copy (the ss_hot pair with the fixture's `.ic` of the latches, design notes, "Margins
  before the rest is drawn", entry 1).
- What limits it: the third harmonic still, at -69 dBc; attempt 3 asks whether it is
  the switch.

## The patch of attempts 2 and 3 (ip/core.spice)

```
--- a/ip/core.spice
+++ b/ip/core.spice
@@ -8,14 +8,34 @@
 XT A B G GB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4
 .ends saplow_sw_fb
 
+
+* bootstrapped NMOS: gate at V_in + ~0.75 VDD in track (estimate: 1.5 pF against
+* ~0.5 pF on the gate; CB charged to VDD in hold)
+.subckt saplow_sw_boot A B G GB VDD VSS wn=150u cb=1.5p
+.param ext=0.6u wb=17.3u
+XMS A GT B VSS sg13_hv_nmos w={wn} l=0.45u ng=10
++ ad={5*wn/10*ext} pd={10*(wn/10+ext)} as={6*wn/10*ext} ps={12*(wn/10+ext)}
+* boot cap, six 250 fF units
+XCB1 CT CB cap_cmim w=12.86u l=12.86u m=6
+* hold: CT to VDD, CB to VSS, gate to VSS through a cascode
+XMBP CT GT VDD CT sg13_hv_pmos w=8u l=0.4u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+XMBN CB GB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+XMGC GT VDD GM VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+XMGN GM GB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+* track: CB to the input, CT to the gate (MT on while XG = CB)
+XMIN B GT CB VSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=4.8p as=9.6p pd=17.6u ps=35.2u
+XMT GT XG CT CT sg13_hv_pmos w=16u l=0.4u ng=2 ad=4.8p as=9.6p pd=17.6u ps=35.2u
+XMXN XG G CB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
+XMXP XG GT CT CT sg13_hv_pmos w=2u l=0.4u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
+.ends saplow_sw_boot
+
 .subckt saplow_core VDD VSS INP INN OUTP OUTN XP XN VBN VBNC
 + PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B
 
 * ---- SWITCHES AND CS ----
 * S_IN: R_on 20.8-23.5 Ohm over VCM +- 0.5 V (tt); PMOS 4x: the NMOS loses overdrive
 * to body effect above VCM
-XSINP PP INP PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40
-XSINN PN INN PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40
+XSINP PP INP PH1 PH1B VDD VSS saplow_sw_boot
+XSINN PN INN PH1 PH1B VDD VSS saplow_sw_boot
 
 * Cs 1 pF: four 250 fF units, one instance each to mismatch
 XCP1 XP PP cap_cmim w=12.86u l=12.86u
```

Attempt 3: `wn=250u` on the `.subckt` line and `m=8` on the boot capacitor.
