* hold_loop: hold loop phase margin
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
xota vddo 0 xn xp oap oan vcm ph2b ph2 vbn vbp vbpc saplow_ota

* ---- TIAN PROBES, ANTI-PHASE ----
VtianP outp oap DC 0 AC 1
ItianP 0 oap DC 0 AC 0
VtianN outn oan DC 0 AC 1 180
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
op
print i(vddo) i(vddb)
let i_ota_ua = -i(vddo)*1e6
let i_bias_ua = -i(vddb)*1e6
print i_ota_ua i_bias_ua
write hold_loop_op.raw v(xp) v(xn) v(xtp) v(xtn) v(outp) v(outn) v(oap) v(oan)
* run V
ac dec 40 10k 10g
write hold_loop_v.raw v(oap) v(oan) v(outp) v(outn) v(xp) v(xn) i(vtianp) i(vtiann)
* run I
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
alter itiann acphase=180
ac dec 40 10k 10g
write hold_loop_i.raw v(oap) v(oan) v(outp) v(outn) i(vtianp) i(vtiann)
.endc
.end
