* tests/cases/rc_raw.cir: an RC low-pass written in every raw-file form meas.raw reads.
* R = 1 kOhm, C = 1 pF: H(f) = 1/(1 + j 2 pi f R C), tau = 1 ns.
* Writes (cwd = the test's tmp dir):
*   rc_bin.raw    binary: Transient (real), AC (complex), Operating Point in one file
*   rc_ascii.raw  ascii: the same three plots
V1 in 0 dc 0.5 ac 1 pulse(0.5 1.5 1n 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
op
ac dec 10 1k 10G
tran 10p 10n
set filetype=binary
write rc_bin.raw v(in) v(out)
set appendwrite
setplot ac1
write rc_bin.raw v(in) v(out)
setplot op1
write rc_bin.raw v(in) v(out)
unset appendwrite
set filetype=ascii
setplot tran1
write rc_ascii.raw v(in) v(out)
set appendwrite
setplot ac1
write rc_ascii.raw v(in) v(out)
setplot op1
write rc_ascii.raw v(in) v(out)
.endc
.end
