* preamp_loop: track-phase noise loop stability
.include ../ip/core.spice
.include ../ip/bias.spice
.include ../ip/ota.spice

.param vac=0 iac=0 ixac=0

Vdd vdd 0 {vdd}
* core supply: the preamp's current
Vddc vddc 0 {vdd}

* ---- BIAS ----
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc vbt vbtc saplow_bias
Xwvbn vbn 0 cparasitic c=25f
Xwvbnc vbnc 0 cparasitic c=25f
Xwvbt vbt 0 cparasitic c=25f
Xwvbtc vbtc 0 cparasitic c=25f

* source, 50 Ohm a side
Vcm vcm 0 1.65
Rsp vcm inp 50
Rsn vcm inn 50

* ---- TRACK, NR_EN = 1 ----
* PH1E low: the bench's S_FB copy acts
Vph1 ph1 0 {vdd}
Vph1b ph1b 0 0
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 0
Vph1rb ph1rb 0 {vdd}
Vph2 ph2 0 0
Vph2b ph2b 0 {vdd}
* preamp tail on
Vpts pts 0 {vdd}
Vptg ptg 0 {vdd}

Xdut vddc 0 inp inn outp outn xp xn vbt vbtc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ pts ptg saplow_core

* ---- OTA AND LOADS ----
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcmo 1k
Xota vdd 0 xn xp outp outn vcmo ph2b ph2 vbn vbp vbpc saplow_ota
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

* ---- LOOP CUT ----
* the core's S_FB open, a copy closed; the open one's junctions stay on X (~13 fF of
* ~1.75 pF)
Xsfbp xp bp vdd 0 vdd 0 saplow_sw_fb
Xsfbn xn bn vdd 0 vdd 0 saplow_sw_fb
VtianP bp xdut.wp dc 0 ac {vac}
ItianP 0 xdut.wp dc 0 ac {iac}
VtianN bn xdut.wn dc 0 ac {-vac}
ItianN 0 xdut.wn dc 0 ac {-iac}

* differential current into X
Ixp 0 xp dc 0 ac {ixac}
Ixn 0 xn dc 0 ac {-ixac}

.control
set num_threads=1
op
write preamp_loop_op.raw v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.wp) v(xdut.tail) v(xdut.tailm) v(vbt) v(vbtc) i(vddc) i(vdd)
* run V
alterparam vac = 1
reset
ac dec 40 100k 100G
write preamp_loop_v.raw v(xdut.wp) v(xdut.wn)
* run I
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 100k 100G
write preamp_loop_i.raw i(vtianp) i(vtiann)
* closed loop: X impedance
alterparam iac = 0
alterparam ixac = 1
reset
ac dec 40 100k 100G
write preamp_loop_z.raw v(xp) v(xn)
.endc
.end
