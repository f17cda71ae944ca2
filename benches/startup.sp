* startup: start-up of the whole circuit from a supply ramp (row startup)
*
* Figure t_ready_us: from the end of the 0.2 us supply ramp (VDD and DVDD from 0) until
* every block's supply current (the bias currents it carries) and the output common
* mode stay within 5% of their final values, each taken as a mean over a clock
* period; final = the mean of the last four periods of the run. The clock runs
* throughout; the input rests at VCM. The run starts from the operating point with
* every supply at 0 V (uic stopped on a vanishing time step at 1 ps).
* Accuracy: reltol 1e-3 here (the project's 1e-4 elsewhere): it moves a held output by
* ~0.6 mV (measured on the sfdr deck), nothing against a 5% band, and halves the run.
.include th_fixture.spice
.param vs0=0 tramp=0.2u

Vinp sigp vcm0 0
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vnren nrens 0 {dvdd}

.save v(outp) v(outn) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.option reltol=1e-3
* A 0.2 us ramp and a 1.6 us run (a 1 us ramp and 2.5 us before): at ss_cold, the row's
* worst corner, t_ready is 1.025 us against 1.075 (the OTA's current is the last to
* settle), in 4.6 CPU-minutes instead of ~9.5.
.tran 100p 1.6u 0 200p
.control
run
write startup.raw v(outp) v(outn) i(vddcore) i(vddota) i(vddbias) i(vddclk)
.endc
.end
