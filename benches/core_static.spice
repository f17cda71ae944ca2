* core_static: core loaded as in use, static phases, for the noise benches
* trk, hld, byp set the phases; vxt, rx X's DC path
.include ../ip/core.spice
.include ../ip/bias.spice
.include ../ip/ota.spice

.param vxt=2.3 trk=1 hld=0 byp=0 rx=1G

Vdd vdd 0 {vdd}

* ---- BIAS ----
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc vbt vbtc saplow_bias
Xwvbn vbn 0 cparasitic c=25f
Xwvbnc vbnc 0 cparasitic c=25f
Xwvbt vbt 0 cparasitic c=25f
Xwvbtc vbtc 0 cparasitic c=25f

* source: VCM, the noise input, 50 Ohm a side
Vcm vcm 0 dc 1.65 ac 1
Rsp vcm inp 50
Rsn vcm inn 50

* ---- PHASES ----
* PH1E low: the bench's S_FB copy acts for the core's
Vph1 ph1 0 {vdd*trk}
Vph1b ph1b 0 {vdd*(1-trk)}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 {vdd*trk*byp}
Vph1rb ph1rb 0 {vdd*(1-trk*byp)}
Vph2 ph2 0 {vdd*hld}
Vph2b ph2b 0 {vdd*(1-hld)}
* Preamp tail on, in hold too. In use it is off at the read, but in DC the cut tail's
* nodes float (the hold op at ss_cold converged only by the transient fallback), and
* with Y and W at VDD, S_FB's leakage through X's 1 GOhm path put X 0.2 V off its track
* value at 85 C; in a 10 ns hold neither happens. On, the tail adds the pair's Cgs to
* C_X: beta is lower and the hold noise higher than at the read (hold_loop, with the
* tail off, judges the phase margin at the higher beta).
Vpts pts 0 {vdd}
Vptg ptg 0 {vdd}
Vsfb sfb 0 {vdd*trk}
Vsfbb sfbb 0 {vdd*(1-trk)}

Xdut vdd 0 inp inn outp outn xp xn vbt vbtc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ pts ptg saplow_core

* ---- OTA AND LOADS ----
* Vota: OTA supply ammeter
Vota vdd vddo 0
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcmo 1k
Xota vddo 0 xn xp outp outn vcmo ph2b ph2 vbn vbp vbpc saplow_ota
Clp outp 0 1p
Cln outn 0 1p

* wire loads as in th.spice
Xwxp xp 0 cparasitic c=7f
Xwxn xn 0 cparasitic c=7f
Xwip inp 0 cparasitic c=30f
Xwin inn 0 cparasitic c=30f
Xwop outp 0 cparasitic c=30f
Xwon outn 0 cparasitic c=30f
.if (core_wires == 1)
Xwxpi xp 0 cparasitic c=8f
Xwxni xn 0 cparasitic c=8f
Xwpp xdut.pp 0 cparasitic c=20f
Xwpn xdut.pn 0 cparasitic c=20f
Xwyp xdut.yp 0 cparasitic c=5f
Xwyn xdut.yn 0 cparasitic c=5f
Xwwp xdut.wp 0 cparasitic c=3f
Xwwn xdut.wn 0 cparasitic c=3f
.endif

* ---- CHARGE INTEGRATOR ----
* S_FB copies with ammeters; v(q) = dQ_diff/1pF
Xsfbp xp amp sfb sfbb vdd 0 saplow_sw_fb
Xsfbn xn amn sfb sfbb vdd 0 saplow_sw_fb
Vamp amp xdut.wp 0
Vamn amn xdut.wn 0
Fqp 0 q Vamp 1
Fqn q 0 Vamn 1
Cq q 0 1p
* Lq holds q at 0 V in DC, noiseless; resonance at 100 Hz moves the power by 2e-4 at
* 10 kHz. With 1 GOhm instead each Newton step threw q to kilovolts, and at ss_hot with
* S_BY closed the operating point converged only by ngspice's transient fallback
Lq q 0 2.5Meg

* ---- X DC PATH ----
* noiseless, corner ~100 Hz, far below the band
Rxp xp vxt {rx} noisy=0
Rxn xn vxt {rx} noisy=0
Vxt vxt 0 {vxt}
* AC charge into X
Ixd xn xp dc 0 ac 1u

* Cs references
Vcu cu 0 dc 0 ac 1
Xcu cu 0 cap_cmim w=12.86u l=12.86u
Vcb cb 0 dc 0 ac 1
Xcb cb 0 cparasitic c=20f
