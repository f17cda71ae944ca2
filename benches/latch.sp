* latch: TRK and NR_EN changing near CLK's edges (review finding L4)
*
* The control logic launches TRK and NR_EN on CLK's falling edge and the clock
* generator latches them while CLK is low, so no runt phase can form. Here both
* change 50 ps from CLK's edges, on both sides of each edge (the cases just before
* a rising edge lie outside that contract, as a stress). With a DC input of +0.6 V
* differential, every held output must equal the input, and ph1 must come whole
* or not at all.
* Figures: latch_err_mv (largest |held output at the end of a hold - input at the
* pins at the sampling edge|, mV) and runt_count (ph1 pulses shorter than 10 ns).
* CLK falls (50%) at 12.55 + 25m ns and rises at 25.05 + 25m ns.
.include th_fixture.spice

Vinp sigp vcm0 0.3
Einn sign vcm0 sigp vcm0 -1
* NR_EN: off 50 ps after a rise, on 50 ps before a fall, off 50 ps before a rise,
* on 50 ps after a fall.
Vnren nrens 0 PWL(0 {dvdd} 125.05n {dvdd} 125.1n 0 187.45n 0 187.5n {dvdd}
+ 224.95n {dvdd} 225.0n 0 262.55n 0 262.6n {dvdd})
* TRK: off 50 ps after a rise, on 50 ps before a fall, off 50 ps before a rise,
* on 50 ps after a fall.
Vtrk trks 0 PWL(0 {dvdd} 300.05n {dvdd} 300.1n 0 362.45n 0 362.5n {dvdd}
+ 399.95n {dvdd} 400.0n 0 437.55n 0 437.6n {dvdd})

.save v(inp) v(inn) v(outp) v(outn) v(xth.ph1) v(xth.ph1e) v(xth.ph2) v(xth.ph2b)
.tran 10p 500n 0 50p
.control
run
write latch.raw v(inp) v(inn) v(outp) v(outn) v(xth.ph1) v(xth.ph1e) v(xth.ph2) v(xth.ph2b)
.endc
.end
