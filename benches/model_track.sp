* model_track: the core in track and hold, for the model's parameters and the transistor noise ratio
* HEADER, NETLIST: the kit and cells as signoff prepares them; CIRCUIT: core_static.spice
* without its includes of the cells (benches/model.py fills them in)
.include "HEADER"
.include "NETLIST"
.include "CIRCUIT"

* R_on test currents (AC only, 1 A each; off until a run turns one on)
Iin 0 xdut.pp dc 0 ac 0
Ifb xp xdut.wp dc 0 ac 0
Irf xdut.yp xdut.wp dc 0 ac 0
* Y and W test currents, differential (loop-open run)
Iyp 0 xdut.yp dc 0 ac 0
Iyn xdut.yn 0 dc 0 ac 0
Iwp 0 xdut.wp dc 0 ac 0
Iwn xdut.wn 0 dc 0 ac 0

.control
set num_threads=1
* TRACK OPERATING POINT
op
let x_trk = v(xp)
let y_trk = v(xdut.yp)
let tail_trk = v(xdut.tail)
let gm_op = @n.xdut.xpre.xm1p.nsg13_hv_nmos[gm]
let gds_op = @n.xdut.xpre.xm1p.nsg13_hv_nmos[gds]
let id_op = @n.xdut.xpre.xm1p.nsg13_hv_nmos[ids]
print x_trk y_trk tail_trk gm_op gds_op id_op > model_track_op.txt
set x_trks = $&x_trk

* SWITCHES AND R_FB IN PLACE (1 MHz: Cs's path is 160 kOhm)
alter @vcm[acmag]=0
alter @iin[acmag]=1
ac lin 1 1meg 1meg
let r_sin = real(v(xdut.pp)-v(inp))
print r_sin > model_track_rsin.txt
alter @iin[acmag]=0
alter @ifb[acmag]=1
ac lin 1 1meg 1meg
let r_sfb = real(v(xdut.wp)-v(xp))
print r_sfb > model_track_rsfb.txt
alter @ifb[acmag]=0
alter @irf[acmag]=1
ac lin 1 1meg 1meg
let r_rfb = real(v(xdut.wp)-v(xdut.yp))
print r_rfb > model_track_rrfb.txt
alter @irf[acmag]=0

* LOOP OPEN: X held at its track voltage through 1 Ohm, S_FB's copy open; 10 MHz
* currents into Y, then into W, give the two-port of Y and W (C_Y, C_W)
alterparam vxt = $x_trks
alterparam rx = 1
reset
alter @vsfb[dc]=0
alter @vsfbb[dc]=VDD_V
alter @vcm[acmag]=0
alter @iyp[acmag]=1
alter @iyn[acmag]=1
ac lin 1 10meg 10meg
let zyy_re = real(v(xdut.yp))
let zyy_im = imag(v(xdut.yp))
let zwy_re = real(v(xdut.wp))
let zwy_im = imag(v(xdut.wp))
print zyy_re zyy_im zwy_re zwy_im > model_open_y.txt
alter @iyp[acmag]=0
alter @iyn[acmag]=0
alter @iwp[acmag]=1
alter @iwn[acmag]=1
ac lin 1 10meg 10meg
let zyw_re = real(v(xdut.yp))
let zyw_im = imag(v(xdut.yp))
let zww_re = real(v(xdut.wp))
let zww_im = imag(v(xdut.wp))
print zyw_re zyw_im zww_re zww_im > model_open_w.txt

* HOLD: Cs, Cp and the OTA (X at its track voltage through 1 MOhm, as track_noise)
alterparam rx = 1Meg
alterparam trk = 0
alterparam hld = 1
reset
op
write model_hold_op.raw v(xp) v(xn)
ac lin 1 1meg 1meg
write model_hold.raw v(xp) v(xn) v(xdut.pp) v(xdut.pn) i(vcu) i(vcb)
ac dec 20 1k 10G
write model_hold_ac.raw v(xp) v(xn) v(outp) v(outn)
noise v(outp,outn) Vcm dec 20 10k 100G
setplot previous
write model_hold_noise.raw onoise_spectrum
setplot next

* TRACK, NOISE-REDUCING LOOP: the sampled charge through S_FB's copy (track_noise's method)
alterparam rx = 1G
alterparam trk = 1
alterparam hld = 0
reset
op
write model_track_op.raw v(xp) v(xn)
noise v(q) Vcm dec 20 10k 100G
setplot previous
write model_track_nr.raw onoise_spectrum
setplot next

* CONVENTIONAL: S_BY closed through track; S_BY's R_on from R_FB || S_BY
alterparam byp = 1
reset
alter @vcm[acmag]=0
alter @irf[acmag]=1
ac lin 1 1meg 1meg
let r_par = real(v(xdut.wp)-v(xdut.yp))
print r_par > model_track_rby.txt
alter @irf[acmag]=0
alter @vcm[acmag]=1
noise v(q) Vcm dec 20 10k 100G
setplot previous
write model_track_conv.raw onoise_spectrum
setplot next
.endc
.end
