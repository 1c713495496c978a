CONFIG := signoff/drawnasync.toml
CORNER ?= tt_1v80_27
SEEDS ?= 30
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the Python packages live in build/venv, made on first use, and its python3 comes first on PATH
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
PACKAGES := numpy numba pytest klayout matplotlib

CROSSINGS := ss_1v62_m40 ff_1v62_125 ss_rclow_1v62_m40 ss_rclow_1v62_125 ff_rchigh_1v98_m40 ff_rchigh_1v98_125
CROSSING_BENCHES := loop1 loop2 comparator startup top

POINTS := m0.8 m0.7 m0.6 m0.5 m0.4 m0.3 m0.2 m0.1 0.0 p0.1 p0.2 p0.3 p0.4 p0.5 p0.6 p0.7 p0.8

.PHONY: test pytest signoff sim mc loop startup comparator decimator flow vectors crossings steps layout extract model-sndr model-resolution model-rates datasheet clean

test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q

# every configuration runs at once, each into its own log, then the target fails if any did
# the modulator's configuration takes every core, and each drawn cell's one core for its few minutes
signoff: layout
	@mkdir -p build/logs; cores=$$(nproc --all); \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); jobs=1; \
		[ $$name = drawnasync ] && jobs=$$cores; \
		( start=$$(date +%s); signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1; \
		  echo "$$config: exit $$?, wall time $$(( $$(date +%s) - start )) s" > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/$$name.log; \
		cat build/logs/$$name.status 2>/dev/null || echo "$$config: no exit status"; \
		grep -q ": exit 0," build/logs/$$name.status 2>/dev/null || status=1; \
	done; exit $$status

sim: layout
	signoff sim $(CONFIG) top --corner $(CORNER)

mc: layout
	signoff sim $(CONFIG) mismatch --corner $(CORNER) --samples $(SEEDS)

loop: layout
	signoff sim $(CONFIG) loop1 loop2 --corner $(CORNER)

startup: $(VENV)/ready
	signoff sim $(CONFIG) startup --corner $(CORNER)

comparator: $(VENV)/ready
	signoff sim $(CONFIG) comparator --corner $(CORNER)

decimator: $(VENV)/ready
	signoff sim $(CONFIG) decimator --corner tt_1v80_27

flow: $(VENV)/ready
	signoff sim $(CONFIG) flow --corner tt_1v80_27

vectors: $(VENV)/ready
	PYTHONPATH=python $(PYTHON) -m drawnasync.vectors

# the datasheet's tables from the signoff runs in build/signoff, RUN names that run
datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo "make datasheet RUN='...' names the run that made build/signoff" >&2; exit 1; }
	PYTHONPATH=python $(PYTHON) -m drawnasync.datasheet "$(RUN)" > doc/figures.rst.new
	mv doc/figures.rst.new doc/figures.rst

# every crossing runs even when one misses a row, then any miss or unfinished run fails the target
crossings: $(CROSSINGS:%=build/crossings/%.log)
	@! grep -L "^Not a sign-off" $^ | sed 's/^/unfinished: /' | grep .
	@! grep -H "missed" $^

build/crossings/%.log: FORCE layout
	@mkdir -p build/crossings
	-signoff sim crossings/drawnasync.toml $(CROSSING_BENCHES) --corner $* -D corner=$* > $@ 2>&1
	@grep -E "^[a-z0-9]+ $*:" $@ || true

# the whole-loop benches at their maximum step and at a quarter of it, outside CI; every run
# goes even when one fails, then the comparison fails on a missing figure or one that moved too far.
# mismatch runs without mismatch here, since the step is what is compared.
STEP_BENCHES := top mismatch sampler
STEP_CORNERS := tt_1v80_27 ss_1v62_m40
STEP_RUNS := $(foreach bench,$(STEP_BENCHES),$(foreach corner,$(STEP_CORNERS),$(bench).$(corner)))
QUARTER_top := 5e-10
QUARTER_sampler := 5e-10
QUARTER_mismatch := 1e-9

steps: $(STEP_RUNS:%=build/steps/%.coarse.log) $(STEP_RUNS:%=build/steps/%.fine.log)
	PYTHONPATH=python $(PYTHON) -m drawnasync.steps $(CONFIG) build/steps > build/steps/table.md; status=$$?; cat build/steps/table.md; exit $$status

build/steps/%.coarse.log: FORCE layout
	@mkdir -p build/steps
	-signoff sim steps/drawnasync.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 -D run=$(subst .,-,$*)-coarse $(if $(filter mismatch.%,$*),--samples 0) > $@ 2>&1

build/steps/%.fine.log: FORCE layout
	@mkdir -p build/steps
	-signoff sim steps/drawnasync.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 -D run=$(subst .,-,$*)-fine --at tmax=$(QUARTER_$(word 1,$(subst ., ,$*))) $(if $(filter mismatch.%,$*),--samples 0) > $@ 2>&1

# transfer sweep and plots, outside CI (plots need matplotlib)
.PHONY: transfer plots overload

# every point runs even when one fails, then the table marks it and the target fails
transfer: $(POINTS:%=build/transfer/%.log)
	@PYTHONPATH=python $(PYTHON) -m drawnasync.transfer table > build/transfer/table.rst; status=$$?; cat build/transfer/table.rst; exit $$status

