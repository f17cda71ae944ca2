* pair_form: one side of the pair in each model form at the track operating point
* Forms: sch (the schematic's XM1P), n16 (one ng=16 device) and s16 (its 16 fingers),
* the last two with the drawn junctions and pre_layout 1 or 0 (p1, p0; extraction: s16p0)
.include core_static.spice
.include pair_form.spice

* track voltages of the pair (filled from the core's operating point)
.param xg=2.3 yd=2.3 st=0.6
.param acg=0 acd=0 acs=0 acb=0

Xtsch  igsch  idsch  issch  ibsch  dsch  gsch  ssch  bsch  pair_terms
Xsch   dsch  gsch  ssch  bsch  pair_sch
Xtn16p1 ign16p1 idn16p1 isn16p1 ibn16p1 dn16p1 gn16p1 sn16p1 bn16p1 pair_terms
Xn16p1  dn16p1 gn16p1 sn16p1 bn16p1 pair_n16 pl=1
Xts16p1 igs16p1 ids16p1 iss16p1 ibs16p1 ds16p1 gs16p1 ss16p1 bs16p1 pair_terms
Xs16p1  ds16p1 gs16p1 ss16p1 bs16p1 pair_s16 pl=1
Xtn16p0 ign16p0 idn16p0 isn16p0 ibn16p0 dn16p0 gn16p0 sn16p0 bn16p0 pair_terms
Xn16p0  dn16p0 gn16p0 sn16p0 bn16p0 pair_n16 pl=0
Xts16p0 igs16p0 ids16p0 iss16p0 ibs16p0 ds16p0 gs16p0 ss16p0 bs16p0 pair_terms
Xs16p0  ds16p0 gs16p0 ss16p0 bs16p0 pair_s16 pl=0

.control
set num_threads=1
* 1. the core in track: the pair's voltages
op
let x_trk = v(xp)
let y_trk = v(xdut.yp)
let tail_trk = v(xdut.tail)
print x_trk y_trk tail_trk > pair_form_track.txt
alterparam xg = $&x_trk
alterparam yd = $&y_trk
alterparam st = $&tail_trk
reset
op
* 2. model figures of one device or one finger of each form
print @n.xsch.x1.nsg13_hv_nmos[ids] @n.xsch.x1.nsg13_hv_nmos[rg] @n.xsch.x1.nsg13_hv_nmos[sid] @n.xsch.x1.nsg13_hv_nmos[lp_cfr] @n.xsch.x1.nsg13_hv_nmos[cgsol] @n.xsch.x1.nsg13_hv_nmos[cgdol] > pair_form_sch.txt
print @n.xn16p1.x1.nsg13_hv_nmos[ids] @n.xn16p1.x1.nsg13_hv_nmos[rg] @n.xn16p1.x1.nsg13_hv_nmos[sid] @n.xn16p1.x1.nsg13_hv_nmos[lp_cfr] @n.xn16p1.x1.nsg13_hv_nmos[cgsol] @n.xn16p1.x1.nsg13_hv_nmos[cgdol] > pair_form_n16p1.txt
print @n.xs16p1.x3.nsg13_hv_nmos[ids] @n.xs16p1.x3.nsg13_hv_nmos[rg] @n.xs16p1.x3.nsg13_hv_nmos[sid] @n.xs16p1.x3.nsg13_hv_nmos[lp_cfr] @n.xs16p1.x3.nsg13_hv_nmos[cgsol] @n.xs16p1.x3.nsg13_hv_nmos[cgdol] > pair_form_s16p1.txt
print @n.xn16p0.x1.nsg13_hv_nmos[ids] @n.xn16p0.x1.nsg13_hv_nmos[rg] @n.xn16p0.x1.nsg13_hv_nmos[sid] @n.xn16p0.x1.nsg13_hv_nmos[lp_cfr] @n.xn16p0.x1.nsg13_hv_nmos[cgsol] @n.xn16p0.x1.nsg13_hv_nmos[cgdol] > pair_form_n16p0.txt
print @n.xs16p0.x3.nsg13_hv_nmos[ids] @n.xs16p0.x3.nsg13_hv_nmos[rg] @n.xs16p0.x3.nsg13_hv_nmos[sid] @n.xs16p0.x3.nsg13_hv_nmos[lp_cfr] @n.xs16p0.x3.nsg13_hv_nmos[cgsol] @n.xs16p0.x3.nsg13_hv_nmos[cgdol] > pair_form_s16p0.txt
* 3. terminal currents for each terminal driven in turn: the Y matrix
alterparam acg = 1
reset
ac dec 1 1k 1g
write pair_form_ac_g.raw v(igsch) v(idsch) v(issch) v(ibsch) v(ign16p1) v(idn16p1) v(isn16p1) v(ibn16p1) v(igs16p1) v(ids16p1) v(iss16p1) v(ibs16p1) v(ign16p0) v(idn16p0) v(isn16p0) v(ibn16p0) v(igs16p0) v(ids16p0) v(iss16p0) v(ibs16p0)
alterparam acg = 0
alterparam acd = 1
reset
ac dec 1 1k 1g
write pair_form_ac_d.raw v(igsch) v(idsch) v(issch) v(ibsch) v(ign16p1) v(idn16p1) v(isn16p1) v(ibn16p1) v(igs16p1) v(ids16p1) v(iss16p1) v(ibs16p1) v(ign16p0) v(idn16p0) v(isn16p0) v(ibn16p0) v(igs16p0) v(ids16p0) v(iss16p0) v(ibs16p0)
alterparam acd = 0
alterparam acs = 1
reset
ac dec 1 1k 1g
write pair_form_ac_s.raw v(igsch) v(idsch) v(issch) v(ibsch) v(ign16p1) v(idn16p1) v(isn16p1) v(ibn16p1) v(igs16p1) v(ids16p1) v(iss16p1) v(ibs16p1) v(ign16p0) v(idn16p0) v(isn16p0) v(ibn16p0) v(igs16p0) v(ids16p0) v(iss16p0) v(ibs16p0)
alterparam acs = 0
alterparam acb = 1
reset
ac dec 1 1k 1g
write pair_form_ac_b.raw v(igsch) v(idsch) v(issch) v(ibsch) v(ign16p1) v(idn16p1) v(isn16p1) v(ibn16p1) v(igs16p1) v(ids16p1) v(iss16p1) v(ibs16p1) v(ign16p0) v(idn16p0) v(isn16p0) v(ibn16p0) v(igs16p0) v(ids16p0) v(iss16p0) v(ibs16p0)
alterparam acb = 0
reset
* 4. drain-current noise, gate, source and bulk held (Vcm: any source will do)
noise v(idsch) Vcm dec 10 10meg 10g
setplot previous
write pair_form_noise_sch.raw onoise_spectrum
setplot next
noise v(idn16p1) Vcm dec 10 10meg 10g
setplot previous
write pair_form_noise_n16p1.raw onoise_spectrum
setplot next
noise v(ids16p1) Vcm dec 10 10meg 10g
setplot previous
write pair_form_noise_s16p1.raw onoise_spectrum
setplot next
noise v(idn16p0) Vcm dec 10 10meg 10g
setplot previous
write pair_form_noise_n16p0.raw onoise_spectrum
setplot next
noise v(ids16p0) Vcm dec 10 10meg 10g
setplot previous
write pair_form_noise_s16p0.raw onoise_spectrum
setplot next
.endc
.end
