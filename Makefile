# BOWRA build, benches and sign-off

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
BUILD := build/cmake
CORNER ?= tt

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
	signoff sim signoff/bowra.toml loop --corner $(CORNER)
	python3 scripts/plot_lock.py build/signoff/bowra.sim.loop/spec/loop/$(CORNER)/waves.txt doc/plots/lock_$(CORNER).png

loop-behavioural:
	bash benches/behavioural/run.sh $(CORNER)

plots: setup
	signoff sim signoff/bowra.toml ring --corner $(CORNER)
	python3 scripts/plot_tuning.py build/signoff/bowra.sim.ring/spec/ring/$(CORNER)/ring_tuning.txt doc/plots/tuning_$(CORNER).png

# first jitter estimate from the ISF and .noise, recorded in doc/jitter_budget.rst
jitter:
	signoff sim signoff/bowra.toml jitter --corner slow
	signoff sim signoff/bowra.toml jitter --corner tt

clean:
	rm -rf build
