# BOWRA build, benches and sign-off

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
BUILD := build/cmake
CORNER ?= tt
# the plots use Debian's matplotlib
PLOT_PYTHON := /usr/bin/python3

.PHONY: setup measure unit test signoff loop loop-behavioural plots jitter clean

# Debian packages the project uses, installed once
setup:
	bash scripts/setup.sh

measure: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j 4

unit: measure
	cd $(BUILD) && ctest --output-on-failure
	bash benches/behavioural/run.sh test
	python3 -m unittest scripts/test_jitter_estimate.py

# the test command: unit tests, then sign-off whole on every configuration
test: unit signoff

signoff: measure
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending, what is not met yet:"
	@cat signoff/pending

# main job: the closed loop at one corner and its lock transient
loop: measure
	mkdir -p doc/plots
	signoff sim signoff/bowra.toml loop --corner $(CORNER)
	$(PLOT_PYTHON) scripts/plot_lock.py build/signoff/bowra.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png \
		"Transistor loop at $(CORNER), N = 10 (schematic, make loop)"

loop-behavioural:
	bash benches/behavioural/run.sh $(CORNER)

plots: setup
	signoff sim signoff/bowra.toml ring --corner $(CORNER)
	$(PLOT_PYTHON) scripts/plot_tuning.py build/signoff/bowra.sim.ring/spec/ring/$(CORNER)/ring_tuning.txt doc/plots/tuning_$(CORNER).png \
		"Ring tuning at $(CORNER) (schematic, ring bench, make plots)"

# first jitter estimate from the ISF and .noise, recorded in doc/jitter_budget.rst
jitter: setup
	signoff sim signoff/bowra.toml jitter --corner slow,tt -j 1
	$(PLOT_PYTHON) scripts/jitter_estimate.py plot build/signoff/bowra.sim.jitter/spec/jitter/slow/phase_noise.txt doc/plots/phase_noise_slow.png

clean:
	rm -rf build
