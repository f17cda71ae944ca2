* Whole-circuit fixture, .included by every whole-circuit bench (track_hold, settle,
* sfdr, power, startup, latch). It is the application around saplow_th:
* - each block's supply from its own {vdd} source (saplow_th_rails is saplow_th with
*   one supply pin a block, so the bench can read each block's current);
* - DVDD from {dvdd}; VCM 1.65 V through 1 kOhm; 20 uA from the bench into IBIAS;
* - the input from 50 Ohm per side: the bench drives SIGP and SIGN around VCM0;
* - CLK (DVDD level) from a driver with 100 ps edges through 100 Ohm, 40 MHz,
*   high = track. It starts high, so the operating point is taken in track, where X
*   has its DC path (in hold only charge defines X). CLK falls (50%, the sampling
*   edge) at 12.55 + 25m ns and rises at 25.05 + 25m ns;
* - the bench drives TRKS and NRENS (DVDD levels, through 1 kOhm);
* - each output loaded with 1 pF (the next stage).
* Parameters a bench may set after this include: tclk, vs0 (supply at t=0 as a share
* of vdd; 0 for a supply ramp), tramp (ramp time).
.param tclk=25n vs0=1 tramp=1u vcm0v=1.65
.include ../ip/clkgen.spice
.include ../ip/bias.spice
.include ../ip/core.spice
.include ../ip/ota.spice
.include ../ip/th.spice

Vddcore vddcore 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vddota vddota 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vddbias vddbias 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vddclk vddclk 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vdvdd dvdd 0 PWL(0 {dvdd*vs0} {tramp} {dvdd})

* Bench references: VCM through 1 kOhm, the input common mode, the bias current.
Vcm0 vcm0 0 {vcm0v}
Rvcm vcm0 vcm 1k
Ibias vddbias ibias 20u

* Input source: 50 Ohm per side, 100 Ohm differential, around VCM0.
Rsp sigp inp 50
Rsn sign inn 50

* Clock driver: 100 ps edges through 100 Ohm; CLK starts high and first falls at tclk/2.
Vclk clks 0 PULSE({dvdd} 0 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Rclk clks clk 100
Rtrk trks trk 1k
Rnren nrens nr_en 1k
Rpd 0 pd 1k

* Next-stage load, 1 pF per output.
Cloadp outp 0 1p
Cloadn outn 0 1p

xth vddcore vddota vddbias vddclk 0 dvdd inp inn outp outn vcm ibias clk trk nr_en pd
+ saplow_th_rails

* First guesses for the DC solver (guesses, not constraints), in the track state that
* CLK high at t=0 sets. Started from 0 V, the 20 uA into IBIAS meets only off devices
* and the first Newton step is singular (ngspice: 'singular matrix' at the bias bank's
* input resistor); gmin and source stepping then fail with the clock generator's
* latches and its cross-coupled non-overlap gates in the matrix. Bias lines near tt's
* values, the phases at the track state, X near its self-bias point.
* rshunt: 1 TOhm from every node to ground (~3 pA at 3 V; on X over a 12 ns hold,
* ~2e-11 V). Without it the operating point at ss_cold with a full-scale input (settle)
* and the start of the supply ramp (startup) stopped on a singular matrix or a
* vanishing time step in the clock generator's drivers.
.options rshunt=1e12
.nodeset v(xth.vbn)=0.97 v(xth.vbnc)=1.38 v(xth.vbp)=2.34 v(xth.vbpc)=1.91 v(ibias)=1.4
.nodeset v(xth.ph1)={vdd} v(xth.ph1b)=0 v(xth.ph1e)={vdd} v(xth.ph1eb)=0 v(xth.ph1r)=0
+ v(xth.ph1rb)={vdd} v(xth.ph2)=0 v(xth.ph2b)={vdd} v(xth.xp)=2.3 v(xth.xn)=2.3
