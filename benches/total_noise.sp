* total_noise: input-referred noise, track plus hold (estimate from .noise)
.include core_static.spice

.control
set num_threads=1
* 1. track operating point
op
let xtrk = v(xp)
* kept as a string: the noise runs change the current plot
set xtrks = $&xtrk
write total_noise_track_op.raw v(xp) v(xn) v(outp) v(outn)
* 2. track, sampled charge
noise v(q) Vcm dec 20 10k 100G 1
setplot previous
write total_noise_track.raw onoise_spectrum
setplot next
print all > total_noise_track_sources.txt
* 3. hold, X at xtrk through 1 GOhm
* 10 GOhm moved vn_hold by 0.02% (tt, 85 C), but its ~6.5 pA leakage puts X 63 mV off
* its track value, against 6.7 mV at 1 GOhm
alterparam vxt = $xtrks
alterparam rx = 1G
alterparam trk = 0
alterparam hld = 1
reset
op
write total_noise_hold_op.raw v(xp) v(xn) v(outp) v(outn) i(vota) i(vdd)
* Cs and charge-to-output gain
ac lin 1 1meg 1meg
write total_noise_hold_ac.raw v(outp) v(outn) v(xp) v(xn) i(vcu) i(vcb)
* 4. hold noise at the loaded outputs
noise v(outp,outn) Vcm dec 20 10k 100G 1
setplot previous
write total_noise_hold.raw onoise_spectrum
setplot next
print all > total_noise_hold_sources.txt
.endc
.end
