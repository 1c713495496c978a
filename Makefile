CONFIG := signoff/drawnasync.toml
CORNER ?= tt_1v80_27
SEEDS ?= 30
PYTHON ?= python3

CROSSINGS := ss_1v62_m40 ff_1v62_125 ss_rclow_1v62_m40 ss_rclow_1v62_125 ff_rchigh_1v98_m40 ff_rchigh_1v98_125
CROSSING_BENCHES := loop1 loop2 comparator startup top

.PHONY: test pytest signoff sim mc loop startup comparator crossings layout extract model-sndr clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) top --corner $(CORNER)

mc:
	signoff sim $(CONFIG) mismatch --corner $(CORNER) --samples $(SEEDS)

loop:
	signoff sim $(CONFIG) loop1 loop2 --corner $(CORNER)

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER)

comparator:
	signoff sim $(CONFIG) comparator --corner $(CORNER)

# every crossing runs even when one misses a row, then any miss or unfinished run fails the target
crossings: $(CROSSINGS:%=build/crossings/%.log)
	@! grep -L "^Not a sign-off" $^ | sed 's/^/unfinished: /' | grep .
	@! grep -H "missed" $^

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	-signoff sim crossings/drawnasync.toml $(CROSSING_BENCHES) --corner $* -D corner=$* > $@ 2>&1
	@grep -E "^[a-z0-9]+ $*:" $@ || true

FORCE:

layout extract model-sndr:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
