* core_static: the core loaded as in use, with static phases, for the noise benches.
*
* .included by track_noise.sp and total_noise.sp (not a bench of its own). The phases
* are DC sources set by parameters, so one circuit serves track and hold:
*   trk = 1: track (PH1 high: S_IN closed; the bench's S_FB copy closed)
*   hld = 1: hold  (PH2 high: S_FL and S_YS closed; S_IN, S_FB, S_BY, S_OR open)
*   byp = 1: S_BY closed with trk (NR_EN low: plain auto-zero)
*   vxt, rx: X's DC path, a noiseless bench resistor rx to the voltage vxt (see Rxp)
* A deck sets them with alterparam and reset in its .control.
*
* Loaded as in use: saplow_bias fed 20 uA from the bench (PD low) biases the core's
* tail and the OTA; saplow_ota sits on X (INP = XN, INN = XP) with RST = PH2B, VCM
* 1.65 V through 1 kOhm and 1 pF on each output.
* Estimated wire loads (kit cparasitic): X 15 fF, IN 30 fF, OUT 30 fF as in th.spice;
* P 20 fF, Y 5 fF, W 3 fF inside the core (th.spice carries them too).
.include ../ip/core.spice
.include ../ip/bias.spice
.include ../ip/ota.spice

.param vxt=2.3 trk=1 hld=0 byp=0 rx=1G

Vdd vdd 0 {vdd}

* Bias bank, fed as in use.
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc saplow_bias
Xwvbn vbn 0 cparasitic c=25f
Xwvbnc vbnc 0 cparasitic c=25f

* Source: VCM (the noise input reference) through 50 Ohm per side.
Vcm vcm 0 dc 1.65 ac 1
Rsp vcm inp 50
Rsn vcm inn 50

* Phases. PH1E stays low: the core's S_FB is open and the bench's copy (gate sfb) acts
* for it in track and is open in hold. PH1R follows byp (1 = NR_EN low).
Vph1 ph1 0 {vdd*trk}
Vph1b ph1b 0 {vdd*(1-trk)}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 {vdd*trk*byp}
Vph1rb ph1rb 0 {vdd*(1-trk*byp)}
Vph2 ph2 0 {vdd*hld}
Vph2b ph2b 0 {vdd*(1-hld)}
Vsfb sfb 0 {vdd*trk}
Vsfbb sfbb 0 {vdd*(1-trk)}

Xdut vdd 0 inp inn outp outn xp xn vbn vbnc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ saplow_core

* The hold OTA on X, reset outside ph2, and the next stage's 1 pF. Vota: a 0 V ammeter
* in the OTA's supply, so that a bench can read the OTA's current.
Vota vdd vddo 0
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcmo 1k
Xota vddo 0 xn xp outp outn vcmo ph2b ph2 vbn vbp vbpc saplow_ota
Clp outp 0 1p
Cln outn 0 1p

* Estimated wire loads, as in th.spice (the core's inner ones for its schematic only).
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

* S_FB copies with their ammeters, and the charge integrator (measurement only):
* v(q) = dQ_diff/1pF, the differential charge that crossed onto the X islands.
Xsfbp xp amp sfb sfbb vdd 0 saplow_sw_fb
Xsfbn xn amn sfb sfbb vdd 0 saplow_sw_fb
Vamp amp xdut.wp 0
Vamn amn xdut.wn 0
Fqp 0 q Vamp 1
Fqn q 0 Vamn 1
Cq q 0 1p
* Lq holds q at 0 V in DC (noiseless, resonance with Cq at 100 Hz, far below the band:
* it moves the integrated power by 2e-4 at 10 kHz). A 1 GOhm in its place let each
* Newton step throw q to kilovolts: at ss_hot with S_BY closed the operating point then
* converged only by ngspice's transient fallback.
Lq q 0 2.5Meg

* Hold configuration: X's DC path to its track voltage (noiseless, far below band).
* 1 GOhm in track; a deck lowers rx for a hold operating point where it must (with
* 1 GOhm track_noise's hold operating point, the OTA open-loop in DC, ended at a false
* solution, X 0.84 V below the source it is tied to; see track_noise.sp).
Rxp xp vxt {rx} noisy=0
Rxn xn vxt {rx} noisy=0
Vxt vxt 0 {vxt}
* AC charge into X (AC runs only; .noise ignores it): 1 uA into XP, out of XN.
Ixd xn xp dc 0 ac 1u

* Cs references at this corner: one core unit, and the P wire load estimate.
Vcu cu 0 dc 0 ac 1
Xcu cu 0 cap_cmim w=12.86u l=12.86u
Vcb cb 0 dc 0 ac 1
Xcb cb 0 cparasitic c=20f
