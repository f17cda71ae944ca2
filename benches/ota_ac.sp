* ota_ac: hold OTA open-loop gain
.include ../ip/bias.spice
.include ../ip/ota.spice
.include ../ip/core.spice

Vddo vddo 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vddb ibias 20u
Vpd pd 0 0
xbias vddb 0 ibias pd vbn vbnc vbp vbpc vbt0 vbtc0 saplow_bias
* The reference core's tail lines come from a bank of their own: with both on one bank
* (its new branch T), mismatch seeds 9, then 4 at ff_cold found their operating point
* only by ngspice's transient fallback, with rshunt, guesses, itl1, gmin or KLU alike.
* X's track voltage moves 1.1 mV at ff_cold (2.7312 against 2.7301 V); the OTA's
* lines are the same.
Ibias2 vddb ibias2 20u
xbias2 vddb 0 ibias2 pd vbn2 vbnc2 vbp2 vbpc2 vbt vbtc saplow_bias
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcm 1k
* reset off
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* ---- X TRACK REFERENCE ----
* input common mode from a core held in track, not VCM
Vtph1 tph1 0 {vdd}
Vtph1b tph1b 0 0
Vtph2 tph2 0 0
Vtph2b tph2b 0 {vdd}
xtrk vddc 0 vcm0 vcm0 toutp toutn xtp xtn vbt vbtc tph1 tph1b tph1 tph1b tph2 tph2b
+ tph2 tph2b tph1 tph1 saplow_core
Rtop toutp vcm0 1G noisy=0
Rton toutn vcm0 1G noisy=0

* ---- INPUTS ----
* differential DC feedback through 1 M into 1 F: output at ~0 V whatever the offset,
* loop open above ~10 mHz; dvcm moves the common mode for ota_gain_cm_high, _low
.param dvcm=0
Efb fbs 0 vol='(v(outp)-v(outn))/2'
Rfb fbs fb 1meg noisy=0
Cfb fb 0 1
Einp0 inp0 0 vol='(v(xtp)+v(xtn))/2 + {dvcm} - v(fb)'
Einn0 inn0 0 vol='(v(xtp)+v(xtn))/2 + {dvcm} + v(fb)'
Vacp inp inp0 DC 0 AC 0.5
Vacn inn inn0 DC 0 AC 0.5 180

xota vddo 0 inp inn outp outn vcm rst rstb vbn vbp vbpc saplow_ota
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
op
let i_ota_ua = -i(vddo)*1e6
print i_ota_ua
write ota_ac_op.raw v(inp) v(inn) v(xtp) v(xtn) v(outp) v(outn)
ac dec 20 1 10g
write ota_ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
