* X's DC paths in the static hold fixtures (hold_loop, cmfb_loop): each deck sets
* .param k_dc and vod_t, and names the track core's X as xtp, xtn
* X DC paths: 1 G noiseless, with slow differential DC feedback so an offset can't
* rail the OTA; it crosses ~1 MHz, far below the ~190 MHz hold loop
Exrp xrp 0 vol='v(xtp) + k_dc*(v(outp)-v(outn)-vod_t)/2'
Exrn xrn 0 vol='v(xtn) - k_dc*(v(outp)-v(outn)-vod_t)/2'
Rxp xp xrp 1G noisy=0
Rxn xn xrn 1G noisy=0
* X's common mode also through ~10 MOhm a side to the track core's: with the preamp's
* tail off, X draws ~0.36 nA at ff, 85 C, 3.0 V, which through 1 GOhm alone put X's
* common mode 0.362 V above its track value; equal currents into both sides, so the
* differential path above is unchanged. Against 1 GOhm alone: hold_pm the same at the
* four corners and over the seeds; cmfb_pm at ss, 85 C, 3.0 V, low passives 64.16 ->
* 63.89 deg, with X's common mode 31 mV nearer its track value (make crossings)
Bxcmp 0 xp i = '1e-7*((v(xtp)+v(xtn))/2 - (v(xp)+v(xn))/2)'
Bxcmn 0 xn i = '1e-7*((v(xtp)+v(xtn))/2 - (v(xp)+v(xn))/2)'
