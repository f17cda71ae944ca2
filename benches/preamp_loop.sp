* preamp_loop: stability of the track-phase noise-reducing loop (rows preamp_pm, preamp_pm_mc)
*
* Figure pm_deg (printed by benches/preamp_loop.py): phase margin of the differential
* loop X -> preamp -> Y -> R_FB -> W -> S_FB -> X in track with NR_EN = 1 (S_BY open),
* loaded as in use: S_IN closed onto the 50 Ohm source, Cs, the OTA's input on X.
* Also printed: the loop's UGF, its DC return ratio, x_cm, and tau_ns, the closed loop's
* time constant: tau = 1/(2*pi*f_3dB) of X's impedance to a differential current
* injected at X (the decay of a kick on X after S_BY opens).
*
* The cut: the loop runs inside saplow_core, so the bench opens the core's S_FB (PH1E
* low) and closes an identical saplow_sw_fb of its own, from X to the cut; Tian's probe
* sits between W (the side that drives, A) and the copy (the driven side, B), one in
* each half, driven in anti-phase for the differential loop (meas.loop.tian_pair 'dm').
* The open S_FB's junctions stay on X beside the copy's (~13 fF of ~1.75 pF).
*
* Loaded as in use: saplow_bias fed 20 uA from the bench (PD low) biases the core's
* tail and the OTA; saplow_ota sits on X (INP = XN, INN = XP) with RST = PH2B, VCM
* 1.65 V through 1 kOhm and 1 pF on each output.
.include ../ip/core.spice
.include ../ip/bias.spice
.include ../ip/ota.spice

.param vac=0 iac=0 ixac=0

Vdd vdd 0 {vdd}
* The core's own supply, to read the preamp's current (the only DC current in the core).
Vddc vddc 0 {vdd}

* Bias bank, fed as in use.
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc saplow_bias
Xwvbn vbn 0 cparasitic c=25f
Xwvbnc vbnc 0 cparasitic c=25f

* Source: VCM through 50 Ohm per side.
Vcm vcm 0 1.65
Rsp vcm inp 50
Rsn vcm inn 50

* Track with NR_EN = 1: ph1 high, ph1r low, ph2 low; PH1E low (the bench's copy acts).
Vph1 ph1 0 {vdd}
Vph1b ph1b 0 0
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 0
Vph1rb ph1rb 0 {vdd}
Vph2 ph2 0 0
Vph2b ph2b 0 {vdd}

Xdut vddc 0 inp inn outp outn xp xn vbn vbnc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ saplow_core

* The hold OTA on X, reset outside ph2, and the next stage's 1 pF.
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcmo 1k
Xota vdd 0 xn xp outp outn vcmo ph2b ph2 vbn vbp vbpc saplow_ota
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

* S_FB copies and Tian's probes (A = W, B = the copy's far end).
Xsfbp xp bp vdd 0 vdd 0 saplow_sw_fb
Xsfbn xn bn vdd 0 vdd 0 saplow_sw_fb
VtianP bp xdut.wp dc 0 ac {vac}
ItianP 0 xdut.wp dc 0 ac {iac}
VtianN bn xdut.wn dc 0 ac {-vac}
ItianN 0 xdut.wn dc 0 ac {-iac}

* Differential current into X for the closed loop's time constant.
Ixp 0 xp dc 0 ac {ixac}
Ixn 0 xn dc 0 ac {-ixac}

.control
set num_threads=1
op
write preamp_loop_op.raw v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.wp) v(xdut.tail) v(xdut.tailm) v(vbn) v(vbnc) i(vddc) i(vdd)
* Run V: voltage injection.
alterparam vac = 1
reset
ac dec 40 100k 100G
write preamp_loop_v.raw v(xdut.wp) v(xdut.wn)
* Run I: current injection.
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 100k 100G
write preamp_loop_i.raw i(vtianp) i(vtiann)
* Closed loop: X's impedance.
alterparam iac = 0
alterparam ixac = 1
reset
ac dec 40 100k 100G
write preamp_loop_z.raw v(xp) v(xn)
.endc
.end
