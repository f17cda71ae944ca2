* track_noise: sampled track-phase noise of the core (row noise_ratio; estimate from .noise)
*
* Figure noise_ratio (printed by benches/track_noise.py): the differential noise power
* frozen on the X islands at the sampling edge, referred to the held output, over
* 2kT/Cs at the corner's temperature. Track configuration (CLK high, NR_EN = 1): S_IN
* closed, source 50 Ohm per side in place, S_BY open, the noise-reducing loop closed
* through S_FB; .noise from 10 kHz (fs/4096) to 100 GHz, flicker included.
*
* What is measured. At the sampling edge S_FB opens and X (Cs top plates, the preamp
* and OTA gates, S_FB's junction) becomes an isolated island; in hold the OTA forces X
* to its virtual ground and OUT = -Q_island/Cs (plus hold-phase terms). Charge reaches
* the island in track only through S_FB's channel, so Q_island = integral of i(S_FB):
* the bench opens the core's S_FB (PH1E low) and closes an identical saplow_sw_fb of its
* own in series with a 0 V ammeter; F sources integrate (i_P - i_N) on a 1 pF ideal
* capacitor, v(q) = dQ_diff/1pF, and the post scales by 1pF/Cs. The node formula of
* the architecture, v(P) - (1+Cp/Cs)*v(X), is also run (output o): it agrees below
* ~1 GHz but above it reads the gate resistance of the island's devices and the Cgd
* coupling to Y as noise although they move charge only within the island, so it is
* printed for comparison (noise_ratio_node), not as the figure.
* Cost of the copy: the open S_FB's junctions stay on X beside the copy's (~13 fF of
* ~1.75 pF: pessimistic by about 1%). The read-out is checked on a passive sampler with
* a known answer (equipartition) in tests/test_island_charge.py.
*
* Cs for 2kT/Cs is measured here at the corner: one cap_cmim unit of the core's size
* (AC), times 4, plus the estimated bottom-plate load on P (20 fF, the kit's
* cparasitic, scaled by the corner's cap_cpara) - which makes the ratio ~2% pessimistic.
* Cp (C_X - Cs, for the node formula and the model) is measured in the hold
* configuration, X held at its track voltage through 1 MOhm (noisy=0; see Rxp).
* noise_ratio_conv: S_BY closed through track (NR_EN = 0), plain auto-zero sampling.
*
* Loaded as in use: saplow_bias fed 20 uA from the bench (PD low) biases the core's
* tail and the OTA; saplow_ota sits on X (INP = XN, INN = XP) with RST = PH2B, VCM
* 1.65 V through 1 kOhm and 1 pF on each output.
* Estimated wire loads (kit cparasitic): X 15 fF, IN 30 fF, OUT 30 fF as in th.spice;
* P 20 fF, Y 5 fF, W 3 fF inside the core (th.spice to carry them).
.include ../ip/core.spice
.include ../ip/bias.spice
.include ../ip/ota.spice

.param vxt=2.3 trk=1 hld=0 byp=0 cpcs=0.3 rx=1G

Vdd vdd 0 {vdd}

* Bias bank, fed as in use.
Ibias vdd ibias 20u
Vpd pd 0 0
Xbias vdd 0 ibias pd vbn vbnc vbp vbpc saplow_bias
Xwvbn vbn 0 cparasitic c=25f
Xwvbnc vbnc 0 cparasitic c=25f

* Source: VCM (the noise input reference) through 50 Ohm per side.
Vcm vcm 0 dc 1.65 ac 1
Rsp vcm inp 50
Rsn vcm inn 50

* Phases. PH1E stays low: the core's S_FB is open and the bench's copy (gate sfb) acts
* for it in track and is open in hold. PH1R follows byp (1 = NR_EN low).
Vph1 ph1 0 {vdd*trk}
Vph1b ph1b 0 {vdd*(1-trk)}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph1r ph1r 0 {vdd*trk*byp}
Vph1rb ph1rb 0 {vdd*(1-trk*byp)}
Vph2 ph2 0 {vdd*hld}
Vph2b ph2b 0 {vdd*(1-hld)}
Vsfb sfb 0 {vdd*trk}
Vsfbb sfbb 0 {vdd*(1-trk)}

Xdut vdd 0 inp inn outp outn xp xn vbn vbnc ph1 ph1b ph1e ph1eb ph1r ph1rb ph2 ph2b
+ saplow_core

* The hold OTA on X, reset outside ph2, and the next stage's 1 pF.
Vcm0 vcm0 0 1.65
Rvcm vcm0 vcmo 1k
Xota vdd 0 xn xp outp outn vcmo ph2b ph2 vbn vbp vbpc saplow_ota
Clp outp 0 1p
Cln outn 0 1p

* Estimated wire loads.
Xwxp xp 0 cparasitic c=15f
Xwxn xn 0 cparasitic c=15f
Xwip inp 0 cparasitic c=30f
Xwin inn 0 cparasitic c=30f
Xwop outp 0 cparasitic c=30f
Xwon outn 0 cparasitic c=30f
Xwpp xdut.pp 0 cparasitic c=20f
Xwpn xdut.pn 0 cparasitic c=20f
Xwyp xdut.yp 0 cparasitic c=5f
Xwyn xdut.yn 0 cparasitic c=5f
Xwwp xdut.wp 0 cparasitic c=3f
Xwwn xdut.wn 0 cparasitic c=3f

* S_FB copies with their ammeters, and the charge integrator (measurement only).
Xsfbp xp amp sfb sfbb vdd 0 saplow_sw_fb
Xsfbn xn amn sfb sfbb vdd 0 saplow_sw_fb
Vamp amp xdut.wp 0
Vamn amn xdut.wn 0
Fqp 0 q Vamp 1
Fqn q 0 Vamn 1
Cq q 0 1p
Rq q 0 1G noisy=0

* Node formula of the architecture (measurement only): o = (vPP-vPN) - (1+Cp/Cs)(vXP-vXN).
Eo1 o1 0 xdut.pp xdut.pn 1
Eo o o1 xp xn {-(1+cpcs)}

* Hold configuration: X's DC path to its track voltage (noiseless, far below band).
* 1 GOhm in track; 1 MOhm for the hold run: with 1 GOhm ngspice's hold operating point
* (the OTA open-loop in DC) ended at a false solution, X 0.84 V below the source it is
* tied to. The Cp read-out takes only the reactive part, so 1 MOhm does not bias it.
Rxp xp vxt {rx} noisy=0
Rxn xn vxt {rx} noisy=0
Vxt vxt 0 {vxt}
Ixd xn xp dc 0 ac 1u

* Cs references at this corner: one core unit, and the P wire load estimate.
Vcu cu 0 dc 0 ac 1
Xcu cu 0 cap_cmim w=12.86u l=12.86u
Vcb cb 0 dc 0 ac 1
Xcb cb 0 cparasitic c=20f

.control
set num_threads=1
* 1. Track operating point: X's track voltage.
op
let xtrk = v(xp)
* 2. Hold configuration: S_FL, S_YS closed, S_IN, S_FB open; X held at xtrk by 1 GOhm.
alterparam vxt = $&xtrk
alterparam rx = 1Meg
alterparam trk = 0
alterparam hld = 1
reset
op
write track_noise_hold_op.raw v(xp) v(xn)
ac lin 1 1meg 1meg
let vxd = v(xp)-v(xn)
let vpd = v(xdut.pp)-v(xdut.pn)
let csm = 4*(-imag(i(vcu))/(2*pi*1e6))
let ycp = 2u/(2*pi*1e6*vxd)
let cpm = imag(ycp) - csm*real(1-vpd/vxd)
let cpcsm = cpm/csm
write track_noise_hold.raw v(xp) v(xn) v(xdut.pp) v(xdut.pn) i(vcu) i(vcb)
* 3. Track, noise-reducing loop: the sampled charge.
alterparam cpcs = $&cpcsm
alterparam rx = 1G
alterparam trk = 1
alterparam hld = 0
reset
op
write track_noise_op.raw v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.xpre.tail) v(xdut.xpre.tailm) v(vbn) v(vbnc) i(vdd)
noise v(q) Vcm dec 20 10k 100G 1
setplot previous
write track_noise_nr.raw onoise_spectrum
setplot next
print all > track_noise_nr_sources.txt
* 4. The node formula, same configuration.
noise v(o) Vcm dec 20 10k 100G
setplot previous
write track_noise_node.raw onoise_spectrum
* 5. Conventional: S_BY closed through track.
alterparam byp = 1
reset
noise v(q) Vcm dec 20 10k 100G
setplot previous
write track_noise_conv.raw onoise_spectrum
.endc
.end
