* offset: held output for a zero input
.include th_fixture.spice

Vinp sigp vcm0 0
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vpd pds 0 0
Vnren nrens 0 {dvdd}

.save v(clk) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.ph2b) v(xth.xp) v(xth.xn) v(xth.ph1)
+ i(vddcore) i(vddota) i(vddbias) i(vddclk)
.tran 10p 115n 0 50p
.control
run
write offset.raw v(clk) v(outp) v(outn) v(xth.ph1e) v(xth.ph2) v(xth.ph2b) v(xth.xp) v(xth.xn)
+ v(xth.ph1) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
