* power: supply power of the whole circuit at 40 MS/s (row power)
*
* Figure p_mw: the mean power from VDD (every block's supply pin) and DVDD over 8
* clock periods (100 ns to 300 ns, after four warm-up periods), with a full-scale
* input (2 Vppd at 9.375 MHz); the 20 uA bench current is drawn from the bias
* block's supply source, so it is counted there. Each block's current is printed.
.include th_fixture.spice

Vinp sigp vcm0 SIN(0 0.5 9.375meg 0 0 0)
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vnren nrens 0 {dvdd}

.save i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd)
.tran 10p 300n 0 50p
.control
run
write power.raw i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd)
.endc
.end
