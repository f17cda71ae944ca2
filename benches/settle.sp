* settle: full-scale step settling in hold
.include th_fixture.spice

Vinp sigp vcm0 PWL(0 -0.5 68n -0.5 68.1n 0.5)
Einn sign vcm0 sigp vcm0 -1
* TRK falls after the sample: the hold lasts to the end, the final value
Vtrk trks 0 PWL(0 {dvdd} 87.7n {dvdd} 87.8n 0)
Vpd pds 0 0
Vnren nrens 0 {dvdd}

.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph2b) v(xth.ph1e) v(xth.xp) v(xth.xn)
+ v(xth.ph1) i(vddcore) i(vddota) i(vddbias) i(vddclk)
* run length: five samples at -FS and 240 ns gave 8.4777 ns at ss_cold, the worst
* corner, against 8.4723 ns
* KLU: t_settle_ns 8.4723 at ss_cold with it and without (6.9657 against 6.9655 at tt,
* 1.66 against 2.04 CPU-minutes)
.option klu
.tran 10p 190n 0 20p
.control
run
write settle.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph2b) v(xth.ph1e) v(xth.xp)
+ v(xth.xn) v(xth.ph1) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
