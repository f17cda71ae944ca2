* pair_device: Cgs and Cgd of the drawn pair finger and ng=16 row (cells; extracted by
* default, --schematic for pre_layout=1) beside the kit's devices at pre_layout 1 and 0
.include pair_form.spice

* the pair's tt track voltages (pair_form at tt: VGS = VDS = 0.986 V)
.param xg=2.3252 yd=2.3252 st=1.3388
.param acg=0 acd=0 acs=0 acb=0

* ---- DRAWN CELLS ----
Xtd1 igd1 idd1 isd1 ibd1 dd1 gd1 sd1 bd1 pair_terms
Xd1 dd1 gd1 sd1 bd1 pair_dev1
Xtd16 igd16 idd16 isd16 ibd16 dd16 gd16 sd16 bd16 pair_terms
Xd16 dd16 gd16 sd16 bd16 pair_dev16

* ---- KIT DEVICES ----
Xtr1p1 igr1p1 idr1p1 isr1p1 ibr1p1 dr1p1 gr1p1 sr1p1 br1p1 pair_terms
Xr1p1 dr1p1 gr1p1 sr1p1 br1p1 sg13_hv_nmos w=10u l=0.45u pre_layout=1
Xtr1p0 igr1p0 idr1p0 isr1p0 ibr1p0 dr1p0 gr1p0 sr1p0 br1p0 pair_terms
Xr1p0 dr1p0 gr1p0 sr1p0 br1p0 sg13_hv_nmos w=10u l=0.45u pre_layout=0
Xtr16p1 igr16p1 idr16p1 isr16p1 ibr16p1 dr16p1 gr16p1 sr16p1 br16p1 pair_terms
Xr16p1 dr16p1 gr16p1 sr16p1 br16p1 sg13_hv_nmos w=160u l=0.45u ng=16 pre_layout=1
Xtr16p0 igr16p0 idr16p0 isr16p0 ibr16p0 dr16p0 gr16p0 sr16p0 br16p0 pair_terms
Xr16p0 dr16p0 gr16p0 sr16p0 br16p0 sg13_hv_nmos w=160u l=0.45u ng=16 pre_layout=0
Xts16p1 igs16p1 ids16p1 iss16p1 ibs16p1 ds16p1 gs16p1 ss16p1 bs16p1 pair_terms
Xs16p1 ds16p1 gs16p1 ss16p1 bs16p1 pair_s16 pl=1
Xts16p0 igs16p0 ids16p0 iss16p0 ibs16p0 ds16p0 gs16p0 ss16p0 bs16p0 pair_terms
Xs16p0 ds16p0 gs16p0 ss16p0 bs16p0 pair_s16 pl=0

.control
set num_threads=1
op
* drain driven, then source: Cgd and Cgs from the gate current
alterparam acd = 1
reset
ac lin 1 10meg 10meg
write pair_device_d.raw v(igd1) v(igd16) v(igr1p1) v(igr1p0) v(igr16p1) v(igr16p0) v(igs16p1) v(igs16p0)
alterparam acd = 0
alterparam acs = 1
reset
ac lin 1 10meg 10meg
write pair_device_s.raw v(igd1) v(igd16) v(igr1p1) v(igr1p0) v(igr16p1) v(igr16p0) v(igs16p1) v(igs16p0)
.endc
.end
