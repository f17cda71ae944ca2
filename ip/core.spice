* saplow_core: the Saplow sampling core, both halves (the sketch shows the P half; N mirrors it).
*
*   INP -(source)- S_IN(ph1) -+- PP ==Cs 1p== XP -+- preamp gate (and OTA input INN)
*                             |                   +- S_FB(ph1e) - WP -R_FB- YP -R_L- VDD
*            OUTP -S_FL(ph2)--+                    S_BY(ph1r): WP-YP (bypasses R_FB)
*   S_YS(ph2): YP-YN     S_OR(not ph2): OUTP-OUTN
*
* Track (ph1): P follows the input; X is held at the preamp's self-bias point by the
* noise-reducing loop (G = (1+A)/(R_L+R_FB)); ph1r first closes S_BY for a fast plain
* auto-zero. Sampling edge: ph1e opens S_FB (bottom plate: the charge on X is frozen),
* then ph1 opens S_IN. Hold (ph2): S_FL flips P onto the output of the same sign, the
* OTA (INP=XN, INN=XP) returns X to its virtual ground; S_YS kills the preamp's
* differential gain so its Cgd is not Miller-multiplied onto X.
* Cs: top plate (PLUS) on X, the sensitive node; the bottom plate (Metal5, larger
* parasitic) on P, which the source or the OTA output drives.
* No wire loads in here: the analog top carries the estimated ones.
.include tg.spice
.include preamp.spice

* S_FB as its own cell: the benches that must see the current into X (track_noise:
* the sampled charge; preamp_loop: the loop cut) open the core's S_FB and close an
* identical one of their own, so its size is stated once, here.
.subckt saplow_sw_fb A B G GB VDD VSS
XT A B G GB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4
.ends saplow_sw_fb

.subckt saplow_core VDD VSS INP INN OUTP OUTN XP XN VBN VBNC
+ PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B

* S_IN: R_on 20.8-23.5 Ohm over VCM +- 0.5 V at typical (<= 30 Ohm target; 27-40 Ohm at
* ss_hot, see doc/notes/core.md); the PMOS is 4x the NMOS because the NMOS (bulk at VSS)
* loses overdrive to body effect above VCM, and the wide PMOS flattens R_on. A on P.
XSINP PP INP PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40
XSINN PN INN PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40

* Cs = 1 pF per side: four 250 fF cap_cmim units (12.86u x 12.86u, 1.5 fF/um2 plus the
* perimeter term), each its own instance so that each mismatches.
XCP1 XP PP cap_cmim w=12.86u l=12.86u
XCP2 XP PP cap_cmim w=12.86u l=12.86u
XCP3 XP PP cap_cmim w=12.86u l=12.86u
XCP4 XP PP cap_cmim w=12.86u l=12.86u
XCN1 XN PN cap_cmim w=12.86u l=12.86u
XCN2 XN PN cap_cmim w=12.86u l=12.86u
XCN3 XN PN cap_cmim w=12.86u l=12.86u
XCN4 XN PN cap_cmim w=12.86u l=12.86u

* S_FL: flips P onto the output in hold; R_on ~90 Ohm at VCM (<= 100 Ohm target, it sets
* a hold-loop zero with Cs and adds hold noise). A on P.
XSFLP PP OUTP PH2 PH2B VDD VSS saplow_tg wn=30u wp=120u ngn=4 ngp=12
XSFLN PN OUTN PH2 PH2B VDD VSS saplow_tg wn=30u wp=120u ngn=4 ngp=12

* S_FB: closes the noise-reducing loop (X to the far end of R_FB). X sits at 1.9-2.75 V,
* where the NMOS (bulk at VSS) has little or no overdrive, so the PMOS carries it:
* R_on ~250 Ohm << R_FB/10. Kept small: its junction and overlap load X. A on X.
XSFBP XP WP PH1E PH1EB VDD VSS saplow_sw_fb
XSFBN XN WN PH1E PH1EB VDD VSS saplow_sw_fb

* S_BY: shorts R_FB during ph1r (plain auto-zero, G = (1+A)/R_L) and through the whole
* track when NR_EN = 0. Same size as S_FB. A on W.
XSBYP WP YP PH1R PH1RB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4
XSBYN WN YN PH1R PH1RB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4

* S_YS: shorts the preamp outputs in hold: differential gain gm*(R_L || R_on/2) < 1.
XSYS YP YN PH2 PH2B VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4

* S_OR: shorts the outputs outside ph2 (gate PH2B), so each hold starts from zero
* differential; ~200 Ohm at VCM.
XSOR OUTP OUTN PH2B PH2 VDD VSS saplow_tg wn=10u wp=20u ngn=2 ngp=2

* GM preamp with R_L, R_FB and its cascoded tail.
* TAIL and TAILM come up to this level so that benches probe them by the same name in
* the schematic and in the extracted layout.
XPRE VDD VSS XP XN WP WN YP YN VBN VBNC TAIL TAILM saplow_preamp
.ends saplow_core
