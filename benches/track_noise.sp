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
* The circuit (bias bank, core, OTA, loads, wire loads, the static phase sources set by
* parameters, the S_FB copies and the charge integrator, X's DC path, the Cs references)
* is benches/core_static.spice, shared with total_noise.sp.
.include core_static.spice

.param cpcs=0.3

* Node formula of the architecture (measurement only): o = (vPP-vPN) - (1+Cp/Cs)(vXP-vXN).
Eo1 o1 0 xdut.pp xdut.pn 1
Eo o o1 xp xn {-(1+cpcs)}

* X's DC path (Rxp, Rxn in core_static.spice): 1 GOhm in track; 1 MOhm for the hold
* run: with 1 GOhm ngspice's hold operating point (the OTA open-loop in DC) ended at a
* false solution, X 0.84 V below the source it is tied to. The Cp read-out takes only
* the reactive part, so 1 MOhm does not bias it.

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
write track_noise_op.raw v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.tail) v(xdut.tailm) v(vbn) v(vbnc) i(vdd)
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
