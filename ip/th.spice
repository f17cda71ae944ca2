* saplow_th: analog top
* Wire loads stand outside the core so the extracted core replaces its inner ones;
* saplow_th_rails has one supply pin a block for the power bench

.subckt saplow_th_rails VDDCORE VDDOTA VDDBIAS VDDCLK VSS DVDD INP INN OUTP OUTN VCM
+ IBIAS CLK TRK NR_EN PD

* clock generator
xclk VDDCLK VSS DVDD CLK TRK NR_EN PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B PTS PTG
+ saplow_clkgen

* bias bank
xbias VDDBIAS VSS IBIAS PD VBN VBNC VBP VBPC VBT VBTC saplow_bias

* sampling core
* the preamp tail on VBT, VBTC, switched by PTS, PTG
xcore VDDCORE VSS INP INN OUTP OUTN XP XN VBT VBTC PH1 PH1B PH1E PH1EB PH1R PH1RB
+ PH2 PH2B PTS PTG saplow_core

* hold OTA: X+ on INN closes a negative loop through the flipped-around Cs
xota VDDOTA VSS XN XP OUTP OUTN VCM PH2B PH2 VBN VBP VBPC saplow_ota

* ---- ESTIMATED WIRE LOADS ----
* X: ~60 um Metal3; every fF lowers beta
xcwxp XP VSS cparasitic c=7f
xcwxn XN VSS cparasitic c=7f
* OUT: ~250 um Metal2
xcwop OUTP VSS cparasitic c=30f
xcwon OUTN VSS cparasitic c=30f
* inner loads, schematic core only (core_wires = 1)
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
* IN: ~250 um Metal2
xcwip INP VSS cparasitic c=30f
xcwin INN VSS cparasitic c=30f
* phase lines, ~350 um Metal2
xcwp1 PH1 VSS cparasitic c=40f
xcwp1b PH1B VSS cparasitic c=40f
xcwp2 PH2 VSS cparasitic c=40f
xcwp2b PH2B VSS cparasitic c=40f
xcwp1e PH1E VSS cparasitic c=30f
xcwp1eb PH1EB VSS cparasitic c=30f
xcwp1r PH1R VSS cparasitic c=30f
xcwp1rb PH1RB VSS cparasitic c=30f
xcwpts PTS VSS cparasitic c=30f
xcwptg PTG VSS cparasitic c=30f
* bias lines, ~200 um Metal2
xcwvbn VBN VSS cparasitic c=25f
xcwvbnc VBNC VSS cparasitic c=25f
xcwvbt VBT VSS cparasitic c=25f
xcwvbtc VBTC VSS cparasitic c=25f
.ends saplow_th_rails

.subckt saplow_th VDD VSS DVDD INP INN OUTP OUTN VCM IBIAS CLK TRK NR_EN PD
xrails VDD VDD VDD VDD VSS DVDD INP INN OUTP OUTN VCM IBIAS CLK TRK NR_EN PD saplow_th_rails
.ends saplow_th
