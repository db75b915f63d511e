# Siatick: benches through signoff, tests through pytest
CORNER ?= tt
N ?= 8
PYTHON ?= python3
CONFIG = signoff/siatick.toml
DEPS = build/.requirements

.PHONY: deps loop line mux select pfd buffer divider test signoff clean

# the Python packages that the benches, the model and the tests import
deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

loop: $(DEPS)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(N)

line mux select pfd buffer divider: $(DEPS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run $(CONFIG)

clean:
	rm -rf build
