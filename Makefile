# Siatick: benches through signoff, tests through pytest
CORNER ?= tt
N ?= 8
PYTHON ?= python3
CONFIG = signoff/siatick.toml
DEPS = build/.requirements

.PHONY: deps loop model model-params phase-noise line mux select pfd buffer divider logic reset test signoff clean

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

# the random-jitter estimate's phase noise by source, from the model at tt
NOISE_RUN = build/signoff/siatick.sim.model/spec/model/tt/noise
phase-noise: $(DEPS)
	rm -f $(NOISE_RUN)/phase_noise.csv
	-signoff sim $(CONFIG) model --corner tt
	test -s $(NOISE_RUN)/phase_noise.csv
	mkdir -p doc/img
	$(PYTHON) bench/plot_phase_noise.py $(NOISE_RUN)/phase_noise.csv doc/img/phase_noise.png

line mux select pfd buffer divider: $(DEPS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic reset: $(DEPS)
	signoff sim $(CONFIG) $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run $(CONFIG)

clean:
	rm -rf build
