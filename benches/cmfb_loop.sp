* cmfb_loop: CMFB loop phase margin in hold
.include ../ip/bias.spice
.include ../ip/ota.spice
.include ../ip/core.spice
.param k_dc=1 vod_t=0

Vddo vddo 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vddb ibias 20u
Vpd pd 0 0
xbias vddb 0 ibias pd vbn vbnc vbp vbpc vbt vbtc saplow_bias
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcm 1k

* ---- HOLD STATE ----
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 0
Vph1rb ph1rb 0 {vdd}
* preamp tail off, as at the read: its source cut; its gates stay on their lines, as
* in DC the isolated gates have no path (their held charge keeps them there in use)
Vpts pts 0 0
Vptg ptg 0 {vdd}

* source, 50 Ohm a side
Rsp vcm0 inp 50
Rsn vcm0 inn 50

xcore vddc 0 inp inn outp outn xp xn vbt vbtc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ pts ptg saplow_core
xota vddo 0 xn xp oap oan outp outn vcm ph2b ph2 vbn vbp vbpc saplow_ota_amp

* ---- TIAN PROBES, IN PHASE ----
* in the output wires, so they cut every common-mode path at once: the CMFB and the
* path through Cs, X and the OTA's input (cut at the DDA's gates alone, that positive
* path put the phase near 180 deg below ~100 kHz)
VtianP outp oap DC 0 AC 1
ItianP 0 oap DC 0 AC 0
VtianN outn oan DC 0 AC 1
ItianN 0 oan DC 0 AC 0

* ---- LOADS ----
Cloadp outp 0 1p
Cloadn outn 0 1p
xcwop outp 0 cparasitic c=30f
xcwon outn 0 cparasitic c=30f
xcwxp xp 0 cparasitic c=7f
xcwxn xn 0 cparasitic c=7f
* X inner wire, schematic core only
.if (core_wires == 1)
xcwxpi xp 0 cparasitic c=8f
xcwxni xn 0 cparasitic c=8f
.endif

* ---- X TRACK REFERENCE ----
* a second core held in track
Vtph1 tph1 0 {vdd}
Vtph1b tph1b 0 0
Vtph2 tph2 0 0
Vtph2b tph2b 0 {vdd}
xtrk vddc 0 vcm0 vcm0 toutp toutn xtp xtn vbt vbtc tph1 tph1b tph1 tph1b tph2 tph2b
+ tph2 tph2b tph1 tph1 saplow_core
Rtop toutp vcm0 1G noisy=0
Rton toutn vcm0 1G noisy=0

.include hold_xdc.spice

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
