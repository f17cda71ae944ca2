* tests/cases/rc_noise.cir: thermal noise of R into C, integrated, must be kT/C.
* R = 1 kOhm, C = 1 pF at 85 C: kT/C = 1.380649e-23 * 358.15 / 1e-12 = 4.9448e-9 V^2.
* 1 kHz .. 1 THz, 20 points a decade (the pole is at 159 MHz; the part beyond
* 1 THz is 2/pi * 159M/1T = 1e-4 of the total). Writes rc_noise.raw (cwd = tmp dir).
.temp 85
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
noise v(out) V1 dec 20 1k 1T
setplot noise1
write rc_noise.raw all
set appendwrite
setplot noise2
write rc_noise.raw all
.endc
.end
