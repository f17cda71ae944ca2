* clkgen: the non-overlapping clock generator alone at 40 MS/s (review finding L2)
*
* saplow_clkgen from {vdd} and {dvdd}; CLK from a DVDD-level driver with 200 ps edges
* (0-100%) through 50 Ohm, 40 MHz, high = track, 50% duty; TRK = NR_EN = DVDD through
* 1 kOhm. Each phase line is loaded as in use: the real core's switch gates
* (saplow_core) and the analog top's wire loads (below).
* Eight periods; the post (benches/clkgen.py) judges periods 2..8 (25-200 ns) and
* prints t_delay_ns, duty_ph1, t_gap_min_ns, t_lead_ns, t_ph1r_ns, t_ph1r_end_ns,
* t_edge_max_ps, clk_ok and i_vdd_ua (VDD current over the whole periods 50-200 ns).
.include ../ip/clkgen.spice
* Newton from all-zero first diverges (NaN) on this many gain stages at some corners and
* poisons the stepping that follows; going to gmin stepping at once converges at every
* corner (doc/notes/clkgen.md).
* rshunt (1 TOhm from every node to ground, ~3 pA) rescues the same divergence at
* ss_cold with the smaller logic of the present cut (doc/notes/clkgen.md, failure 10).
* reltol 3e-4 (the project's 1e-4 elsewhere): at each row's least-margin corner the
* figures moved by a few ps (ph1e lead 0.3968 against 0.3997 ns at ff, 85 C, 3.0 V,
* 1.32 V; ph1r 3.8701 against 3.8727 ns at ss_cold; gap 0.5005 against 0.5007 ns at
* ff_cold), a tenth of a quarter of each margin, for 27% less CPU time.
.options noopiter rshunt=1e12 reltol=3e-4

Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clks 0 PULSE(0 {dvdd} 5n 200p 200p 12.3n 25n)
Rclk clks clk 50
Vtrk trks 0 {dvdd}
Rtrk trks trk 1k
Vnr nrs 0 {dvdd}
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

.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b) i(vdd) i(vdvdd)
.tran 10p 205n 0 40p
.control
run
write clkgen.raw v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b) i(vdd) i(vdvdd)
.endc
.end
