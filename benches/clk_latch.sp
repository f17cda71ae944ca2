* clk_latch: TRK and NR_EN changing near CLK's edges make no runt phase (review L4)
*
* saplow_clkgen alone, supplies, CLK and loads as in benches/clkgen.sp (CLK 50% rises at
* 5.1 + 25k ns and falls at 17.6 + 25k ns). The control logic launches TRK and NR_EN on
* CLK's falling edge; here each toggles (100 ps edges, DVDD levels, through 1 kOhm)
* 50 ps and 10 ps before and after CLK's edges, both ways:
*   TRK   periods 2-5 at the rising edge (-50 ps to 0, +50 ps to 1, -10 ps to 0, +10 ps
*         to 1), periods 6-9 the same at the falling edge;
*   NR_EN periods 10-17 the same pattern.
* The post (benches/clk_latch.py) counts runts on every phase line: an excursion that
* leaves a rail by 10% of VDD and returns without reaching 90%, or a whole pulse
* shorter than the shortest legal one (PH1R 2 ns, the others 8 ns). It prints
* runt_count, n_ph1 and n_ph1r_short, and fails when runt_count is not 0.
.include ../ip/clkgen.spice
* see benches/clkgen.sp: gmin stepping at once
* rshunt (1 TOhm from every node to ground, ~3 pA) rescues the same divergence at
* ss_cold with the smaller logic of the present cut (doc/notes/clkgen.md, failure 10).
* reltol 1e-3 (the project's 1e-4 elsewhere): the figure is a count of runts, 0 at
* ss_cold either way, in 2.3 CPU-minutes there instead of 5.6.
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

Xdut vdd 0 dvdd clk trk nren ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b saplow_clkgen

* Loads: the real core (saplow_core, its switch gates on the phase lines) from its own
* supply VDDC (so i(vdd) is the clock generator's alone), with its inputs at 1.65 V
* through 50 Ohm (the source), its outputs held at 1.65 V, X held near its track voltage
* (2.3 V) through 100 kOhm (in hold X has no DC path of its own), VBN/VBNC from DC
* sources at 0.97 V and 1.38 V; plus the analog top's wire loads on the phase lines (the
* kit's cparasitic, as in ip/th.spice: 40 fF on PH1, PH1B, PH2, PH2B, 30 fF on the
* others). Measured gate loads at tt, track (core's designer, AC at 1 MHz): PH1 457 fF,
* PH1B 1535 fF, PH1E 6, PH1EB 127, PH1R 5, PH1RB 59, PH2 101, PH2B 276 fF.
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
Vbn vbn 0 0.97
Vbnc vbnc 0 1.38
Xcore vddc 0 inp inn outp outn xp xn vbn vbnc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ saplow_core
Xwp1 ph1 0 cparasitic c=40f
Xwp1b ph1b 0 cparasitic c=40f
Xwp2 ph2 0 cparasitic c=40f
Xwp2b ph2b 0 cparasitic c=40f
Xwp1e ph1e 0 cparasitic c=30f
Xwp1eb ph1eb 0 cparasitic c=30f
Xwp1r ph1r 0 cparasitic c=30f
Xwp1rb ph1rb 0 cparasitic c=30f

.save v(clk) v(trk) v(nren) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b)
.tran 10p 480n 0 40p
.control
run
write clk_latch.raw v(clk) v(trk) v(nren) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b)
.endc
.end
