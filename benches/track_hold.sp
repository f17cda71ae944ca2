* track_hold: whole-circuit function at 8 DC levels
.include th_fixture.spice

* input levels
Vinp sigp vcm0 PWL(0 0 118n 0 118.1n -0.450000 143n -0.450000 143.1n -0.321429 168n
+ -0.321429 168.1n -0.192857 193n -0.192857 193.1n -0.064286 218n -0.064286 218.1n
+ 0.064286 243n 0.064286 243.1n 0.192857 268n 0.192857 268.1n 0.321429 293n 0.321429
+ 293.1n 0.450000)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vpd pds 0 0
Vnren nrens 0 {dvdd}

.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.ph2b) v(xth.xp)
+ v(xth.xn) v(xth.ph1) i(vddcore) i(vddota) i(vddbias) i(vddclk)
* one sample a level, not two: 2.302 against 2.347 mV at ss_hot, 335 ns of run
* against 540
* reltol 5e-4 (the project's 1e-4 elsewhere): err_mv 0.273 against 0.2041 mV at tt and
* 1.841 against 1.1625 mV at ss_hot (a fifth of each margin); against 3e-4 (0.2472,
* 1.4342) it takes ~20% less CPU time (4.95 against 6.3 min for the two corners)
.option reltol=5e-4
* KLU: err_mv 1.8408 mV at ss_hot with it and without
.option klu
.tran 10p 335n 0 50p
.control
run
write track_hold.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.ph2b)
+ v(xth.xp) v(xth.xn) v(xth.ph1) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
