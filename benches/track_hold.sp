* track_hold: whole-circuit function at 8 DC levels (rows function_tt, function)
*
* Figure err_mv: the largest |held differential output at the end of hold -
* differential input at the pins (INP-INN, after the 50 Ohm source) at ph1e's falling
* edge|, over 8 DC levels from -0.9 to +0.9 V differential, in mV.
* Each level is applied in a hold phase (at 118 + 25j ns) and judged at the next sample
* (CLK falling at 137.55 + 25j ns), read at the end of its hold (0.1 ns before ph2 or
* ph2b starts its end-of-hold edge). One sample a level, not two: at ss_hot, the row's
* worst corner, the figure was 2.302 mV against 2.347 mV judging the second of two, in
* 335 ns of run instead of 540.
* The post (benches/track_hold.py) finds the edges on the phase lines themselves.
.include th_fixture.spice

* Input levels: v_j = -0.9 + j*1.8/7 V differential, the P side carrying +v_j/2.
Vinp sigp vcm0 PWL(0 0 118n 0 118.1n -0.450000 143n -0.450000 143.1n -0.321429 168n
+ -0.321429 168.1n -0.192857 193n -0.192857 193.1n -0.064286 218n -0.064286 218.1n
+ 0.064286 243n 0.064286 243.1n 0.192857 268n 0.192857 268.1n 0.321429 293n 0.321429
+ 293.1n 0.450000)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vnren nrens 0 {dvdd}

.save v(inp) v(inn) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.ph2b) v(xth.xp) v(xth.xn)
* reltol 3e-4 (the project's 1e-4 elsewhere): err_mv 0.2472 against 0.2041 mV at tt
* (function_tt's only corner; a quarter of its margin is 0.45 mV) and 1.4342 against
* 1.1625 mV at ss_hot (function's worst corner; a quarter of its margin is 0.96 mV), in
* about 30% less CPU time.
.option reltol=3e-4
.tran 10p 335n 0 50p
.control
run
write track_hold.raw v(inp) v(inn) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.ph2b) v(xth.xp) v(xth.xn)
.endc
.end
