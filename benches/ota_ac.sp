* ota_ac: open-loop differential gain of the hold OTA (rows ota_gain, ota_gain_mc)
*
* saplow_ota from {vdd}, biased by saplow_bias (20 uA into IBIAS), VCM 1.65 V through
* 1 k, 1 pF per output (the next stage; no Cs: this is the open loop).
* Input common mode: the corner's X common mode, read from a saplow_core held in track
* (its preamp's self-bias point, X = VDD - I_D*R_L, same bias lines), not VCM.
* DC feedback on the differential path only: (OUTP-OUTN)/2 through 1 M into 1 F is
* subtracted from INP and added to INN, so the output sits at ~0 V differential
* (offset/A) whatever the mismatch, while above ~10 mHz the loop is open. The common
* mode is untouched by it (the OTA's own CMFB sets the output common mode).
* AC: +-0.5 V on the two inputs (1 V differential), 1 Hz to 10 GHz.
* Prints (post): gain_db (|vOUT_d/vIN_d| at 1 Hz, where M6's gate sits on its DC bias:
* the static gain), ugf_mhz, vin_cm, x_track, out_cm, vod; fails on |vod| > 1 V or an
* input common mode off X_track by > 50 mV.
.include ../ip/bias.spice
.include ../ip/ota.spice
.include ../ip/core.spice

Vddo vddo 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vddb ibias 20u
Vpd pd 0 0
xbias vddb 0 ibias pd vbn vbnc vbp vbpc saplow_bias
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcm 1k
* Hold state on the OTA's reset pins (RST low: the first stage is not equalised).
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* X's track-phase common mode: a core held in track (PH1 = PH1E = VDD, PH1R = PH2 = 0).
Vtph1 tph1 0 {vdd}
Vtph1b tph1b 0 0
Vtph2 tph2 0 0
Vtph2b tph2b 0 {vdd}
xtrk vddc 0 vcm0 vcm0 toutp toutn xtp xtn vbn vbnc tph1 tph1b tph1 tph1b tph2 tph2b
+ tph2 tph2b saplow_core
Rtop toutp vcm0 1G noisy=0
Rton toutn vcm0 1G noisy=0

* Inputs: X_track + dvcm -+ DC feedback, plus the AC drive. dvcm (0 for the rows on
* gain) moves the input common mode past X's spread under mismatch, to show the input
* range (project rows ota_gain_cm_high and ota_gain_cm_low).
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
