SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/sampler.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

PLOTS := settle gain noise spectrum
DRAWN := ota_core ota_cmfb bootstrap_switch sampling_network
# ngspice runs at once in the sweeps outside CI, one thread each
JOBS := 2

.PHONY: sim test check-switch layout extract plots $(PLOTS:%=plot-%) stress mismatch ilv-mismatch signoff sizing clean

sim: extract
	signoff sim $(CONFIG) function --corner tt
	cat build/signoff/sampler.sim.function/spec/function/tt/post.log

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir numpy pytest gdstk klayout

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the model's switch step at each corner against the switch's share of the sfdr budget
check-switch:
	python3 -m model.check_switch

# the core's script draws ota_cmfb too
layout: $(PYTHON)
	for cell in $(DRAWN); do $(PYTHON) layout/$${cell/ota_cmfb/ota_core}.py build/gds/$$cell.gds; done

# the sampler benches simulate Magic's netlist with each device's fingers merged
extract: layout
	for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell; \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice; \
	done

$(VENV)/.matplotlib: $(PYTHON)
	$(VENV)/bin/pip install -q --no-cache-dir matplotlib
	touch $@

# two plots at once, each ngspice run on one thread; make plots PLOTS=gain remakes one
plots: extract $(VENV)/.matplotlib
	$(MAKE) -j2 $(PLOTS:%=plot-%)
	for cell in $(DRAWN); do $(PYTHON) layout/render.py build/gds/$$cell.gds doc/$${cell}_layout.png; done

plot-settle:
	signoff sim $(CONFIG) settle --corner ss_hot --samples 0 -j 1 --out build/plots/settle
	$(PYTHON) doc/plots.py settle

plot-gain:
	signoff sim signoff/ota_core.toml gain --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/plots/gain
	$(PYTHON) doc/plots.py gain

# the noise row's own temperature, 100 C
plot-noise:
	signoff sim $(CONFIG) noise --corner tt -j 1 --out build/plots/noise
	$(PYTHON) doc/plots.py noise

plot-spectrum:
	signoff sim $(CONFIG) model --corner ss_hot -j 1 --out build/plots/model
	$(PYTHON) doc/plots.py spectrum

# the stress bench at 1.98 V, 0 and 100 C, every process with res and cap low and high
stress: extract
	python3 benches/crossings.py build/stress/stress.toml stress --vdd 1.98 --temps 0,100
	signoff sim build/stress/stress.toml stress -j $(JOBS) --out build/stress/runs | tee build/stress/stress.log

# fixed-seed mismatch samples of the spectrum, the held error and the offset
mismatch: extract
	mkdir -p build/mismatch
	signoff sim $(CONFIG) sfdr --corner ss_hot,tt --samples 10 -j $(JOBS) --out build/mismatch/sfdr | tee build/mismatch/sfdr.log
	signoff sim $(CONFIG) function --corner ss_hot --samples 10 -j $(JOBS) --out build/mismatch/function | tee build/mismatch/function.log
	signoff sim $(CONFIG) offset --corner tt --samples 100 -j $(JOBS) --out build/mismatch/offset | tee build/mismatch/offset.log

# fixed-seed mismatch samples of the two-channel clock generator: skew and phase order
ilv-mismatch:
	mkdir -p build/ilv
	signoff sim signoff/sampler_ilv.toml clkgen --corner tt,ss_hot,ss_cold,ff_cold --samples 30 -j $(JOBS) \
	    --out build/ilv/mismatch | tee build/ilv/mismatch.log

signoff: extract
	signoff run $(CONFIG)

sizing:
	python3 sizing/gmid.py

clean:
	rm -rf build
