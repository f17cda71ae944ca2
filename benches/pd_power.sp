* pd_power: supply current in power-down, CLK stopped and CLK running
* the 20 uA bench current still flows into IBIAS in power-down and is counted in the bias block
.include th_fixture.spice

Vinp sigp vcm0 0
Einn sign vcm0 sigp vcm0 -1
Vtrk trks 0 {dvdd}
Vpd pds 0 {dvdd}
Vnren nrens 0 {dvdd}

.save i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd) v(dvdd) v(clk) v(xth.ph1)
+ v(xth.ph2)
.control
set num_threads=1

* CLK stopped high: the PULSE's DC value
op
write pd_high.raw i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd) v(xth.ph1) v(xth.ph2)
let vclkhigh = v(dvdd)
set clkhigh = $&vclkhigh

* CLK running, 40 MHz
* 1 us: the floating outputs and OTA nodes drift to their clocked state with a ~0.2 us
* time constant, drawing up to 10 uA back into the supplies over the first 200 ns
tran 10p 1u 0 50p
write pd_run.raw i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd)

* CLK stopped low: one falling edge at 12.5 ns, then low for the rest of the run
alter @vclk[pulse] = [ $clkhigh 0 12.5n 100p 100p 1 2 ]
tran 10p 300n 0 50p
write pd_low.raw i(vddcore) i(vddota) i(vddbias) i(vddclk) i(vdvdd) v(clk)
.endc
.end
