* hold_loop: phase margin of the hold loop (rows hold_pm, hold_pm_mc)
*
* The hold configuration as in use: saplow_core with its phase pins held at the hold
* state (PH2 = VDD: S_FL and S_YS closed, S_IN, S_FB, S_BY, S_OR open), saplow_ota on
* it (INP = XN, INN = XP), saplow_bias feeding both from 20 uA, VCM 1.65 V through 1 k,
* 1 pF per output, the analog top's estimated wire loads on X (15 fF) and OUT (30 fF).
*
* Loop cut: a Tian probe in each output wire, between the OTA's output (A = OAP, OAN)
* and the core's output net (B = OUTP, OUTN, which carries S_FL, S_OR and the loads).
* Driven in anti-phase: the differential loop. Two AC runs (voltage injection, then
* current injection), combined by meas.loop.tian_pair in the post.
*
* X in hold has no DC path (only charge defines it). Each X gets one through a 1 G
* noiseless bench resistor to its track-phase voltage, read from a second core held in
* track (its preamp's self-bias point, same bias lines), plus slow differential DC
* feedback: the returns sit at X_track +- k_dc*(V(OUTP)-V(OUTN)-vod_t)/2, so an offset
* cannot rail the OTA (1 G with ~1.4 pF: the DC loop crosses ~1 MHz, far below the
* ~190 MHz hold loop). The post fails when X's common mode is off X_track by > 50 mV
* or when the output sits outside the signal range (|vod| > 1 V).
*
* Prints (post): pm_deg, ugf_mhz, beta (|vX_d/vOUT_d| at 10 MHz in the voltage run),
* x_cm, x_track, vod; the deck prints the idle currents of the OTA and the bias bank.
.include ../ip/bias.spice
.include ../ip/ota.spice
.include ../ip/core.spice
.param k_dc=1 vod_t=0

Vddo vddo 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vddb ibias 20u
Vpd pd 0 0
xbias vddb 0 ibias pd vbn vbnc vbp vbpc saplow_bias
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcm 1k

* Phase pins at the hold state, from bench DC sources.
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 0
Vph1rb ph1rb 0 {vdd}

* Source: 50 Ohm per side to VCM (S_IN is open in hold).
Rsp vcm0 inp 50
Rsn vcm0 inn 50

xcore vddc 0 inp inn outp outn xp xn vbn vbnc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ saplow_core
xota vddo 0 xn xp oap oan vcm ph2b ph2 vbn vbp vbpc saplow_ota

* Tian probes (see meas/loop.py): V(B)-V(A) = vac; I drives iac into A.
VtianP outp oap DC 0 AC 1
ItianP 0 oap DC 0 AC 0
VtianN outn oan DC 0 AC 1 180
ItianN 0 oan DC 0 AC 0

* Loads as in use: 1 pF per output; the analog top's wire estimates.
Cloadp outp 0 1p
Cloadn outn 0 1p
xcwop outp 0 cparasitic c=30f
xcwon outn 0 cparasitic c=30f
xcwxp xp 0 cparasitic c=7f
xcwxn xn 0 cparasitic c=7f
* X's wire inside the core, for its schematic only (the extracted core carries its own)
.if (core_wires == 1)
xcwxpi xp 0 cparasitic c=8f
xcwxni xn 0 cparasitic c=8f
.endif

* Track-phase reference: a second core held in track (PH1 = PH1E = VDD, PH1R = 0, the
* noise-reducing loop closed), its outputs parked at VCM through 1 G.
Vtph1 tph1 0 {vdd}
Vtph1b tph1b 0 0
Vtph2 tph2 0 0
Vtph2b tph2b 0 {vdd}
xtrk vddc 0 vcm0 vcm0 toutp toutn xtp xtn vbn vbnc tph1 tph1b tph1 tph1b tph2 tph2b
+ tph2 tph2b saplow_core
Rtop toutp vcm0 1G noisy=0
Rton toutn vcm0 1G noisy=0

* X's DC paths: 1 G, noiseless, to X_track +- k_dc*(vod - vod_t)/2 (bench sources).
Exrp xrp 0 vol='v(xtp) + k_dc*(v(outp)-v(outn)-vod_t)/2'
Exrn xrn 0 vol='v(xtn) - k_dc*(v(outp)-v(outn)-vod_t)/2'
Rxp xp xrp 1G noisy=0
Rxn xn xrn 1G noisy=0

.control
op
print i(vddo) i(vddb)
let i_ota_ua = -i(vddo)*1e6
let i_bias_ua = -i(vddb)*1e6
print i_ota_ua i_bias_ua
write hold_loop_op.raw v(xp) v(xn) v(xtp) v(xtn) v(outp) v(outn) v(oap) v(oan)
* run V: voltage injection in anti-phase
ac dec 40 10k 10g
write hold_loop_v.raw v(oap) v(oan) v(outp) v(outn) v(xp) v(xn) i(vtianp) i(vtiann)
* run I: current injection in anti-phase
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
alter itiann acphase=180
ac dec 40 10k 10g
write hold_loop_i.raw v(oap) v(oan) v(outp) v(outn) i(vtianp) i(vtiann)
.endc
.end