build/transfer/%.log: FORCE layout
	@mkdir -p build/transfer
	@start=$$(date +%s); signoff sim plots/drawnasync.toml transfer --corner tt_1v80_27 -j 1 -D run=u$* --at uin=$(subst m,-,$(subst p,,$*)) > $@ 2>&1; echo "wall time: $$(( $$(date +%s) - start )) s" >> $@
	@grep -E "^transfer |^wall time" $@ || true

plots: build/plots/bode1.log $(VENV)/ready
	PYTHONPATH=python $(PYTHON) -m drawnasync.plots

build/plots/bode1.log: FORCE layout
	@mkdir -p build/plots
	signoff sim plots/drawnasync.toml bode1 --corner tt_1v80_27 -j 1 > $@ 2>&1 || { cat $@; exit 1; }

# overload recovery at two extreme corners, and at the slow one with a quarter of the maximum step,
# outside CI; two runs go at a time, and a run that fails or prints no recovery fails the target
overload: layout
	@mkdir -p build/overload; rm -f build/overload/*.failed; \
	run() { name=$$1; shift; \
		/usr/bin/time -f "processor time: %U s user, %S s sys" signoff sim plots/drawnasync.toml overload \
			-j 1 -D run=overload-$$name "$$@" > build/overload/$$name.log 2>&1 || touch build/overload/$$name.failed; }; \
	run ss_1v62_m40-quarter --corner ss_1v62_m40 --at tmax=5e-10 & \
	run ss_1v62_m40 --corner ss_1v62_m40; run ff_1v98_125 --corner ff_1v98_125; wait; \
	status=0; for name in ss_1v62_m40 ff_1v98_125 ss_1v62_m40-quarter; do \
		echo "== $$name"; grep -E "^overload |^processor time" build/overload/$$name.log; \
		if [ -e build/overload/$$name.failed ] || ! grep -q "recovery_m125_us=" build/overload/$$name.log; then \
			echo "$$name failed, see build/overload/$$name.log" >&2; status=1; fi; \
	done; exit $$status

FORCE:

# the whole modulator places the leaf cells' layouts, so its script runs last
LEAVES := $(filter-out layout/primitives.py layout/adsm.py,$(wildcard layout/*.py))
LEAF_GDS := $(LEAVES:layout/%.py=build/layout/%.gds)

# a cell is drawn again only when its script or the primitives are newer than its GDS
layout: $(LEAF_GDS) build/layout/adsm.gds

build/layout/%.gds: layout/%.py layout/primitives.py | $(VENV)/ready
	$(PYTHON) $<

# rc2 is drawn by rc1's network()
build/layout/rc2.gds: layout/rc1.py

build/layout/adsm.gds: $(LEAF_GDS)

# drawn cells: the configuration that signs each off, its shortest bench and its matched net pairs
DRAWN := opamp rc1 rc2 comparator dac_switch bias adsm
BENCH_opamp := loop1
BENCH_rc1 := rc1
BENCH_rc2 := rc2
BENCH_comparator := comparator
BENCH_dac_switch := comparator
BENCH_bias := startup
BENCH_adsm := mismatch
PAIRS_opamp := inp/inn s1/s2 d1/d2 zp/zn outp/outn
PAIRS_comparator := inp/inn gp/gn outa/outb mir/out fbp/fbn y/yb
PAIRS_dac_switch := outp/outn y/yb
PAIRS_rc1 := sump/sumn outp/outn inp/inn refp/refn
PAIRS_rc2 := sump/sumn outp/outn inp/inn refp/refn
PAIRS_bias := ibias_op1/ibias_op2 ibias_op1/ibias_cmp
PAIRS_adsm := sum1p/sum1n sum2p/sum2n out1p/out1n out2p/out2n dac1p/dac1n dac2p/dac2n y/yb

extract: $(DRAWN:%=extract-%)

extract-%: layout
	signoff extract signoff/$*.toml $*
	PYTHONPATH=python $(PYTHON) -m drawnasync.wiring build/extracted/$*.spice $(PAIRS_$*)
	signoff sim signoff/$*.toml $(BENCH_$*) --corner $(CORNER)

# the model bench at one corner, then its output spectrum as a picture
model-sndr: layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	PYTHONPATH=python $(PYTHON) -m drawnasync.spectrum build/signoff/drawnasync.sim.model/spec/model/$(CORNER)/model_spectrum.npz \
		build/model_spectrum_$(CORNER).png "model at $(CORNER), -6 dBFS 1 kHz"

# outside CI: the model fitted at ss_1v62_125, its SNDR against the sampler's time resolution beside
# the law of white time quantisation, and against every rate and edges mode
FIT_SS125 := build/signoff/drawnasync.sim.model/spec/model/ss_1v62_125/model_parameters.json

$(FIT_SS125): | layout
	signoff sim $(CONFIG) model --corner ss_1v62_125

model-resolution: $(FIT_SS125)
	PYTHONPATH=python $(PYTHON) -m drawnasync.modes resolution $(FIT_SS125) build/resolution.rst doc/resolution.png \
		"model at ss_1v62_125, -6 dBFS 1 kHz, decimation by 10000"

model-rates: $(FIT_SS125)
	PYTHONPATH=python $(PYTHON) -m drawnasync.modes rates $(FIT_SS125) build/rates.rst

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

clean:
	rm -rf build
