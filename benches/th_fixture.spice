* Whole-circuit fixture, .included by every whole-circuit bench (track_hold, settle,
* sfdr, power, startup, latch). It is the application around saplow_th:
* - each block's supply from its own {vdd} source (saplow_th_rails is saplow_th with
*   one supply pin a block, so the bench can read each block's current);
* - DVDD from {dvdd}; VCM 1.65 V through 1 kOhm; 20 uA from the bench into IBIAS;
* - the input from 50 Ohm per side: the bench drives SIGP and SIGN around VCM0;
* - CLK (DVDD level) from a driver with 100 ps edges through 100 Ohm, 40 MHz,
*   high = track; the bench drives TRKS and NRENS (DVDD levels, through 1 kOhm);
* - each output loaded with 1 pF (the next stage).
* Parameters a bench may set after this include: tclk, vs0 (supply at t=0 as a share
* of vdd; 0 for a supply ramp), tramp (ramp time).
.param tclk=25n vs0=1 tramp=1u vcm0v=1.65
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

* Clock driver: 100 ps edges through 100 Ohm; CLK first rises at tclk/2.
Vclk clks 0 PULSE(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Rclk clks clk 100
Rtrk trks trk 1k
Rnren nrens nr_en 1k
Rpd 0 pd 1k

* Next-stage load, 1 pF per output.
Cloadp outp 0 1p
Cloadn outn 0 1p

xth vddcore vddota vddbias vddclk 0 dvdd inp inn outp outn vcm ibias clk trk nr_en pd
+ saplow_th_rails
