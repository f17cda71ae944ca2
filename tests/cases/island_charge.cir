* island_charge: the track_noise bench's sampled-charge read-out on a passive sampler
* with a known answer (tests/test_island_charge.py).
* Two halves: source 50 Ohm -> P; Cs = 1 pF from P to the island X; Cp = 0.3 pF from X
* to ground; the switch (1 kOhm) from X through a 0 V ammeter to a return node shared
* by both halves, which Ecm drives with ten times the open-circuit noise of Rn (a
* common-mode source out of equilibrium). F sources integrate i_P - i_N on a 1 pF
* capacitor: v(q) = dQ_diff/1pF. Equipartition: <Q^2> = kT*(Cs + Cp) a side, so
* <(dQ_diff/Cs)^2>/(2kT/Cs) = 1.3, and Ecm's noise cancels in the difference.
.temp 27
Vcm vcm 0 dc 0 ac 1
Rsp vcm pp 50
Rsn vcm pn 50
Csp xp pp 1p
Csn xn pn 1p
Cpp xp 0 0.3p
Cpn xn 0 0.3p
Rswp xp amp 1k
Rswn xn amn 1k
Vamp amp ret 0
Vamn amn ret 0
Rn n 0 1k
Ecm ret 0 n 0 10
Fqp 0 q Vamp 1
Fqn q 0 Vamn 1
Cq q 0 1p
Rq q 0 1G noisy=0
.control
noise v(q) Vcm dec 20 10k 100G
setplot previous
write island_charge.raw onoise_spectrum
.endc
.end
