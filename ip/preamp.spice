* saplow_preamp: resistively loaded NMOS GM preamp with R_FB
* No DC current in R_FB (it ends on a gate): X = Y = VDD - I_D*R_L in track
.subckt saplow_preamp VDD VSS XP XN WP WN YP YN VBT VBTC PTS PTG TAIL TAILM
.param ext=0.6u
* ---- INPUT PAIR ----
* one instance per half, to mismatch apart
* 160u/0.45u, gm ~5.8 mS at 0.48 mA; 240u gave 15% more gm, 70 fF more on X and no
* less noise
* sigma(Vos) ~4.7 mV at tt as one ng=16 instance a half: the kit draws its 3 nm
* length mismatch once an instance, not by area (1.1 mV/nm at the gate at 0.45u);
* W*L 72 um2 sets only the ~1.2 mV of the area-scaled draws. The drawn pair, 16
* separate fingers a half, averages the length draw: ~1.6 mV on X
.param wpair=160u lpair=0.45u ngpair=16
XM1P YP XP TAIL VSS sg13_hv_nmos w={wpair} l={lpair} ng={ngpair}
+ ad={ngpair/2*wpair/ngpair*ext} pd={ngpair*(wpair/ngpair+ext)}
+ as={(ngpair/2+1)*wpair/ngpair*ext} ps={(ngpair+2)*(wpair/ngpair+ext)}
XM1N YN XN TAIL VSS sg13_hv_nmos w={wpair} l={lpair} ng={ngpair}
+ ad={ngpair/2*wpair/ngpair*ext} pd={ngpair*(wpair/ngpair+ext)}
+ as={(ngpair/2+1)*wpair/ngpair*ext} ps={(ngpair+2)*(wpair/ngpair+ext)}
* ---- TAIL ----
* 40 units under 40 cascode units, 1.0 mA; m copies share one mismatch draw, which
* moves only the common mode
XMT  TAILM TG  TAILS VSS sg13_hv_nmos w=4u l=1u   m=40 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMTC TAIL  TGC TAILM VSS sg13_hv_nmos w=4u l=0.5u m=40 ad=2.4p as=2.4p pd=9.2u ps=9.2u
* ---- TAIL SWITCH ----
* Off in hold: PTG opens the gate switches first, then PTS cuts the source; on again
* in reverse. The gates keep their own charge while off, so VBT and VBTC give back
* only the switches' injection.
* source switch 80u/0.45u: 17 mV at 1 mA (tt); saplow_bias's branch T has its 1/40 replica
* drawn as 20 fingers of 4u; written with 20 here, track_noise's operating point at
* ss_cold came only from ngspice's transient fallback
XMS  TAILS PTS VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
+ ad={4*10u*ext} pd={8*(10u+ext)} as={5*10u*ext} ps={10*(10u+ext)}
* gate switches, minimum: no DC current, their charge is set by size
XMSG  TG  PTG VBT  VSS sg13_hv_nmos w=1u l=0.45u ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
XMSGC TGC PTG VBTC VSS sg13_hv_nmos w=1u l=0.45u ad={1u*ext} pd={2*(1u+ext)} as={1u*ext} ps={2*(1u+ext)}
* ---- R_L, R_FB ----
* R_L 2 x 994 Ohm: X at 2.33 V (tt), 1.91-2.74 V over corners
* R_FB 8 x 709 Ohm, R_FB/R_L 2.85: noise 0.52 of 2kT/Cs against tau 1.34 ns (1.57 ns
* ss_hot); not 4-5, as C_X holds the pair's Cgd times (1+A) and the OTA's input
* same width and orientation as R_L, so the ratio tracks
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
