* tests/cases/tian_se.cir: Tian's probe in a single-loop linear network with a known
* return ratio (tests/test_loop.py has the closed form).
*   B --(R_B 10k || C_B 0.2p to gnd)-- gm = 10 mS, inverting, into M
*   M --(R_M 100k || C_M 1p to gnd)-- R_F 1k -- A --(C_A 0.5p to gnd)
*   loop cut between A (drives) and B (driven):
*     T = gm * (Z_M || (R_F + Z_AB)) * Z_AB / (R_F + Z_AB),  Z_AB = R_B || 1/(s (C_B + C_A))
* Two AC runs written to tian_se.raw: 1) Vtian AC 1, Itian AC 0; 2) Vtian AC 0, Itian AC 1.
RB b 0 10k
CB b 0 0.2p
G1 m 0 b 0 10m
RM m 0 100k
CM m 0 1p
RF m a 1k
CA a 0 0.5p
Vtian b a dc 0 ac 1
Itian 0 a dc 0 ac 0
.control
set num_threads=1
ac dec 20 1k 100G
write tian_se.raw v(a) v(b) i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 20 1k 100G
set appendwrite
write tian_se.raw v(a) v(b) i(vtian)
.endc
.end
