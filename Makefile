# Saplow: fully differential track-and-hold, IHP SG13G2, 40 MS/s.
# make test    the meas tests, then the whole sign-off (what CI runs)
# make sim     the whole circuit at typical, with a PNG of inputs, phases and held outputs
# make ron-sweep, make crossings, make mismatch-offset: longer runs, recorded in docs/records/

CONFIG  := signoff/saplow.toml
SIGNOFF := signoff
PYTHON  := python3
SIMDIR  := build/signoff/saplow.sim.track_hold/spec/track_hold/tt

.PHONY: test pytest signoff sim ron-sweep crossings clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

sim:
	$(SIGNOFF) sim $(CONFIG) track_hold --corner tt
	$(PYTHON) tools/plot_sim.py $(SIMDIR)/track_hold.raw docs/img/sim_tt.png

# S_IN's on-resistance over VCM +- 0.5 V (review finding L3), recorded.
ron-sweep:
	$(SIGNOFF) sim $(CONFIG) ron_sweep --corner tt,ss_cold,ss_hot,ff_cold 2>&1 | tee docs/records/ron_sweep.txt

# The clock generator at the supply crossings that no corner holds (recorded).
crossings:
	( $(SIGNOFF) sim $(CONFIG) clkgen --corner ss_cold --at vdd=3.6 --at dvdd=1.08; \
	  $(SIGNOFF) sim $(CONFIG) clkgen --corner ff_cold --at vdd=3.0 --at dvdd=1.32 --at temp=85 ) 2>&1 | tee docs/records/clkgen_crossings.txt

clean:
	rm -rf build
