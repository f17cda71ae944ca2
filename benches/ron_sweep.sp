* ron_sweep: S_IN on-resistance over VCM +- 0.5 V
.include ../ip/core.spice
.include ../ip/bias.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc vbt vbtc saplow_bias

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
Xdut vdd 0 inp inn outp outn xp xn vbt vbtc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ ph1 ph1 saplow_core
Rop outp 0 1G
Ron outn 0 1G
* 10 uA out of each P
Ipp xdut.pp 0 10u
Ipn xdut.pn 0 10u

.control
set num_threads=1
dc Vin 1.15 2.15 0.01
write ron_sweep.raw v(inp) v(xdut.pp) v(inn) v(xdut.pn)
.endc
.end
