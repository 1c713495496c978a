CONFIG := signoff/drawnasync.toml
CORNER ?= tt_1v80_27
SEEDS ?= 30
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: test pytest signoff sim mc loop startup comparator layout extract model-sndr clean

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run signoff/opamp.toml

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

layout:
	$(KLAYOUT_PYTHON) layout/opamp.py

extract model-sndr:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
