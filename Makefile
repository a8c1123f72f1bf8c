# BOWRA build, benches and sign-off

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
BUILD := build/cmake
CORNER ?= tt
# the plots use Debian's matplotlib
PLOT_PYTHON := /usr/bin/python3

.PHONY: setup build layout layout-plot unit test signoff loop loops loop-run offset model jitter logic loop-behavioural plots clean

# Debian packages the project uses, installed once, and the chip tools it needs
setup:
	bash scripts/setup.sh

# measurement code, loop model, Verilated controller and logic bench
build: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j 4

# the drawn PFD and pump, from its Magic script, and its picture
layout: setup
	bash layout/build.sh

layout-plot: layout
	$$PYTHON_EXE layout/plot.py

unit: build
	cd $(BUILD) && ctest --output-on-failure
	bash benches/behavioural/run.sh test
	python3 -m unittest discover -s scripts -p 'test_*.py'

# the test command: build, unit tests, then sign-off whole on every configuration
test:
	bash scripts/stage.sh build $(MAKE) build layout
	bash scripts/stage.sh unit $(MAKE) unit
	bash scripts/stage.sh signoff $(MAKE) signoff

# every configuration side by side, each one's log printed whole once it ends
signoff: build layout
	@mkdir -p build/signoff_logs; \
	pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff_logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config:"; \
		cat build/signoff_logs/$$name.log; \
		echo "five longest runs of $$config:"; \
		python3 scripts/longest_runs.py build/signoff/$$name 5 || failed=1; \
	done; \
	echo "signoff/pending, what is not met yet:"; \
	cat signoff/pending; \
	exit $$failed

# main job: the whole transistor loop from reset release at one corner, and its lock transient
loop: build
	$(MAKE) loop-run CORNER=$(CORNER)

# the main job at every corner, side by side
loops: build
	$(MAKE) -j 3 loop-run-tt loop-run-slow loop-run-fast

loop-run-%:
	$(MAKE) loop-run CORNER=$*

loop-run:
	mkdir -p doc/plots
	signoff sim signoff/bowra.toml loop_whole --corner $(CORNER) --out build/loop/$(CORNER)
	$(PLOT_PYTHON) scripts/plot_lock.py build/loop/$(CORNER)/spec/loop_whole/$(CORNER) doc/plots/lock_$(CORNER).png \
		"Whole transistor loop at $(CORNER), N = 10 (schematic, make loop)"

# the loop's static offset term by term at tt and slow
offset: build
	signoff sim signoff/bowra.toml offset --corner tt,slow -j 2

# the loop model with every block measured at one corner
model: build
	signoff sim signoff/bowra.toml model --corner $(CORNER)

# jitter by source from the model at tt and slow, codes 0 and 7, recorded in doc/jitter_budget.rst
jitter: build
	signoff sim signoff/bowra.toml model --corner tt,slow -j 1
	@for corner in tt slow; do for code in 0 7; do \
		echo "model jitter at $$corner, code $$code (estimate from device noise)"; \
		$(BUILD)/model/bowra-model jitter build/signoff/bowra.sim.model/spec/model/$$corner/model_parameters.txt --force-code $$code || exit 1; \
	done; done

# the controller's self-checking bench and reset test
logic: build
	bash logic/run.sh

loop-behavioural:
	bash benches/behavioural/run.sh $(CORNER)

plots: setup
	signoff sim signoff/bowra.toml ring --corner $(CORNER)
	$(PLOT_PYTHON) scripts/plot_tuning.py build/signoff/bowra.sim.ring/spec/ring/$(CORNER)/ring_tuning.txt doc/plots/tuning_$(CORNER).png \
		"Ring tuning at $(CORNER) (schematic, ring bench, make plots)"

clean:
	rm -rf build
