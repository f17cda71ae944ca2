* ron_sweep: S_IN's on-resistance over the input range (make target; no row)
*
* Figures (printed by benches/ron_sweep.py): ron_max_ohm, ron_min_ohm over
* VCM +- 0.5 V (1.15-2.15 V, the 2 Vppd full scale), ron_vcm_ohm at VCM = 1.65 V, and
* ron_flat_pct = (max - min)/mean. S_IN is measured in place, in the core, in track:
* INP is swept, a 10 uA DC current is drawn out of P (the core's bottom-plate node)
* through S_IN, R_on = (V(INP) - V(P))/10 uA, P side and N side both.
* The core's tail is biased by saplow_bias fed 20 uA (PD low), as in use.
.include ../ip/core.spice
.include ../ip/bias.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc saplow_bias

Vin inp 0 1.65
Ein inn 0 inp 0 1
Vph1 ph1 0 {vdd}
Vph1b ph1b 0 0
Vph1e ph1e 0 {vdd}
Vph1eb ph1eb 0 0
Vph1r ph1r 0 0
Vph1rb ph1rb 0 {vdd}
Vph2 ph2 0 0
Vph2b ph2b 0 {vdd}
Xdut vdd 0 inp inn outp outn xp xn vbn vbnc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ saplow_core
Rop outp 0 1G
Ron outn 0 1G
* 10 uA out of each P node through S_IN.
Ipp xdut.pp 0 10u
Ipn xdut.pn 0 10u

.control
set num_threads=1
dc Vin 1.15 2.15 0.01
write ron_sweep.raw v(inp) v(xdut.pp) v(inn) v(xdut.pn)
.endc
.end
