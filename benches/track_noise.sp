* track_noise: sampled track-phase noise (estimate from .noise)
* Figure from the charge through S_FB onto X (core_static.spice); the node formula
* v(P) - (1+Cp/Cs)*v(X) reads gate resistance and Cgd to Y as noise above ~1 GHz, so it
* is printed for comparison only
.include core_static.spice

.param cpcs=0.3

* node formula, measurement only
Eo1 o1 0 xdut.pp xdut.pn 1
Eo o o1 xp xn {-(1+cpcs)}

* X DC path: 1 MOhm for the hold run, as with 1 GOhm ngspice's hold operating point
* ended at a false solution, X 0.84 V off its source; the Cp read-out takes only the
* reactive part

.control
set num_threads=1
* 1. track operating point
op
let xtrk = v(xp)
* 2. hold: Cs, Cp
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
* 3. track, noise loop
alterparam cpcs = $&cpcsm
alterparam rx = 1G
alterparam trk = 1
alterparam hld = 0
reset
op
write track_noise_op.raw v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.tail) v(xdut.tailm) v(vbt) v(vbtc) i(vdd)
noise v(q) Vcm dec 20 10k 100G 1
setplot previous
write track_noise_nr.raw onoise_spectrum
setplot next
print all > track_noise_nr_sources.txt
* 4. node formula
noise v(o) Vcm dec 20 10k 100G
setplot previous
write track_noise_node.raw onoise_spectrum
* 5. conventional: S_BY closed
alterparam byp = 1
reset
noise v(q) Vcm dec 20 10k 100G
setplot previous
write track_noise_conv.raw onoise_spectrum
.endc
.end
