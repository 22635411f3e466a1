# valley-stack build and sign-off

PYTHON ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG := signoff/valley.toml
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_VERILOG ?= block/valley_block.v
BLOCK_TOP ?= valley_block
BLOCK_OUT ?= build/block
BLOCK_REPORT ?= doc/block.md
CELLS_OUT ?= build
JOBS ?= $(shell nproc)
LIBRARY_CELLS := $(shell sed -n 's/^\[\([A-Z0-9_]*\)\]$$/\1/p' cells/library.toml)
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1
LEAKAGE_PAIRS := INV_1:sky130_fd_sc_hd__inv_1 XOR2_1:sky130_fd_sc_hd__xor2_1
LEAKAGE_HAND := XOR2_1:A=1,B=0
LEAKAGE_REPORT ?= doc/leakage.md
CASES := CASE_NAND2 CASE_NOR2 CASE_NAND3 CASE_AOI21 CASE_OAI21 CASE_AOI22 CASE_MUX2 CASE_LATCH CASE_SUM CASE_CARRY \
	CASE_NAND2_2 CASE_NOR2_2 CASE_INV_3 CASE_XOR2_AOI
CASES_OUT := build/cases

.PHONY: all venv cells lef extract characterise liberty lib relib views leakage fixtures block block-flow test signoff case-cells cases pending check clean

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

# extract the library cells and the kit cells they are compared with
extract: cells
	signoff extract $(CONFIG) $(LIBRARY_CELLS) $(KIT_CELLS)

# simulate every cell at every corner into build/char
characterise: extract
	$(PY) -m valley.characterise --jobs $(JOBS)

# write build/lib from the characterisation results
liberty: characterise
	$(PY) -m valley.liberty

# copy the built Liberty over the committed views
lib: liberty
	cp build/lib/*.lib lib/

# rewrite the Liberty from the results already in build/char and copy it over lib/
relib: venv
	$(PY) -m valley.liberty
	cp build/lib/*.lib lib/

# Verilog models and datasheets from the committed Liberty and the built layouts
views: cells
	$(PY) -m valley.verilog
	$(PY) -m valley.datasheet

# leakage of each library cell beside its kit counterpart
leakage: extract
	$(PY) -m valley.leakage $(addprefix --pair ,$(LEAKAGE_PAIRS)) --hand $(LEAKAGE_HAND) --jobs $(JOBS) --out $(LEAKAGE_REPORT)

# compare the committed extraction fixtures with the fresh extraction
fixtures: extract
	$(PY) -m pytest -q tests/extracted

# place, route and stream the block, then write its report
block: cells
	@$(MAKE) --no-print-directory block-flow

# the same from the cell views already built in $(CELLS_OUT)
block-flow: venv
	@start=$$(date +%s%N); \
	rm -rf $(BLOCK_OUT); mkdir -p $(BLOCK_OUT); \
	echo "block: placing and routing $(BLOCK_TOP) from $(BLOCK_VERILOG)"; \
	lefs="$(CELLS_OUT)/lef/unitvs.lef $$(ls $(CELLS_OUT)/lef/*.lef | grep -v /unitvs.lef)"; \
	if ! BLOCK_VERILOG=$(BLOCK_VERILOG) BLOCK_TOP=$(BLOCK_TOP) BLOCK_OUT=$(BLOCK_OUT) TECH_LEF=$(TECH_LEF) CELL_LEFS="$$lefs" \
		openroad -exit -no_init -no_splash block/flow.tcl > $(BLOCK_OUT)/flow.log; then \
		grep -E "^flow: error|\[ERROR|^Error" $(BLOCK_OUT)/flow.log >&2; \
		echo "block: OpenROAD failed; see $(BLOCK_OUT)/flow.log" >&2; exit 1; \
	fi; \
	$(PY) -m valley.stream --def $(BLOCK_OUT)/$(BLOCK_TOP).def --top $(BLOCK_TOP) \
		--gds $(CELLS_OUT)/gds/*.gds --tech-lef $(TECH_LEF) --lef $$lefs \
		--flow-lyt $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt --def2stream $(FLOW_HOME)/util/def2stream.py \
		--out $(BLOCK_OUT)/$(BLOCK_TOP).gds || exit 1; \
	$(PY) -m valley.block --def $(BLOCK_OUT)/$(BLOCK_TOP).def --lef $(CELLS_OUT)/lef/*.lef \
		--violations $(BLOCK_OUT)/route_drc.rpt --netlist $(BLOCK_VERILOG) \
		--tools "$$(openroad -version 2>/dev/null | head -1 | sed 's/^/OpenROAD /; s/ *$$//'), $$(klayout -v)" \
		--out $(BLOCK_REPORT) || exit 1; \
	end=$$(date +%s%N); \
	echo "block: done in $$(( (end - start) / 1000000000 )).$$(( (end - start) / 100000000 % 10 )) s"

# unit tests, before anything is extracted
test: venv
	$(PY) -m pytest -q tests --ignore=tests/extracted

signoff: cells
	signoff run $(CONFIG)

# lay out the layout cases beside the library's tap, listing the ones that the generator refuses
case-cells: venv
	@rm -rf $(CASES_OUT); mkdir -p $(CASES_OUT); \
	$(PY) -m valley.build TAP_1 --out $(CASES_OUT) || exit 1; \
	: > $(CASES_OUT)/refused; \
	for name in $(CASES); do \
		$(PY) -m valley.build $$name --cells-dir tests/cases --out $(CASES_OUT) --role logic || echo $$name >> $(CASES_OUT)/refused; \
	done

# check the cases' functions in ngspice, lay them out, judge them in drc, lvs and abutment, plant the
# case faults, and count the clean cases
cases: venv
	@$(PY) -m valley.truth --cells-dir tests/cases --table tests/cases/functions.toml --out build/truth --jobs $(JOBS) $(CASES) || exit 1; \
	$(MAKE) --no-print-directory case-cells || exit 1; \
	status=0; signoff run signoff/cases.toml --only drc,lvs,abutment,faults || status=$$?; \
	$(PY) -m valley.cases --report build/signoff/cases/report.json $$(sed 's/^/--refused /' $(CASES_OUT)/refused) $(CASES) || status=1; \
	exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check: LEAKAGE_REPORT = build/leakage/leakage.md
check: test cells liberty leakage fixtures block
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory cases || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
