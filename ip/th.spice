* Saplow analog top: the fully differential track-and-hold.
*
* The estimated wire loads of the core's nets stand here, outside the core
* subcircuit, so that the extracted core replaces its inner ones without touching its
* schematic. They are the kit's cparasitic (scaled by the corner's cap_cpara).
*
* saplow_th_rails is the top with one supply pin per block, so that a bench can
* read each block's current; saplow_th ties them to VDD and is the IP's top.

.subckt saplow_th_rails VDDCORE VDDOTA VDDBIAS VDDCLK VSS DVDD INP INN OUTP OUTN VCM
+ IBIAS CLK TRK NR_EN PD

* Clock generator: CLK (DVDD level) to the VDD-level phases and complements.
xclk VDDCLK VSS DVDD CLK TRK NR_EN PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B saplow_clkgen

* Bias bank: 20 uA into IBIAS; PD high turns every current off.
xbias VDDBIAS VSS IBIAS PD VBN VBNC VBP VBPC saplow_bias

* Sampling core: switches, Cs, the GM preamp with R_L and R_FB.
xcore VDDCORE VSS INP INN OUTP OUTN XP XN VBN VBNC PH1 PH1B PH1E PH1EB PH1R PH1RB
+ PH2 PH2B saplow_core

* Hold OTA. OUTP-OUTN = +A*(INP-INN), so X+ drives the inverting input and the
* flipped-around Cs (OUTP to XP) closes a negative loop. RST = not ph2.
xota VDDOTA VSS XN XP OUTP OUTN VCM PH2B PH2 VBN VBP VBPC saplow_ota

* ---- Estimated wire loads (to ground), until the core is drawn ----
* X from the core's edge to the OTA input, ~60 um of Metal3 at ~0.12 fF/um. X is the
* most sensitive net: every fF lowers beta.
xcwxp XP VSS cparasitic c=7f
xcwxn XN VSS cparasitic c=7f
* OUT: S_FL and S_OR to the OTA's output and the pin, ~250 um of Metal2.
xcwop OUTP VSS cparasitic c=30f
xcwon OUTN VSS cparasitic c=30f
* Inside the core, for its schematic only (core_wires = 1; the extracted core carries
* its own): X, the Cs top plates to the preamp gates, 8 fF; P, the Cs bottom plates with
* S_IN and S_FL, 20 fF; Y, the pair's drains to R_L, R_FB and S_YS, 5 fF; W, R_FB to
* S_FB and S_BY, 3 fF. The configuration sets core_wires (signoff/core_*.spice).
.if (core_wires == 1)
xcwxpi XP VSS cparasitic c=8f
xcwxni XN VSS cparasitic c=8f
xcwpp xcore.pp VSS cparasitic c=20f
xcwpn xcore.pn VSS cparasitic c=20f
xcwyp xcore.yp VSS cparasitic c=5f
xcwyn xcore.yn VSS cparasitic c=5f
xcwwp xcore.wp VSS cparasitic c=3f
xcwwn xcore.wn VSS cparasitic c=3f
.endif
* IN: pin to S_IN, ~250 um of Metal2.
xcwip INP VSS cparasitic c=30f
xcwin INN VSS cparasitic c=30f
* Phase lines from the clock generator across the core, ~350 um of Metal2 each.
xcwp1 PH1 VSS cparasitic c=40f
xcwp1b PH1B VSS cparasitic c=40f
xcwp2 PH2 VSS cparasitic c=40f
xcwp2b PH2B VSS cparasitic c=40f
xcwp1e PH1E VSS cparasitic c=30f
xcwp1eb PH1EB VSS cparasitic c=30f
xcwp1r PH1R VSS cparasitic c=30f
xcwp1rb PH1RB VSS cparasitic c=30f
* Bias lines into the core's tail, ~200 um of Metal2.
xcwvbn VBN VSS cparasitic c=25f
xcwvbnc VBNC VSS cparasitic c=25f
.ends saplow_th_rails

.subckt saplow_th VDD VSS DVDD INP INN OUTP OUTN VCM IBIAS CLK TRK NR_EN PD
xrails VDD VDD VDD VDD VSS DVDD INP INN OUTP OUTN VCM IBIAS CLK TRK NR_EN PD saplow_th_rails
.ends saplow_th
