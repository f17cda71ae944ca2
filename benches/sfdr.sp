* sfdr: whole-circuit SFDR on a 64-point coherent record (rows sfdr, sfdr_stretch)
*
* Figure sfdr_db: 64 held outputs, read at the end of each hold (0.1 ns before ph2 or
* ph2b starts its end-of-hold edge), with 15 cycles of 9.375 MHz (15/64 of 40 MS/s),
* 2 Vppd at the source; rectangular window; SFDR over every bin but DC. Four warm-up
* samples come first (CLK falls at 12.55 + 25m ns; the record is m = 4..67, 112.55 ns
* to 1687.55 ns; the run goes on to 1715 ns so that the last hold ends inside it at the
* slow corners).
* The specification binds SFDR on the extracted core: signoff/saplow_core.toml runs this
* deck with the extracted core inside the analog top.
.include th_fixture.spice

Vinp sigp vcm0 SIN(0 0.5 9.375meg 0 0 0)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vnren nrens 0 {dvdd}

.save v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph2b) v(xth.ph1e)
* reltol 1e-3 (the project's 1e-4 elsewhere): on the extracted core at ss_cold, the
* row's worst corner, SFDR 63.603 dB against 63.805 dB at 1e-4 (-0.20 dB; a quarter of
* the 3.8 dB margin is 0.95 dB) and 63.952 dB at 3e-4, in about 10 CPU-minutes instead
* of 22.7. (On the schematic core 1e-3 had moved it 0.69 dB of a 2.6 dB margin.)
.option reltol=1e-3
.tran 10p 1715n 0 50p
.control
run
write sfdr.raw v(inp) v(inn) v(outp) v(outn) v(xth.ph2) v(xth.ph2b) v(xth.ph1e)
.endc
.end
