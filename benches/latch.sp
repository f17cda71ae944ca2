* latch: TRK and NR_EN 50 ps from CLK's edges, whole circuit
.include th_fixture.spice

Vinp sigp vcm0 0.3
Einn sign vcm0 sigp vcm0 -1
* NR_EN changes
Vnren nrens 0 PWL(0 {dvdd} 125.05n {dvdd} 125.1n 0 187.45n 0 187.5n {dvdd}
+ 224.95n {dvdd} 225.0n 0 262.55n 0 262.6n {dvdd})
* TRK changes
Vtrk trks 0 PWL(0 {dvdd} 300.05n {dvdd} 300.1n 0 362.45n 0 362.5n {dvdd}
+ 399.95n {dvdd} 400.0n 0 437.55n 0 437.6n {dvdd})
Vpd pds 0 0

.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph1) v(xth.ph1e) v(xth.ph2) v(xth.ph2b)
+ v(xth.xp) v(xth.xn) i(vddcore) i(vddota) i(vddbias) i(vddclk)
* reltol 1e-3: latch_err_mv 0.41 against 0.19 at 1e-4 (tt, the rows' corner; bar 2 mV),
* runt_count 0 both, in 3.1 against ~5 CPU-minutes
.option reltol=1e-3
* KLU: latch_err_mv 0.4113 against 0.4098 at tt, runt_count 0 both
.option klu
.tran 10p 500n 0 50p
.control
run
write latch.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xth.ph1) v(xth.ph1e) v(xth.ph2)
+ v(xth.ph2b) v(xth.xp) v(xth.xn) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
