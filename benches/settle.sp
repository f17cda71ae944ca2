* settle: full-scale step settling in hold (row settling)
*
* Figure t_settle_ns: the time from ph2's rise (50% of VDD on the S_FL gate line)
* until the differential output stays within 1 mV (0.1% of the 1 V full-scale
* amplitude) of its value at the end of a long hold, for an input stepped from -FS
* to +FS (-1 V to +1 V differential) before the sample. The input is at -FS for three
* samples, steps at 68 ns (in hold), is sampled when CLK falls at 87.55 ns; TRK falls
* just after that edge, as the control logic launches it, so the clock generator stays
* in hold and the hold lasts to the end of the run (190 ns): that output is the final
* value. (Five samples at -FS and 240 ns before: 8.4777 ns at ss_cold, the row's worst
* corner, against 8.4723 ns now.)
.include th_fixture.spice

Vinp sigp vcm0 PWL(0 -0.5 68n -0.5 68.1n 0.5)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 PWL(0 {dvdd} 87.7n {dvdd} 87.8n 0)
Vnren nrens 0 {dvdd}

.save v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph1e) v(xth.xp) v(xth.xn)
.tran 10p 190n 0 20p
.control
run
write settle.raw v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph1e) v(xth.xp) v(xth.xn)
.endc
.end
