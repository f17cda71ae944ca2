* pair_form forms: one side of the pair, as the schematic writes it, as one ng=16 device
* and as its 16 drawn fingers, each with the drawn pair's junctions
* (layout/saplow_core.py: per side 14 fingers between shared strips, 2 at a row's end)

* the schematic's XM1P (ip/preamp.spice)
.subckt pair_sch d g s b
.param ext=0.6u wpair=160u ngpair=16
X1 d g s b sg13_hv_nmos w={wpair} l=0.45u ng={ngpair}
+ ad={ngpair/2*wpair/ngpair*ext} pd={ngpair*(wpair/ngpair+ext)}
+ as={(ngpair/2+1)*wpair/ngpair*ext} ps={(ngpair+2)*(wpair/ngpair+ext)}
.ends pair_sch

* one device, the fingers' junctions summed (as layout/merge_fingers.py writes it)
.subckt pair_n16 d g s b pl=1
X1 d g s b sg13_hv_nmos w=160u l=0.45u ng=16 ad=30.4p pd=166.08u as=33.4p ps=186.68u
+ pre_layout={pl}
.ends pair_n16

* the 16 fingers as Magic extracts them
.subckt pair_s16 d g s b pl=1
X1  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=3.4p ps=20.68u pre_layout={pl}
X2  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=3.4p ps=20.68u pre_layout={pl}
X3  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X4  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X5  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X6  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X7  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X8  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X9  d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X10 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X11 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X12 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X13 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X14 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X15 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
X16 d g s b sg13_hv_nmos w=10u l=0.45u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout={pl}
.ends pair_s16

* a form's terminals: dc at the track voltages, ac on the driven one; v(ig), v(id),
* v(is), v(ib): the terminal currents (noiseless 1 Ohm transresistances)
.subckt pair_terms ig id is ib di gi si bi
Vg g 0 dc {xg} ac {acg}
Vd d 0 dc {yd} ac {acd}
Vs s 0 dc {st} ac {acs}
Vb b 0 dc 0 ac {acb}
Vig g gi 0
Vid d di 0
Vis s si 0
Vib b bi 0
Hig ig 0 Vig 1
Hid id 0 Vid 1
His is 0 Vis 1
Hib ib 0 Vib 1
.ends pair_terms
