* power: whole-circuit supply power at 40 MS/s
* the 20 uA bench current comes from the bias block's supply and is counted there
.include th_fixture.spice

Vinp sigp vcm0 SIN(0 0.5 9.375meg 0 0 0)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vpd pds 0 0
Vnren nrens 0 {dvdd}

.save i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd) v(xth.ph1)
* tail figures: the OTA's first-stage tail (a schematic in both configurations), and
* the phases that time the preamp's
.save @n.xth.xota.xamp.xm0.xm.nsg13_hv_nmos[ids] v(xth.ph1r) v(xth.ph1rb) v(xth.ph1e) v(xth.ph2)
+ v(xth.pts) v(xth.ptg) v(xth.xp) v(xth.xn) v(xth.vbn) v(xth.vbt) v(xth.vbtc)
* reltol 1e-3: p_mw 9.6864 against 9.6761 mW at 1e-4 (tt, the row's corner), in about
* half the CPU time (2.2 against ~4.2 min)
.option reltol=1e-3
* KLU: p_mw 9.6863 against 9.6864 at tt
.option klu
.tran 10p 300n 0 50p
.control
run
write power.raw i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd) v(xth.ph1)
+ @n.xth.xota.xamp.xm0.xm.nsg13_hv_nmos[ids] v(xth.ph1r) v(xth.ph1rb) v(xth.ph1e) v(xth.ph2)
+ v(xth.pts) v(xth.ptg) v(xth.xp) v(xth.xn) v(xth.vbn) v(xth.vbt) v(xth.vbtc)
.endc
.end
