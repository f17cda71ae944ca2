* clk_latch: no runt phase with TRK and NR_EN near CLK's edges
.include ../ip/clkgen.spice
* gmin stepping at once: Newton from zero diverges (NaN) on this many gain stages
* rshunt 1 TOhm (~3 pA a node) rescues the same divergence at ss_cold (doc/notes/clkgen.md)
* reltol 1e-3: the runt count is 0 at ss_cold either way, 2.3 CPU-minutes against 5.6
.options noopiter rshunt=1e12 reltol=1e-3

Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clks 0 PULSE(0 {dvdd} 5n 200p 200p 12.3n 25n)
Rclk clks clk 50
Vtrk trks 0 PWL(0 {dvdd} 55.000n {dvdd} 55.100n 0 80.100n 0 80.200n {dvdd} 105.040n {dvdd} 
+ 105.140n 0 130.060n 0 130.160n {dvdd} 167.500n {dvdd} 167.600n 0 192.600n 0 
+ 192.700n {dvdd} 217.540n {dvdd} 217.640n 0 242.560n 0 242.660n {dvdd})
Rtrk trks trk 1k
Vnr nrs 0 PWL(0 {dvdd} 255.000n {dvdd} 255.100n 0 280.100n 0 280.200n {dvdd} 
+ 305.040n {dvdd} 305.140n 0 330.060n 0 330.160n {dvdd} 367.500n {dvdd} 
+ 367.600n 0 392.600n 0 392.700n {dvdd} 417.540n {dvdd} 417.640n 0 442.560n 0 
+ 442.660n {dvdd})
Rnr nrs nren 1k

Xdut vdd 0 dvdd clk trk nren ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b pts ptg saplow_clkgen

* ---- LOADS ----
* real core on its own supply VDDC, so i(vdd) is the clock generator's alone
* X held near its track voltage through 100k: in hold X has no DC path of its own
* phase line wires as in th.spice
.include ../ip/core.spice
Vddc vddc 0 {vdd}
Vcm vcm 0 1.65
Rinp vcm inp 50
Rinn vcm inn 50
Voutp outp 0 1.65
Voutn outn 0 1.65
Vx vx 0 2.3
Rxp vx xp 100k
Rxn vx xn 100k
Vbt vbt 0 0.97
Vbtc vbtc 0 1.38
Xcore vddc 0 inp inn outp outn xp xn vbt vbtc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ pts ptg saplow_core
Xwp1 ph1 0 cparasitic c=40f
Xwp1b ph1b 0 cparasitic c=40f
Xwp2 ph2 0 cparasitic c=40f
Xwp2b ph2b 0 cparasitic c=40f
Xwp1e ph1e 0 cparasitic c=30f
Xwp1eb ph1eb 0 cparasitic c=30f
Xwp1r ph1r 0 cparasitic c=30f
Xwp1rb ph1rb 0 cparasitic c=30f
Xwpts pts 0 cparasitic c=30f
Xwptg ptg 0 cparasitic c=30f

.save v(clk) v(trk) v(nren) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b)
* KLU: runt_count 0 at tt with it and without
.option klu
.tran 10p 480n 0 40p
.control
run
write clk_latch.raw v(clk) v(trk) v(nren) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b)
.endc
.end
