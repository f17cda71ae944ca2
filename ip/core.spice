* saplow_core: sampling core, both halves
* Cs top plate on X, bottom plate (larger parasitic) on P; wire loads in the analog top
.include tg.spice
.include preamp.spice

* S_FB cell, sized once: track_noise and preamp_loop open the core's and close a copy
.subckt saplow_sw_fb A B G GB VDD VSS
XT A B G GB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4
.ends saplow_sw_fb

.subckt saplow_core VDD VSS INP INN OUTP OUTN XP XN VBT VBTC
+ PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B PTS PTG

* ---- SWITCHES AND CS ----
* S_IN: R_on 20.8-23.5 Ohm over VCM +- 0.5 V (tt); PMOS 4x: the NMOS loses overdrive
* to body effect above VCM
XSINP PP INP PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40
XSINN PN INN PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40

* Cs 1 pF: four 250 fF units, one instance each to mismatch
XCP1 XP PP cap_cmim w=12.86u l=12.86u
XCP2 XP PP cap_cmim w=12.86u l=12.86u
XCP3 XP PP cap_cmim w=12.86u l=12.86u
XCP4 XP PP cap_cmim w=12.86u l=12.86u
XCN1 XN PN cap_cmim w=12.86u l=12.86u
XCN2 XN PN cap_cmim w=12.86u l=12.86u
XCN3 XN PN cap_cmim w=12.86u l=12.86u
XCN4 XN PN cap_cmim w=12.86u l=12.86u

* S_FL: R_on ~90 Ohm, a hold-loop zero with Cs
XSFLP PP OUTP PH2 PH2B VDD VSS saplow_tg wn=30u wp=120u ngn=4 ngp=12
XSFLN PN OUTN PH2 PH2B VDD VSS saplow_tg wn=30u wp=120u ngn=4 ngp=12

* S_FB: PMOS carries it, X at 1.9-2.75 V leaves the NMOS no overdrive; small, its
* junction loads X
XSFBP XP WP PH1E PH1EB VDD VSS saplow_sw_fb
XSFBN XN WN PH1E PH1EB VDD VSS saplow_sw_fb

* S_BY: R_FB bypass, ph1r (or all track at NR_EN = 0)
XSBYP WP YP PH1R PH1RB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4
XSBYN WN YN PH1R PH1RB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4

* S_YS: kills preamp gain in hold
XSYS YP YN PH2 PH2B VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4

* S_OR: output reset, ~200 Ohm
XSOR OUTP OUTN PH2B PH2 VDD VSS saplow_tg wn=10u wp=20u ngn=2 ngp=2

* ---- PREAMP ----
* TAIL, TAILM brought up so benches probe the same names in the extracted core
* VBT, VBTC: the tail's own lines; PTS, PTG: its source and gate switches
XPRE VDD VSS XP XN WP WN YP YN VBT VBTC PTS PTG TAIL TAILM saplow_preamp
.ends saplow_core
