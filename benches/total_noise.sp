* total_noise: input-referred noise of the track-and-hold (row total_noise; estimate from .noise)
*
* Figure vn_in_uv (printed by benches/total_noise.py), rms differential, input-referred:
*   vn_in^2 = vn_track^2 + vn_hold^2
* vn_track: the track-phase sampled noise, exactly track_noise's figure at this corner:
*   the differential charge frozen on the X islands at the sampling edge (the charge
*   that crosses S_FB, integrated by F sources on 1 pF; see track_noise.sp for why the
*   node formula is not used) over Cs. Input-referred as it stands: the input puts
*   Cs*V_in on the island, so a noise charge q is an input of q/Cs.
* vn_hold: .noise in hold at v(outp,outn), the outputs loaded by the next stage's 1 pF,
*   10 kHz to 100 GHz (the whole hold-loop bandwidth, flicker included), divided by the
*   track-and-hold's gain G (island charge to held output, against the ideal 1/Cs),
*   measured in the same hold configuration by an AC charge into X at 1 MHz: G ~ 1.
*
* Hold configuration (hld = 1, trk = 0): PH2 high, so S_FL and S_YS are closed and S_IN,
* S_FB (and the bench's copy), S_BY and S_OR are open; the OTA's reset is off.
* X in hold has no DC path (only charge defines it). Each X gets one through the bench
* resistor rx (Rxp, Rxn: noisy=0; 1 GOhm, set in step 3) to its track-phase voltage, read
* from this deck's own track operating point. Its effect in band: the DC path's corner
* 1/(2 pi rx C_X) ~ 100 Hz (C_X ~ 1.55 pF in hold) lies two decades below the band's
* 10 kHz; below it the feedback factor falls and the OTA's noise gain rises. Measured:
* 10 GOhm in its place moved vn_hold by 0.02% (263.11 against 263.16 uV, tt, 85 C,
* plain ngspice on a copy of the run). Why not
* larger: ~6.5 pA of leakage flows into each X at 85 C, which puts X 6.7 mV
* above its track value with 1 GOhm and 63 mV with 10 GOhm (tt, 85 C).
* The post fails when X's hold common mode is more than 50 mV off its track value (a
* false or fallback operating point), and prints the OTA's current and the outputs'
* common and differential mode at the hold operating point.
*
* Shares: both .noise runs carry ngspice's per-device contributions (the trailing
* pts_per_summary argument); the post groups them by block, each run scaled as its part
* of vn_in, and fails when a run's sources do not add up to its total within 2%.
*
* The circuit (bias bank, core, OTA, 1 pF loads, wire loads, static phases, S_FB copies,
* charge integrator, X's DC path, Cs references) is benches/core_static.spice, shared
* with track_noise.sp.
.include core_static.spice

.control
set num_threads=1
* 1. Track operating point: X's track voltage.
op
let xtrk = v(xp)
* (kept as a string: the noise runs change the current plot)
set xtrks = $&xtrk
write total_noise_track_op.raw v(xp) v(xn) v(outp) v(outn)
* 2. Track, noise-reducing loop: the sampled charge (track_noise's step 3).
noise v(q) Vcm dec 20 10k 100G 1
setplot previous
write total_noise_track.raw onoise_spectrum
setplot next
print all > total_noise_track_sources.txt
* 3. Hold: X held at xtrk through 1 GOhm (noiseless).
alterparam vxt = $xtrks
alterparam rx = 1G
alterparam trk = 0
alterparam hld = 1
reset
op
write total_noise_hold_op.raw v(xp) v(xn) v(outp) v(outn) i(vota) i(vdd)
* Cs at this corner and the charge-to-output gain (1 uA into XP, out of XN, at 1 MHz).
ac lin 1 1meg 1meg
write total_noise_hold_ac.raw v(outp) v(outn) v(xp) v(xn) i(vcu) i(vcb)
* 4. Hold noise at the loaded outputs.
noise v(outp,outn) Vcm dec 20 10k 100G 1
setplot previous
write total_noise_hold.raw onoise_spectrum
setplot next
print all > total_noise_hold_sources.txt
.endc
.end
