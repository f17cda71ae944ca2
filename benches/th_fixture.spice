* th_fixture: the application around saplow_th, for the whole-circuit benches
* vs0 = 0 starts the supplies from 0 V (a ramp of tramp)
.param tclk=25n vs0=1 tramp=1u vcm0v=1.65
.include ../ip/clkgen.spice
.include ../ip/bias.spice
.include ../ip/core.spice
.include ../ip/ota.spice
.include ../ip/th.spice

* ---- SUPPLIES ----
* one source a block (saplow_th_rails), so a bench reads each block's current
Vddcore vddcore 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vddota vddota 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vddbias vddbias 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vddclk vddclk 0 PWL(0 {vdd*vs0} {tramp} {vdd})
Vdvdd dvdd 0 PWL(0 {dvdd*vs0} {tramp} {dvdd})

* ---- REFERENCES ----
Vcm0 vcm0 0 {vcm0v}
Rvcm vcm0 vcm 1k
Ibias vddbias ibias 20u

* ---- INPUT SOURCE ----
* the bench drives SIGP and SIGN around VCM0
Rsp sigp inp 50
Rsn sign inn 50

* ---- CLOCK AND CONTROL INPUTS ----
* CLK starts high (track), so the operating point has X's DC path; it falls (50%, the
* sampling edge) at 12.55 + 25m ns. The bench drives TRKS, NRENS and PDS.
Vclk clks 0 PULSE({dvdd} 0 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Rclk clks clk 100
Rtrk trks trk 1k
Rnren nrens nr_en 1k
Rpd pds pd 1k

* ---- NEXT-STAGE LOAD ----
Cloadp outp 0 1p
Cloadn outn 0 1p

xth vddcore vddota vddbias vddclk 0 dvdd inp inn outp outn vcm ibias clk trk nr_en pd
+ saplow_th_rails

* ---- SOLVER AIDS ----
* rshunt (1 TOhm a node, ~2e-11 V on X over a hold): without it the operating point at
* ss_cold with a full-scale input and the start of the supply ramp stopped on a
* singular matrix or a vanishing time step in the clock generator's drivers.
* Guesses in the track state: from 0 V the first Newton step is singular at the bias
* bank's input resistor, and gmin and source stepping fail on the clock generator's
* latches.
.options rshunt=1e12
.nodeset v(xth.vbn)=0.97 v(xth.vbnc)=1.38 v(xth.vbp)=2.34 v(xth.vbpc)=1.91 v(ibias)=1.4
+ v(xth.vbt)=0.97 v(xth.vbtc)=1.38 v(xth.pts)={vdd} v(xth.ptg)={vdd}
.nodeset v(xth.ph1)={vdd} v(xth.ph1b)=0 v(xth.ph1e)={vdd} v(xth.ph1eb)=0 v(xth.ph1r)=0
+ v(xth.ph1rb)={vdd} v(xth.ph2)=0 v(xth.ph2b)={vdd} v(xth.xp)=2.3 v(xth.xn)=2.3
* With CLK high the TRK and NR_EN latches are closed, so the operating point is
* bistable: gmin stepping left 1 of 4 mismatch seeds at ss_hot in the hold state (PH2
* high, X floating) and 2 with no solution, and with the REQ delay the nominal ss_hot
* run found only the hold state (or none with KLU). Both latches are held at 1 (TRK and NR_EN
* high, as every bench starts) while the operating point is found, and released at
* t = 0; the posts check the state the run starts from (holds.start_state).
.ic v(xth.xclk.trkl)={vdd*vs0} v(xth.xclk.nrl)={vdd*vs0}
