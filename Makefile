# gerstrip

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BLOCKS := gerstrip_preamp gerstrip_integrator1 gerstrip_baseline gerstrip_integrator2 \
	gerstrip_discriminator gerstrip_trimdac gerstrip_bias
GDS := $(BLOCKS:%=build/gds/%.gds)
MACRO := build/gds/gerstrip_channel.gds build/gds/gerstrip_array3.gds build/lef/gerstrip_channel.lef
PICTURES := $(BLOCKS:%=doc/%.png) doc/gerstrip_channel.png doc/gerstrip_array3.png
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RUNS ?= build/signoff
SIGNOFF_JOBS ?= 3

.PHONY: run check test signoff tables layout pictures trim-procedure datasheet clean

# three-strip channel at tt: crosstalk, peaking time and pulse counts
run: layout $(VENV)/.done
	signoff sim signoff/gerstrip.toml xtalk --corner tt

check: layout test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

test: $(VENV)/.done
	$(PYTHON) -m pytest -v tests

# every configuration, SIGNOFF_JOBS at a time, each printed whole with its time once it ends
signoff: $(VENV)/.done
	@mkdir -p build/logs
	@printf '%s\n' $(CONFIGS) | xargs -P $(SIGNOFF_JOBS) -I{} sh -c '\
		log=build/logs/$$(basename {} .toml).log; start=$$(date +%s); \
		signoff run {} > $$log 2>&1; status=$$?; \
		echo "signoff run {}: exit $$status after $$(( $$(date +%s) - start )) s" >> $$log; \
		flock build/logs/.print cat $$log; exit $$status'

# drawn blocks, one gdstk script each, then the channel macro, its LEF and the three-channel array
layout: $(GDS) $(MACRO)

build/gds/%.gds: layout/%.py layout/devices.py $(VENV)/.done
	$(PYTHON) layout/$*.py $@

build/gds/gerstrip_integrator1.gds build/gds/gerstrip_integrator2.gds: layout/integrator.py

$(MACRO) &: layout/gerstrip_channel.py layout/devices.py $(GDS)
	$(PYTHON) layout/gerstrip_channel.py --gds build/gds --lef build/lef

# layout pictures for the documents, with the klayout module
pictures: $(PICTURES)

doc/%.png: build/gds/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py --width 480 $<:$@

doc/gerstrip_channel.png: build/gds/gerstrip_channel.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py --width 160 $<:$@

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# tester's trim procedure on 1000 noisy model channels, from the sign-off run's figures
trim-procedure: $(VENV)/.done
	$(PYTHON) -m gerstrip.trimprocedure --run $(RUNS)/gerstrip --channels 1000 --seed 1 --output doc/results/trim_procedure.txt

# datasheet tables and plots from finished sign-off runs, the trim procedure's run in build/datasheet
datasheet: $(VENV)/.done
	$(PYTHON) tools/datasheet.py --runs $(RUNS) --output doc/datasheet

# regenerate the gm/ID and inverter delay tables
tables:
	python3 tools/gmid.py

clean:
	rm -rf build $(VENV)
