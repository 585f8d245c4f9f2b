CONFIG := signoff/sampler.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: sim test layout extract plots signoff sizing clean

sim: extract
	signoff sim $(CONFIG) function --corner tt
	cat build/signoff/sampler.sim.function/spec/function/tt/post.log

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir numpy pytest gdstk klayout

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

layout: $(PYTHON)
	$(PYTHON) layout/ota_core.py build/gds/ota_core.gds

# the sampler benches simulate Magic's netlist with each device's fingers merged
extract: layout
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ota_core.spice build/extracted/ota_core_merged.spice

plots: layout
	$(PYTHON) layout/render.py build/gds/ota_core.gds doc/ota_core_layout.png

signoff: extract
	signoff run $(CONFIG)

sizing:
	python3 sizing/gmid.py

clean:
	rm -rf build
