PYTHON ?= python3
VENV := .venv
TARGET ?= specs/ctle_2g.toml
BUILD := build/ctle
DAC := build/dac
# the core's sizing grades the string DAC, so the study's other versions and its report are all it leaves out
CORE_SOURCES := $(filter-out busora/dac_r2r.py busora/dac_current.py busora/dac_loop.py busora/study.py,$(wildcard busora/*.py))

# the tree's own busora is run with python -m from here, so a patched copy of the project runs its own code
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup size layout dac benches build redraw dac-redraw guardring rating joints balance signoff crossings test lock clean

all: setup signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

$(BUILD)/sizing.json: $(TARGET) $(CORE_SOURCES) templates/ctle.spice.j2 templates/dac_string.spice.j2 benches/ac.sp benches/noise.sp
	python3 -m busora.cli size $(TARGET) --out $(BUILD)

size: $(BUILD)/sizing.json

$(BUILD)/ctle.gds: $(BUILD)/sizing.json $(wildcard busora/layout/*.py)
	python3 -m busora.cli layout $(BUILD)/sizing.json --out $(BUILD)

layout: $(BUILD)/ctle.gds

# the boost DAC study sizes its three versions on the sized core's schematic and writes their netlists; the string
# that ctle holds is the one the core's sizing graded, in build/ctle
$(DAC)/dac.json: $(BUILD)/sizing.json busora/dac*.py busora/study.py templates/dac_*.spice.j2
	python3 -m busora.study size $(BUILD)/sizing.json --out $(DAC)

dac: $(DAC)/dac.json

# the benches of the study's other DACs alone, fed from a copy of the sized bias diode; busora size writes them too
DAC_BENCHES := $(BUILD)/benches/dac_r2r.sp $(BUILD)/benches/dac_current.sp
$(DAC_BENCHES) &: $(BUILD)/sizing.json benches/dac_alone.sp.j2
	python3 -m busora.cli netlist $(BUILD)/sizing.json $(BUILD)

benches: $(DAC_BENCHES)

build: size layout dac benches

# the netlists, the study benches and the layout again from the sizing already built, as the planted faults need
redraw:
	python3 -m busora.cli netlist $(BUILD)/sizing.json $(BUILD)
	python3 -m busora.cli layout $(BUILD)/sizing.json --out $(BUILD)

dac-redraw:
	python3 -m busora.study netlists $(DAC)/dac.json --out $(DAC)

# the checks judge the cell as drawn and never rebuild it, so a fault patch to the generator is judged after
# make redraw without sizing again; a missing GDS fails the check
guardring:
	python3 -m busora.guardring $(BUILD)/ctle.gds $(BUILD)/layout.json

rating:
	python3 -m busora.rating $(BUILD)/ctle.gds $(BUILD)/layout.json --sizing $(BUILD)/sizing.json

joints:
	python3 -m busora.joints $(BUILD)/ctle.gds $(BUILD)/layout.json

# signoff extract writes build/extracted/ctle.spice in seconds, without the rest of a run
balance:
	signoff extract signoff/ctle.toml
	python3 -m busora.balance build/extracted/ctle.spice

signoff: build guardring rating joints balance
	signoff run signoff/ctle.toml

# outside CI: the ac, dc and dac benches at the crossings and the three corners, on the netlist that the last
# signoff run extracted
crossings:
	python3 -m busora.crossings --corners --netlist build/signoff/ctle/netlists/ctle.spice --out build/crossings

test: $(VENV)/.installed
	python3 -m pytest -q

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
