CONFIG := signoff/drawnasync.toml
CORNER ?= tt_1v80_27
SEEDS ?= 30
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

CROSSINGS := ss_1v62_m40 ff_1v62_125 ss_rclow_1v62_m40 ss_rclow_1v62_125 ff_rchigh_1v98_m40 ff_rchigh_1v98_125
CROSSING_BENCHES := loop1 loop2 comparator startup top

.PHONY: test pytest signoff sim mc loop startup comparator crossings layout extract model-sndr clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# every configuration runs, then the target fails if any did
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: layout
	signoff sim $(CONFIG) top --corner $(CORNER)

mc: layout
	signoff sim $(CONFIG) mismatch --corner $(CORNER) --samples $(SEEDS)

loop: layout
	signoff sim $(CONFIG) loop1 loop2 --corner $(CORNER)

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER)

comparator:
	signoff sim $(CONFIG) comparator --corner $(CORNER)

# every crossing runs even when one misses a row, then any miss or unfinished run fails the target
crossings: $(CROSSINGS:%=build/crossings/%.log)
	@! grep -L "^Not a sign-off" $^ | sed 's/^/unfinished: /' | grep .
	@! grep -H "missed" $^

build/crossings/%.log: FORCE layout
	@mkdir -p build/crossings
	-signoff sim crossings/drawnasync.toml $(CROSSING_BENCHES) --corner $* -D corner=$* > $@ 2>&1
	@grep -E "^[a-z0-9]+ $*:" $@ || true

FORCE:

layout:
	$(PYTHON) layout/opamp.py

extract: layout
	signoff extract signoff/opamp.toml opamp
	signoff sim signoff/opamp.toml loop1 --corner $(CORNER)

# the model bench at one corner, then its output spectrum as a picture
model-sndr: layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	PYTHONPATH=python $(PYTHON) -m drawnasync.spectrum build/signoff/drawnasync.sim.model/spec/model/$(CORNER)/model_spectrum.npz \
		build/model_spectrum_$(CORNER).png "model at $(CORNER), -6 dBFS 1 kHz"

clean:
	rm -rf build
