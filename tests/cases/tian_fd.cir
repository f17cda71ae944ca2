* tests/cases/tian_fd.cir: Tian's probes in a fully differential linear network.
* Each half is the network of tian_se.cir; R_X = 20k joins MP and MN, so the
* differential half-circuit sees Z_M = R_M || R_X/2 || C_M and the common-mode one
* Z_M = R_M || C_M (tests/test_loop.py has both closed forms).
* Four AC runs written to tian_fd.raw, in this order:
*   dm-V: VtianP AC 1, VtianN AC 1 at 180 deg      dm-I: ItianP AC 1, ItianN AC 1 at 180 deg
*   cm-V: VtianP AC 1, VtianN AC 1                 cm-I: ItianP AC 1, ItianN AC 1
RBP bp 0 10k
CBP bp 0 0.2p
G1P mp 0 bp 0 10m
RMP mp 0 100k
CMP mp 0 1p
RFP mp ap 1k
CAP ap 0 0.5p
VtianP bp ap dc 0 ac 1
ItianP 0 ap dc 0 ac 0
RBN bn 0 10k
CBN bn 0 0.2p
G1N mn 0 bn 0 10m
RMN mn 0 100k
CMN mn 0 1p
RFN mn an 1k
CAN an 0 0.5p
VtianN bn an dc 0 ac 1 180
ItianN 0 an dc 0 ac 0 180
RX mp mn 20k
.control
set num_threads=1
ac dec 20 1k 100G
write tian_fd.raw v(ap) v(an) i(vtianp) i(vtiann)
set appendwrite
alter @vtianp[acmag] = 0
alter @vtiann[acmag] = 0
alter @itianp[acmag] = 1
alter @itiann[acmag] = 1
ac dec 20 1k 100G
write tian_fd.raw v(ap) v(an) i(vtianp) i(vtiann)
alter @vtianp[acmag] = 1
alter @vtiann[acmag] = 1
alter @vtiann[acphase] = 0
alter @itianp[acmag] = 0
alter @itiann[acmag] = 0
ac dec 20 1k 100G
write tian_fd.raw v(ap) v(an) i(vtianp) i(vtiann)
alter @vtianp[acmag] = 0
alter @vtiann[acmag] = 0
alter @itianp[acmag] = 1
alter @itiann[acmag] = 1
alter @itiann[acphase] = 0
ac dec 20 1k 100G
write tian_fd.raw v(ap) v(an) i(vtianp) i(vtiann)
.endc
.end
