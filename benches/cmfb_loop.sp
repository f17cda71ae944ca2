* cmfb_loop: phase margin of the OTA's common-mode feedback loop in hold (row cmfb_pm)
*
* The hold configuration of hold_loop (saplow_core held in hold, the OTA on it, the bias
* bank, VCM through 1 k, 1 pF per output, the top's wire estimates, X's 1 G DC paths to
* its track value from a core held in track, slow differential DC feedback). The OTA
* is saplow_ota's own body, saplow_ota_amp, whose DDA sense gates are ports: they sit
* on the core's output net, so a Tian probe in each output wire (A = the output
* stage OAP, OAN; B = OUTP, OUTN with S_FL, the loads and the DDA's gates), driven in
* phase, cuts every common-mode path at once: the CMFB and the path through Cs, X and
* the OTA's input common mode. (Cut at the DDA's gates alone, that second path, a
* positive one through the tail's finite output resistance while X floats, makes the
* return ratio's phase start near 180 deg below ~100 kHz: tt, first cut.)
* Three operating points: the output at rest (vod = 0) and held at +-FS (vod = +-1 V)
* by the DC feedback's target vod_t. Each writes cmfb_loop_<case>_{op,v,i}.raw.
* Prints (post): pm_rest_deg, pm_fs_deg (the worse of +-FS), pm_deg (the worst of the
* three), each case's ugf and output common mode; fails when X's common mode is off its
* track value by > 50 mV or vod is off its target by > 20 mV.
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
xota vddo 0 xn xp oap oan outp outn vcm ph2b ph2 vbn vbp vbpc saplow_ota_amp

* Tian probes in the output wires (see meas/loop.py): A = OAP/OAN (the output stage),
* B = OUTP/OUTN (the core's output net, the loads and the DDA's sense gates); in phase.
VtianP outp oap DC 0 AC 1
ItianP 0 oap DC 0 AC 0
VtianN outn oan DC 0 AC 1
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
alterparam vod_t=0
reset
alter vtianp acmag=1
alter vtiann acmag=1
alter itianp acmag=0
alter itiann acmag=0
op
write cmfb_loop_rest_op.raw v(xp) v(xn) v(xtp) v(xtn) v(outp) v(outn)
ac dec 40 10k 10g
write cmfb_loop_rest_v.raw v(oap) v(oan) v(outp) v(outn)
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
ac dec 40 10k 10g
write cmfb_loop_rest_i.raw v(outp) v(outn) i(vtianp) i(vtiann)
alterparam vod_t=1
reset
alter vtianp acmag=1
alter vtiann acmag=1
alter itianp acmag=0
alter itiann acmag=0
op
write cmfb_loop_fsp_op.raw v(xp) v(xn) v(xtp) v(xtn) v(outp) v(outn)
ac dec 40 10k 10g
write cmfb_loop_fsp_v.raw v(oap) v(oan) v(outp) v(outn)
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
ac dec 40 10k 10g
write cmfb_loop_fsp_i.raw v(outp) v(outn) i(vtianp) i(vtiann)
alterparam vod_t=-1
reset
alter vtianp acmag=1
alter vtiann acmag=1
alter itianp acmag=0
alter itiann acmag=0
op
write cmfb_loop_fsn_op.raw v(xp) v(xn) v(xtp) v(xtn) v(outp) v(outn)
ac dec 40 10k 10g
write cmfb_loop_fsn_v.raw v(oap) v(oan) v(outp) v(outn)
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
ac dec 40 10k 10g
write cmfb_loop_fsn_i.raw v(outp) v(outn) i(vtianp) i(vtiann)
.endc
.end
