CONFIG := signoff/lna.toml
BENCHES := sparam sparam_mount2x noise p1db function standby mirror mirror_ramp model
MIXER_CONFIG := signoff/mixer.toml
MIXER_BENCHES := mixer mixer_leak mixer_p1db mixer_sparam mixer_noise chain
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
CROSSINGS := slow_cold_high fast_hot_low passives_slow passives_fast
MIXER_CROSSINGS := $(CROSSINGS) lo_weak lo_strong
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
GDS := build/gds/lna_core.gds
MODEL := build/model/lna.osdi

.PHONY: sim check test signoff corners rules crossings mixer-crossings mirror-transients layout plot-layout model iip3 wideband oppoint touchstone plots

# every bench at typical, side by side with one ngspice thread each, then one table
sim: $(MODEL) $(GDS)
	@rm -rf build/sim && mkdir -p build/sim/lna build/sim/mixer
	@$(MAKE) --no-print-directory -j 8 $(BENCHES:%=build/sim/lna/%.log) $(MIXER_BENCHES:%=build/sim/mixer/%.log)
	@$(PYTHON) -m measure.table $(foreach bench,$(BENCHES),build/signoff/lna.sim.$(bench)/spec/table.md) \
		$(foreach bench,$(MIXER_BENCHES),build/signoff/mixer.sim.$(bench)/spec/table.md)

build/sim/lna/%.log:
	@signoff sim $(CONFIG) $* --corner tt --samples 0 > $@.part 2>&1 || { tail -20 $@.part; echo "bench $* failed, see $@.part"; exit 1; }
	@mv $@.part $@

build/sim/mixer/%.log:
	@signoff sim $(MIXER_CONFIG) $* --corner tt --samples 0 > $@.part 2>&1 || { tail -20 $@.part; echo "bench $* failed, see $@.part"; exit 1; }
	@mv $@.part $@

check: test layout rules model signoff

test: $(MODEL)
	$(PYTHON) -m pytest -q tests

# the drawn core alone first, then every row on the extracted core, then the mixer and the chain
signoff: $(MODEL)
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)
	signoff run $(MIXER_CONFIG)

# LU.b and wide-line spacing of the drawn core
rules:
	$(KLAYOUT_PYTHON) -m layout.rules $(GDS)

# every bench at every corner, one bench at a time, logs kept in build/corners
corners: $(MODEL)
	@mkdir -p build/corners
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 > build/corners/$$bench.$$corner.log 2>&1; \
		grep '^row ' build/corners/$$bench.$$corner.log || echo "$$bench $$corner: no rows, see build/corners/$$bench.$$corner.log"; \
	done; done

# shortest bench of each block at the crossings of the ranges, never run by CI
crossings: layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in sparam mirror; do \
		signoff sim crossings/lna.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
		grep '^row ' build/crossings/$$bench.$$corner.log || { echo "$$bench $$corner: no rows, see build/crossings/$$bench.$$corner.log"; status=1; }; \
		run=build/signoff/lna_crossings.sim.$$bench/spec/$$bench/$$corner; \
		cp $$run/post.log build/crossings/$$bench.$$corner.figures 2>/dev/null \
			|| cp $$run/command.log build/crossings/$$bench.$$corner.figures || status=1; \
	done; done; exit $$status

# the mixer bench at the crossings and at the LO 3 dB either side, never run by CI
mixer-crossings:
	@mkdir -p build/crossings
	@status=0; for corner in $(MIXER_CROSSINGS); do \
		signoff sim crossings/mixer.toml mixer --corner $$corner --samples 0 > build/crossings/mixer.$$corner.log 2>&1 || status=1; \
		grep '^row ' build/crossings/mixer.$$corner.log || { echo "mixer $$corner: no rows, see build/crossings/mixer.$$corner.log"; status=1; }; \
		cp build/signoff/mixer_crossings.sim.mixer/spec/mixer/$$corner/post.log build/crossings/mixer.$$corner.figures || status=1; \
	done; exit $$status

# the mirror loops' transients in place at every corner, never run by CI: both references
# stepping by 10 % in each mode, and a -11 dBm tone held in low gain; figures in build/mirror_transients
mirror-transients: layout
	@rm -rf build/mirror_transients && mkdir -p build/mirror_transients
	@status=0; for bench in mirror_step mirror_tone; do \
		signoff sim $(CONFIG) $$bench --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5 --samples 0 \
			> build/mirror_transients/$$bench.log 2>&1 || status=1; \
		grep "^$$bench " build/mirror_transients/$$bench.log || { echo "$$bench: no figures, see build/mirror_transients/$$bench.log"; status=1; }; \
	done; exit $$status

# S-parameters of the extracted core at every corner, both modes, in build/touchstone
touchstone: layout
	@rm -rf build/touchstone && mkdir -p build/touchstone
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) sparam --corner $$corner --samples 0 > build/touchstone/sparam.$$corner.log 2>&1 \
			|| { tail -20 build/touchstone/sparam.$$corner.log; echo "sparam $$corner failed"; exit 1; }; \
		$(PYTHON) -m measure.touchstone build/signoff/lna.sim.sparam/spec/sparam/$$corner --corner $$corner \
			--config $(CONFIG) --out build/touchstone || exit 1; \
	done

# datasheet plots in doc/ from the folders of the last full signoff run
plots:
	$(PYTHON) doc/plot_datasheet.py build/signoff/lna/spec doc

# drawn core, build/gds/lna_core.gds
layout:
	$(KLAYOUT_PYTHON) layout/lna_core.py

# picture of the drawn core in doc/
plot-layout: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py $(GDS) doc/layout_core.png

# Verilog-A model, compiled to OSDI for ngspice
model: $(MODEL)

$(MODEL): model/lna.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# LONG SWEEPS, NEVER RUN BY CI
# The model bench at every corner, kept in build/sweeps/model, then the model's
# two-tone and 1 to 70 GHz sweeps, recorded in doc/sweeps.md with their plots.
SWEEP_SOURCES := $(MODEL) $(GDS) measure/model.py measure/fit.py $(wildcard circuits/*.sp) benches/supply.sp benches/mounting.sp

$(GDS): layout/lna_core.py circuits/lna_core.sp circuits/bias_mirror.sp
	$(KLAYOUT_PYTHON) layout/lna_core.py

build/sweeps/model.done: $(SWEEP_SOURCES)
	@rm -f $@
	$(PYTHON) -m measure.sweeps collect model
	@touch $@

iip3: build/sweeps/model.done
	$(PYTHON) -m measure.sweeps iip3

wideband: build/sweeps/model.done
	$(PYTHON) -m measure.sweeps wideband

# every HBT's operating point at every corner, kept in build/sweeps/oppoint
oppoint: layout
	$(PYTHON) -m measure.sweeps collect oppoint
