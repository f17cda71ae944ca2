* startup: supply ramp, PD release and mode changes by saplow_ctrl (d_cosim)
.include th_fixture.spice
.param vs0=0 tramp=0.2u

* ---- INPUT ----
* +0.5 V differential while the currents settle, then -1 V/us through the mode changes,
* so that a stale sample is off by 25 mV; the aperture delay (~1.6 ns) costs ~1.6 mV
Vinp sigp vcm0 PWL(0 0.25 1.35u 0.25 1.855u -0.0025)
Einn sign vcm0 sigp vcm0 -1

* ---- CONTROL LOGIC ----
* Icarus needs a time unit (ctrl_cosim.f): with its default of 1 s the logic never advances.
.model ctrl d_cosim simulation="ivlng" sim_args=["saplow_ctrl.vvp"]
.model ctrl_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
.model ctrl_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
* rst_n low through the ramp; mode 01 (run), 10 (conventional) at 1.42 us,
* 11 (single shot, hold_exp 1) at 1.52 us, 01 at 1.74 us; each 3 ns after a CLK fall
Vrst rstn 0 PWL(0 0 203n 0 203.1n {dvdd})
Vmode1 mode1 0 PWL(0 0 1415.55n 0 1415.65n {dvdd} 1740.55n {dvdd} 1740.65n 0)
Vmode0 mode0 0 PWL(0 {dvdd} 1415.55n {dvdd} 1415.65n 0 1515.55n 0 1515.65n {dvdd})
Vexp2 exp2 0 0
Vexp1 exp1 0 0
Vexp0 exp0 0 PWL(0 0 1515.55n 0 1515.65n {dvdd})
abridge_in [clk rstn mode1 mode0 exp2 exp1 exp0] [d_clk d_rstn d_mode1 d_mode0 d_exp2 d_exp1 d_exp0] ctrl_in
actrl [d_clk d_rstn d_mode1 d_mode0 d_exp2 d_exp1 d_exp0] [d_trk d_nren d_pd d_valid] ctrl
abridge_out [d_trk d_nren d_pd d_valid] [trks nrens pds valid] ctrl_out
Rvalid valid 0 1Meg

.save v(inp) v(inn) v(outp) v(outn) v(valid) v(pd) v(trk) v(nr_en) v(xth.ph1) v(xth.ph1e)
+ v(xth.ph1r) v(xth.ph2) v(xth.ph2b) i(vddcore) i(vddota) i(vddbias) i(vddclk)
* reltol 5e-3 (the project's 1e-4 elsewhere): against 2e-3 at ss_hot, the held error's
* worst corner, valid_err_mv 1.955 against 1.9647, t_ready 0.525 us and the wake count
* (11) the same, phase widths within 0.15 ns (ph2 10.35 against 10.50 ns, the runt
* bar 8 ns), in about half the CPU time; t_ready's worst corner (ss_cold) was not
* compared. 2e-3 had moved the held errors by 0.0003 mV against 1e-3.
.option reltol=5e-3
* KLU: every figure the same at tt with it and without (t_ready 0.625 us, the wake count,
* valid_err_mv 1.7379)
.option klu
.tran 100p 1.855u 0 200p
.control
* XSPICE's A devices lower trtol to 1 for the whole circuit; xtrtol keeps ngspice's 7, as
* every other bench runs: at tt held errors move < 0.15 mV, t_ready not at all, and the
* run takes 8.1 instead of 17.8 CPU-minutes
set xtrtol=7
shell iverilog -g2012 -c $ROOT/benches/ctrl_cosim.f -o saplow_ctrl.vvp $ROOT/rtl/saplow_ctrl.sv
run
write startup.raw v(inp) v(inn) v(outp) v(outn) v(valid) v(pd) v(trk) v(nr_en) v(xth.ph1)
+ v(xth.ph1e) v(xth.ph1r) v(xth.ph2) v(xth.ph2b) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
