# Siatick: benches through signoff, tests through pytest
CORNER ?= tt
N ?= 8
PYTHON ?= python3
CONFIG = signoff/siatick.toml
DEPS = build/.requirements

.PHONY: deps loop model model-params line mux select pfd buffer divider logic reset test signoff wireload crossings clean

# the Python packages that the benches, the model and the tests import
deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

loop: $(DEPS)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(N)

# the model fitted at each corner, then compared with the transistor loop on a phase step
model: $(DEPS)
	signoff sim $(CONFIG) model step --corner tt,ss,ff

# the typical table that the logic bench runs on
# signoff sim exits 1 while rows such as the jitter rows have no figure, so the table is taken
# when the bench has written it in this run
PARAMS = build/signoff/siatick.sim.model/spec/model/tt/params.toml
model-params: $(DEPS)
	rm -f $(PARAMS)
	-signoff sim $(CONFIG) model --corner tt
	test -s $(PARAMS)
	cp $(PARAMS) model/params_tt.toml

line mux select pfd buffer divider: $(DEPS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic reset: $(DEPS)
	signoff sim $(CONFIG) $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run $(CONFIG)

# every bench at tt, ss and ff with doubled wire loads, and doc/wireload.md; REPORT=build/signoff/siatick
# takes the estimated load from a signoff run of this commit instead of rerunning it
JOBS ?= 2
wireload: $(DEPS)
	$(PYTHON) tools/wireload.py -j $(JOBS) $(if $(REPORT),--report $(REPORT))

# each block's shortest bench at the crossings of the corner ranges, one run at a time, and doc/crossings.md
crossings: $(DEPS)
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
