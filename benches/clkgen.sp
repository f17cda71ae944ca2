* clkgen: the non-overlapping clock generator alone at 40 MS/s (review finding L2)
*
* saplow_clkgen from {vdd} and {dvdd}; CLK from a DVDD-level driver with 200 ps edges
* (0-100%) through 50 Ohm, 40 MHz, high = track, 50% duty; TRK = NR_EN = DVDD through
* 1 kOhm. Each phase line carries a bench capacitor estimating its switch gates in the
* core (estimates until the core's gate areas are final): PH1/PH1B 300 fF, PH1E/PH1EB
* 60 fF, PH1R/PH1RB 60 fF, PH2/PH2B 250 fF.
* Eight periods; the post (benches/clkgen.py) judges periods 2..8 (25-200 ns) and
* prints t_delay_ns, duty_ph1, t_gap_min_ns, t_lead_ns, t_ph1r_ns, t_ph1r_end_ns,
* t_edge_max_ps, clk_ok and i_vdd_ua (VDD current over the whole periods 50-200 ns).
.include ../ip/clkgen.spice
* Newton from all-zero first diverges (NaN) on this many gain stages at some corners and
* poisons the stepping that follows; going to gmin stepping at once converges at every
* corner (docs/notes/clkgen.md).
.options noopiter

Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clks 0 PULSE(0 {dvdd} 5n 200p 200p 12.3n 25n)
Rclk clks clk 50
Vtrk trks 0 {dvdd}
Rtrk trks trk 1k
Vnr nrs 0 {dvdd}
Rnr nrs nren 1k

Xdut vdd 0 dvdd clk trk nren ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b saplow_clkgen

* bench loads: estimated switch-gate capacitance of each phase line
Cph1 ph1 0 300f
Cph1b ph1b 0 300f
Cph1e ph1e 0 60f
Cph1eb ph1eb 0 60f
Cph1r ph1r 0 60f
Cph1rb ph1rb 0 60f
Cph2 ph2 0 250f
Cph2b ph2b 0 250f

.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b) i(vdd) i(vdvdd)
.tran 10p 205n 0 40p
.control
run
write clkgen.raw v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph1r) v(ph1rb) v(ph2) v(ph2b) i(vdd) i(vdvdd)
.endc
.end
