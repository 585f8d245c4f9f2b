CONFIG := signoff/sampler.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

PLOTS := settle gain noise spectrum

.PHONY: sim test check-switch layout extract plots $(PLOTS:%=plot-%) stress signoff sizing clean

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

layout: $(PYTHON)
	$(PYTHON) layout/ota_core.py build/gds/ota_core.gds

# the sampler benches simulate Magic's netlist with each device's fingers merged
extract: layout
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ota_core.spice build/extracted/ota_core_merged.spice

$(VENV)/.matplotlib: $(PYTHON)
	$(VENV)/bin/pip install -q --no-cache-dir matplotlib
	touch $@

# two plots at once, each ngspice run on one thread; make plots PLOTS=gain remakes one
plots: extract $(VENV)/.matplotlib
	$(MAKE) -j2 $(PLOTS:%=plot-%)
	$(PYTHON) layout/render.py build/gds/ota_core.gds doc/ota_core_layout.png

plot-settle:
	signoff sim $(CONFIG) settle --corner ss_hot -j 1 --out build/plots/settle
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

# worst voltage across each device at 1.98 V, sampler with the extracted core; two runs at once
stress:
	python3 doc/stress.py

signoff: extract
	signoff run $(CONFIG)

sizing:
	python3 sizing/gmid.py

clean:
	rm -rf build
