PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
TARGET ?= specs/ctle_2g.toml
BUILD := build/ctle

.PHONY: all setup size layout build signoff test lock clean

all: signoff

$(BIN)/busora: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/busora

$(BUILD)/sizing.json: $(BIN)/busora $(TARGET) busora/*.py templates/ctle.spice.j2
	$(BIN)/busora size $(TARGET) --out $(BUILD)

size: $(BUILD)/sizing.json

$(BUILD)/ctle.gds: $(BUILD)/sizing.json busora/layout.py
	$(BIN)/busora layout $(BUILD)/sizing.json --out $(BUILD)

layout: $(BUILD)/ctle.gds

build: size layout

# signoff's post scripts call python3, so the virtual environment goes first on PATH
signoff: build
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run signoff/ctle.toml

test: $(BIN)/busora
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m pytest -q

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
