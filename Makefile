# Siatick: benches through signoff, tests through pytest
CORNER ?= tt
N ?= 8
PYTHON ?= python3
CONFIG = signoff/siatick.toml

.PHONY: loop line mux select pfd buffer divider test signoff clean

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(N)

line mux select pfd buffer divider:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
