# Siatick: benches through signoff, tests through pytest
CORNER ?= tt
N ?= 8
PYTHON ?= python3
CONFIG = signoff/siatick.toml
DEPS = build/.requirements
comma = ,

.PHONY: deps sw bringup loop model model-params phase-noise line mux select pfd buffer divider logic reset flow mismatch mismatch-mux mismatch-pfd model-injected test signoff wireload crossings clean

# the Python packages that the benches, the model and the tests import
deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# signoff keeps the bench's stderr in its log, so the log's progress lines (each probe, then the
# loop run at each stop) are followed on stderr while the bench runs
LOOP_LOG = build/signoff/siatick.sim.loop/spec/loop/$(CORNER)_ratio_$(N).0/command.log
loop: $(DEPS)
	rm -f $(LOOP_LOG)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(N) & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LOOP_LOG) 1>&2 2>/dev/null; \
	wait $$sim

# the model fitted at each corner, then compared with the transistor loop on a phase step
model: $(DEPS)
	signoff sim $(CONFIG) model step --corner tt,ss,ff

# the tables that the logic bench runs on, one a corner, each carrying the digest of the netlists
# and corner it came from; signoff sim exits 1 while rows such as the jitter rows have no figure,
# so a table is taken when the bench has written it in this run
PARAMS_RUN = build/signoff/siatick.sim.model/spec/model
TABLE_CORNERS = tt ss ff
model-params: $(DEPS)
	rm -f $(foreach c,$(TABLE_CORNERS),$(PARAMS_RUN)/$(c)/params.toml)
	-signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(TABLE_CORNERS)) -j $(JOBS)
	$(foreach c,$(TABLE_CORNERS),test -s $(PARAMS_RUN)/$(c)/params.toml && cp $(PARAMS_RUN)/$(c)/params.toml model/params_$(c).toml &&) true

# the model fitted with the injected ring's dT/dv at the lock points and the pump's gain near the
# offset, with its bandwidth rows and step comparison at each corner: a recorded run, since the
# rows read the free-running fit (signoff sim exits 1 on a missed row, so its figures are read)
model-injected: $(DEPS)
	-MODEL_FIT=injected signoff sim $(CONFIG) model step --corner tt,ss,ff -j $(JOBS) --out build/signoff/model-injected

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

# 20 fixed mismatch seeds of the mux and of the detector with the pump at each corner, one
# ngspice run at a time in each (the corners side by side with MISMATCH_JOBS=3), then the table of worst seeds whose shift the loop bench measures.
# The table records a digest of the netlists and corners, and the loop bench refuses it once
# they change. signoff sim exits 1 on any row missed, so the table script judges the runs by
# their figures.
SEEDS = 20
MISMATCH_JOBS ?= 1
MISMATCH_OUT = build/signoff/mismatch
# the matched loop's signed injected-cycle error (the loop bench's injected_matched_ps, N = 8),
# which names the table's own way; the table keeps the worst seeds the other way too, and a
# corner without an error takes the worse way as its own
LOOP_ERRORS = tt=-0.671 ss=-1.229 ff=-0.406
mismatch-mux mismatch-pfd: mismatch-%: $(DEPS)
	rm -rf $(MISMATCH_OUT)-$*
	-MISMATCH_SEEDS=$(SEEDS) signoff sim $(CONFIG) $* --corner tt,ss,ff -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)-$*

mismatch: mismatch-mux mismatch-pfd
	$(PYTHON) bench/mismatch_table.py $(MISMATCH_OUT)-mux/spec $(MISMATCH_OUT)-pfd/spec --seeds $(SEEDS) --loop $(LOOP_ERRORS) > bench/mismatch_seeds.toml.new
	mv bench/mismatch_seeds.toml.new bench/mismatch_seeds.toml

logic reset: $(DEPS)
	signoff sim $(CONFIG) $@

# the bring-up driver, a shared library that tb/bringup.py loads through ctypes
SW_LIB = build/sw/libsia_driver.so
SW_FLAGS = -std=c++17 -O2 -fPIC -Wall -Wextra -Werror
sw: $(SW_LIB)
$(SW_LIB): sw/sia_driver.cpp sw/sia_driver.h
	mkdir -p $(@D)
	$(CXX) $(SW_FLAGS) -shared -o $@ sw/sia_driver.cpp

# the driver's cold start at ratio N against the RTL around the model at tt
bringup: $(DEPS) $(SW_LIB)
	$(PYTHON) tb/bringup.py --ratio $(N)

# the control logic through the stock OpenROAD flow in build/flow/sia_ctrl, then the picture of the
# routed block
PYTHON_EXE ?= /opt/eda/bin/python3
flow:
	signoff sim $(CONFIG) flow
	$(PYTHON_EXE) flow/layout_png.py build/flow/sia_ctrl doc/img/sia_ctrl_layout.png

test: $(DEPS) $(SW_LIB)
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
