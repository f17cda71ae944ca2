* track_hold: whole-circuit function at 8 DC levels (rows function_tt, function)
*
* Figure err_mv: the largest |held differential output at the end of hold -
* differential input at the pins (INP-INN, after the 50 Ohm source) at ph1e's falling
* edge|, over 8 DC levels from -0.9 to +0.9 V differential, in mV.
* Each level is applied in a hold phase and sampled twice; the second sample (CLK
* falling at 50j+150 ns) is judged, read just before ph2 falls (50j+162.5 ns).
* The post (benches/track_hold.py) finds the edges on the phase lines themselves.
.include th_fixture.spice

* Input levels: v_j = -0.9 + j*1.8/7 V differential, the P side carrying +v_j/2.
Vinp sigp vcm0 PWL(0 0 105n 0 105.1n -0.450000 155n -0.450000 155.1n -0.321429
+ 205n -0.321429 205.1n -0.192857 255n -0.192857 255.1n -0.064286 305n -0.064286
+ 305.1n 0.064286 355n 0.064286 355.1n 0.192857 405n 0.192857 405.1n 0.321429
+ 455n 0.321429 455.1n 0.450000)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vnren nrens 0 {dvdd}

.save v(inp) v(inn) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.xp) v(xth.xn)
.tran 10p 515n 0 50p
.control
run
write track_hold.raw v(inp) v(inn) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.xp) v(xth.xn)
.endc
.end
