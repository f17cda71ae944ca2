* sfdr: whole-circuit SFDR, 64-point coherent record
.include th_fixture.spice

* bin: input cycles in the 64-point record (odd, coprime with 64); 15 is 9.375 MHz,
* the sign-off row's; make sfdr-sweep sets others with --at bin=N
.param bin=15
Vinp sigp vcm0 SIN(0 0.5 {bin/(64*tclk)} 0 0 0)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vpd pds 0 0
Vnren nrens 0 {dvdd}

.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph2b) v(xth.ph1e) v(xth.ph1)
+ v(xth.xp) v(xth.xn) i(vddcore) i(vddota) i(vddbias) i(vddclk)
* reltol 1e-3: SFDR 63.603 dB against 63.805 dB at 1e-4 on the extracted core at
* ss_cold, the worst corner (-0.20 dB of a 3.8 dB margin), 10 CPU-minutes against 22.7;
* on the schematic core it moved 0.69 dB of a 2.6 dB margin. reltol 2e-3: 63.336 against
* 63.575 dB at ss_cold with the redrawn core (-0.24 dB of a 3.6 dB margin), 9.7 CPU-
* minutes against ~14, for CI's CPU budget once the tail's switching slowed every run
* run to 1715 ns so the last hold ends inside it at the slow corners
.option reltol=2e-3
* KLU: sfdr_db 63.598 at ss_cold on the extracted core with it and without, 69.982
* against 70.148 at tt (the stretch row's 70 dB lies between), 13.6 against 16.1 min
.option klu
.tran 10p 1715n 0 50p
.control
run
write sfdr.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph2b) v(xth.ph1e)
+ v(xth.ph1) v(xth.xp) v(xth.xn) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
