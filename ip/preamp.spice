* saplow_preamp: resistively loaded NMOS differential GM preamp with its feedback resistors.
* Track-phase noise-reducing loop (one half): X -> M1 -> Y -> R_FB -> W -> (S_FB in the core) -> X.
* Ports: XP XN = pair gates (the summing nodes X); YP YN = pair drains; WP WN = far ends of
*        R_FB; VBN VBNC = tail bias and cascode bias from saplow_bias (unit contract: a
*        sg13_hv_nmos w=4u l=1u carries 25 uA at VBN with its drain held by a w=4u l=0.5u
*        cascode whose gate is VBNC).
*
* DC: no current flows in R_FB (it ends on a gate), so X = Y = VDD - I_D*R_L in track:
*     3.3 - 0.49 mA*1.99k = 2.33 V at typical; R_L*I_D ~ 1 V centres X in its 1.9-2.75 V
*     window over supply (3.0-3.6 V) and rppd (+-10%) corners.
* Loop: G = (1+A)/(R_L+R_FB) with A = gm*(R_L||ro) ~ 8.5; tau = C_X,eff/G. C_X,eff ~ 1.75 pF
*     holds the pair's Cgd Miller-multiplied by (1+A) (~0.4 pF) and the OTA's input
*     (~0.2 pF), which is why R_FB/R_L is 2.85 and not 4-5: at 3.4 the noise loop's tau
*     was 1.8 ns at ss_hot already with a 60 fF OTA stand-in.
* Noise per side (units kT/Cs): (C_X/Cs)*(gamma*A*R_L + R_L + R_FB)/((1+A)*(R_L+R_FB)).
*
* Junction areas: single-finger devices use ad = as = w*0.6u, pd = ps = 2*(w+0.6u);
* ng-finger devices (ng even) use the rule in tg.spice, drain on the inner strips.
.subckt saplow_preamp VDD VSS XP XN WP WN YP YN VBN VBNC TAIL TAILM
.param ext=0.6u
* Input pair, one instance per half (they must mismatch independently).
* 160u/0.45u, 16 fingers of 10u: gm ~5.8 mS at 0.48 mA (gm/Id ~12). 240u gave 15% more
* gm but 70 fF more Cgs+Cgd on X and no less noise; W*L = 72 um2 for sigma(Vos) ~1 mV.
.param wpair=160u lpair=0.45u ngpair=16
XM1P YP XP TAIL VSS sg13_hv_nmos w={wpair} l={lpair} ng={ngpair}
+ ad={ngpair/2*wpair/ngpair*ext} pd={ngpair*(wpair/ngpair+ext)}
+ as={(ngpair/2+1)*wpair/ngpair*ext} ps={(ngpair+2)*(wpair/ngpair+ext)}
XM1N YN XN TAIL VSS sg13_hv_nmos w={wpair} l={lpair} ng={ngpair}
+ ad={ngpair/2*wpair/ngpair*ext} pd={ngpair*(wpair/ngpair+ext)}
+ as={(ngpair/2+1)*wpair/ngpair*ext} ps={(ngpair+2)*(wpair/ngpair+ext)}
* Tail: 40 bias units (1.0 mA) under 40 cascode units; copies by m share one mismatch
* draw, which is fine here (tail mismatch moves only the common mode).
XMT  TAILM VBN  VSS   VSS sg13_hv_nmos w=4u l=1u   m=40 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMTC TAIL  VBNC TAILM VSS sg13_hv_nmos w=4u l=0.5u m=40 ad=2.4p as=2.4p pd=9.2u ps=9.2u
* R_L = 2 rppd segments of w=2u l=7.4u (994 Ohm each at typical: 260 Ohm/sq plus two
* 17.5 Ohm heads): 1.99k puts X at 2.33 V at typical and centres it in its 1.9-2.75 V
* window over corners (1.91 V at ss_hot, 2.74 V at ff_cold); A = gm*(R_L||ro) ~ 8.5.
* R_FB = 8 segments of w=2u l=5.2u (709 Ohm each): 5.67k, R_FB/R_L = 2.85. The ratio trades
* the noise (0.52 of 2kT/Cs at typical) against the loop's speed (tau 1.34 ns at typical,
* 1.57 ns at ss_hot). Same width and orientation as R_L so that the ratio tracks.
.param wr=2u lrl=7.4u lrf=5.2u
XRLP1 VDD  RLP   VSS rppd w={wr} l={lrl}
XRLP2 RLP  YP    VSS rppd w={wr} l={lrl}
XRLN1 VDD  RLN   VSS rppd w={wr} l={lrl}
XRLN2 RLN  YN    VSS rppd w={wr} l={lrl}
XRFP1 YP   FP1   VSS rppd w={wr} l={lrf}
XRFP2 FP1  FP2   VSS rppd w={wr} l={lrf}
XRFP3 FP2  FP3   VSS rppd w={wr} l={lrf}
XRFP4 FP3  FP4   VSS rppd w={wr} l={lrf}
XRFP5 FP4  FP5   VSS rppd w={wr} l={lrf}
XRFP6 FP5  FP6   VSS rppd w={wr} l={lrf}
XRFP7 FP6  FP7   VSS rppd w={wr} l={lrf}
XRFP8 FP7  WP    VSS rppd w={wr} l={lrf}
XRFN1 YN   FN1   VSS rppd w={wr} l={lrf}
XRFN2 FN1  FN2   VSS rppd w={wr} l={lrf}
XRFN3 FN2  FN3   VSS rppd w={wr} l={lrf}
XRFN4 FN3  FN4   VSS rppd w={wr} l={lrf}
XRFN5 FN4  FN5   VSS rppd w={wr} l={lrf}
XRFN6 FN5  FN6   VSS rppd w={wr} l={lrf}
XRFN7 FN6  FN7   VSS rppd w={wr} l={lrf}
XRFN8 FN7  WN    VSS rppd w={wr} l={lrf}
.ends saplow_preamp
