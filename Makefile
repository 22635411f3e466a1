# valley-stack build and sign-off

PYTHON ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG := signoff/valley.toml

.PHONY: all venv cells lef test signoff pending check clean

all: cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# lay out every cell into build/gds and build/lef
cells: venv
	$(PY) -m valley.build

# copy the built LEF over the committed views
lef: cells
	cp build/lef/*.lef lef/

test: venv
	$(PY) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check: test cells
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
