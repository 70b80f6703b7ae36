SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2

CONFIG := signoff/bdqfg.toml

.PHONY: all venv build test pending clean check-layout

all: build

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

build: venv
	$(PY) -m abode_tiles.build --out build

test: build
	@start=$$(date +%s); \
	$(PY) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; \
	[ $$status -eq 0 ] || exit $$status
	@$(MAKE) --no-print-directory check-layout
	@start=$$(date +%s); \
	signoff run $(CONFIG) | tee build/signoff.out; status=$${PIPESTATUS[0]}; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	exit $$status
	@$(MAKE) --no-print-directory pending

check-layout: build
	$(PY) -m abode_tiles.checks build

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

clean:
	rm -rf build
