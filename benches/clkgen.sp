* clkgen: clock generator timing at 40 MS/s
.include ../ip/clkgen.spice
* gmin stepping at once: Newton from zero diverges (NaN) on this many gain stages at
* some corners and poisons the stepping that follows (doc/notes/clkgen.md)
* rshunt 1 TOhm (~3 pA a node) rescues the same divergence at ss_cold
* reltol 1e-3: against 3e-4, each row's figure moved 11 ps or less at its least-margin
* corner (ph1e lead 0.4521 against 0.4629 ns and clk_order 0.2714 against 0.2817 ns at
* ff, 85 C, 3.0 V; ph1r 3.9047 against 3.9122 ns at ss_cold), for CI's CPU budget once
* the tail's section and REQ's delay made the bench 70% slower; 3e-4 had moved them a
* few ps against 1e-4
.options noopiter rshunt=1e12 reltol=1e-3

Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clks 0 PULSE(0 {dvdd} 5n 200p 200p 12.3n 25n)
Rclk clks clk 50
Vtrk trks 0 {dvdd}
Rtrk trks trk 1k
Vnr nrs 0 {dvdd}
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

.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b) v(pts) v(ptg) i(vdd)
+ i(vdvdd)
* KLU: every row's figure the same at ff_cold with it and without (lead 0.4329, gap
* 0.5005, ph1r 2.643 ns)
.option klu
.tran 10p 205n 0 40p
.control
run
write clkgen.raw v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b) v(pts) v(ptg)
+ i(vdd) i(vdvdd)
.endc
.end
