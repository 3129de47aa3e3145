PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= typical
TEMP ?=
VDD ?=
PIN ?= -10
FREQ ?= 77e9
JOBS ?= 2
SIGNOFF_DIR ?= build/signoff
GDS ?= build/gds/core.gds
# --no-model while the model bench has not run, --no-temperature while make temperature has not
DATASHEET_OPTIONS ?=
CROSSING_BENCHES := s11 loops offset power startup model_long
CROSSING_CORNERS := slow_cold_crossed,slow_hot_crossed,fast_hot_crossed,fast_cold_crossed
# the drawn core, extracted with its MOS fingers joined, which every whole-detector bench simulates
MERGED := build/extracted/core_merged.spice

# signoff sim at a locked corner, named in full (fast stands for fast_hot)
corner_args = --corner='$(CORNER)' --temp='$(TEMP)' --vdd='$(VDD)' --jobs='$(JOBS)'

.PHONY: all venv tables size layout osdi model law reference temperature sim s11 supply_carrier budget crossings test signoff datasheet clean

all: size

venv: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,plot,layout]'
	touch $@

tables: venv
	$(PY) tools/tables.py --out build/tables

size: venv
	@test -f build/tables/nmos.csv || $(MAKE) tables
	$(PY) tools/size.py --targets design/targets --tables build/tables --out design/sizes.spice

# draw the core, extract it, join its fingers and compute the q1 loop's wiring from the drawing; make layout always
# redraws, and the simulation targets redraw only when the script, the tools, the design or the sizes are newer than
# the joined netlist
define draw
	PYTHONPYCACHEPREFIX='$(CURDIR)/build/pycache' $(PY) layout/core.py
	signoff extract -D merged= signoff/sigil_core.toml core
	$(PY) tools/merge_fingers.py
	$(PY) tools/loop.py
endef

layout: venv
	$(draw)

$(MERGED): $(VENV)/done layout/core.py tools/merge_fingers.py tools/loop.py sigil_watch/loop.py signoff/sigil_core.toml \
		$(wildcard design/*.sp) design/sizes.spice
	@echo "drawing and extracting the core first, which takes about a minute"
	$(draw)

osdi: build/model/sigil_watch.osdi

build/model/sigil_watch.osdi: model/sigil_watch.va
	mkdir -p build/model
	openvaf $< -o $@

# the model bench at one corner, its sweeps copied under build/model/CORNER
model: venv osdi $(MERGED)
	$(PY) tools/sim.py model --corner '$(CORNER)' --jobs '$(JOBS)'

law: venv $(MERGED)
	$(PY) tools/sweep.py law --jobs '$(JOBS)'

# the reference at every locked corner and its 96-point check at typical, outside CI: over two and a half hours with JOBS=8
reference: venv $(MERGED)
	$(PY) tools/sweep.py reference --jobs '$(JOBS)'

# the level bench at typical over temperature and level into doc/temperature.csv, outside CI: 15 runs of about 10 minutes
temperature: venv $(MERGED)
	$(PY) tools/sweep.py temperature --jobs '$(JOBS)'

# --pin=... so that a negative level is not taken for an option
sim: venv $(MERGED)
	$(PY) tools/sim.py level $(corner_args) --pin='$(PIN)' --freq='$(FREQ)'

s11: venv $(MERGED)
	$(PY) tools/sim.py s11 $(corner_args)

# the supply bench's carrier check at typical, outside CI, recorded in doc/supply_carrier.txt for the datasheet
supply_carrier: venv $(MERGED)
	$(PY) tools/sim.py supply_carrier --jobs '$(JOBS)'

budget: venv $(MERGED)
	$(PY) tools/sweep.py budget --jobs '$(JOBS)'

# the short benches with the passives skewed against the transistors, outside CI
crossings: venv osdi $(MERGED)
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner '$(CROSSING_CORNERS)' --samples 0 -j '$(JOBS)' \
			--out build/crossings/$$bench || status=1; \
	done; exit $$status

# the sweep tests run signoff sim on the whole detector, which takes the extracted core
test: venv $(MERGED)
	$(PY) -m pytest -q tests

signoff: venv size layout osdi
	signoff run signoff/sigil_core.toml
	signoff run signoff/sigil_watch.toml

datasheet: venv
	$(PY) tools/datasheet.py --signoff '$(SIGNOFF_DIR)' --gds '$(GDS)' $(DATASHEET_OPTIONS)

clean:
	rm -rf build
