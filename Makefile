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
BLOCK_BENCH ?= block/valley_block_tb.v
VERILOG_MODELS ?= verilog
BENCH_OUT ?= build/bench
CELLS_OUT ?= build
CELLS ?=
JOBS ?= $(shell nproc)
LIBRARY_CELLS := $(shell sed -n 's/^\[\([A-Z0-9_]*\)\]$$/\1/p' cells/library.toml)
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__dfbbp_1
LEAKAGE_PAIRS := INV_1:sky130_fd_sc_hd__inv_1 XOR2_1:sky130_fd_sc_hd__xor2_1 FA_1:sky130_fd_sc_hd__fa_1 DFSR_1:sky130_fd_sc_hd__dfbbp_1
LEAKAGE_HAND := XOR2_1:A=1,B=0 DFSR_1:CLK=0,D=0,Q=1
LEAKAGE_BARE := XOR2_1 FA_1
LEAKAGE_DRIVER := INV_1
LEAKAGE_REPORT ?= doc/leakage.md
CASES := CASE_NAND2 CASE_NOR2 CASE_NAND3 CASE_AOI21 CASE_OAI21 CASE_AOI22 CASE_MUX2 CASE_LATCH CASE_SUM CASE_CARRY \
	CASE_NAND2_2 CASE_NOR2_2 CASE_INV_3 CASE_XOR2_AOI LATCH_INNER_KEEPER LATCH_C2MOS LATCH_NAND_KEEPER DFF_RESET DFSR_TG DFSR_C2MOS DFSR_P42
FRONT_CASES := DFSR_TG DFSR_C2MOS DFSR_P42
CASE_PASSES := 2000
CASES_OUT := build/cases

.PHONY: all venv cells lef extract characterise liberty lib relib views leakage fixtures flipflop-bench front block block-flow block-bench test signoff case-cells cases study pending check clean

all: cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# lay out every cell into build/gds and build/lef, or only those named in CELLS
cells: venv
	$(PY) -m valley.build $(CELLS)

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

# leakage of each library cell beside its kit counterpart, and of the cells in LEAKAGE_BARE without their
# isolation stages
leakage: extract
	$(PY) -m valley.leakage $(addprefix --pair ,$(LEAKAGE_PAIRS)) --hand $(LEAKAGE_HAND) \
		$(addprefix --bare ,$(LEAKAGE_BARE)) --driver $(LEAKAGE_DRIVER) --jobs $(JOBS) --out $(LEAKAGE_REPORT)

# compare the committed extraction fixtures with the fresh extraction
fixtures: extract
	$(PY) -m pytest -q tests/extracted

# the function sequence of DFSR_1 on its extracted netlist at both corners
flipflop-bench: extract
	$(PY) -m valley.flipflop function DFSR_1 --jobs $(JOBS)

# lay out the rejected DFSR_1 candidates, extract them beside DFSR_1 and dfbbp_1, and write the front; a
# candidate that does not route is measured on its schematic
front: extract
	@built=""; unplaced=""; for name in $(FRONT_CASES); do \
		if $(PY) -m valley.build $$name --cells-dir tests/cases --role logic --out $(CASES_OUT) --passes 4000; then \
			built="$$built $$name"; else unplaced="$$unplaced $$name"; fi; \
	done; \
	signoff extract signoff/cases.toml $$built || exit 1; \
	$(PY) -m valley.flipflop front --cell DFSR_1 $$(for name in $$built; do echo --cell $$name; done) \
		$$(for name in $$unplaced; do echo --unplaced $$name; done) --kit sky130_fd_sc_hd__dfbbp_1 \
		--lef-dir build/lef --lef-dir $(CASES_OUT)/lef --jobs $(JOBS) --out doc/flipflop.md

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

# simulate the block netlist on the cells' Verilog models over every input vector
block-bench:
	@rm -rf $(BENCH_OUT); mkdir -p $(BENCH_OUT); \
	echo "block-bench: compiling $(BLOCK_BENCH) and $(BLOCK_VERILOG) with the models in $(VERILOG_MODELS)"; \
	status=0; iverilog -g2012 -gspecify -Wall -Wno-timescale -s valley_block_tb -o $(BENCH_OUT)/valley_block_tb.vvp \
		$(addprefix -y ,$(VERILOG_MODELS)) -Y .v $(BLOCK_BENCH) $(BLOCK_VERILOG) 2> $(BENCH_OUT)/compile.log || status=$$?; \
	cat $(BENCH_OUT)/compile.log >&2; \
	if [ $$status -ne 0 ] || grep -qi warning $(BENCH_OUT)/compile.log; then \
		echo "block-bench: iverilog did not compile the bench cleanly; see $(BENCH_OUT)/compile.log" >&2; exit 1; \
	fi; \
	status=0; vvp -n $(BENCH_OUT)/valley_block_tb.vvp > $(BENCH_OUT)/bench.log 2>&1 || status=$$?; \
	cat $(BENCH_OUT)/bench.log; \
	if [ $$status -ne 0 ] || ! grep -Eq '^block bench: [1-9][0-9]* passed, 0 failed$$' $(BENCH_OUT)/bench.log; then \
		echo "block-bench: the bench failed; see $(BENCH_OUT)/bench.log" >&2; exit 1; \
	fi

signoff: cells
	signoff run $(CONFIG)

# lay out the layout cases beside the library's tap, listing the ones that the generator refuses
case-cells: venv
	@rm -rf $(CASES_OUT); mkdir -p $(CASES_OUT); \
	$(PY) -m valley.build TAP_1 --out $(CASES_OUT) || exit 1; \
	: > $(CASES_OUT)/refused; \
	for name in $(filter-out $(FRONT_CASES),$(CASES)); do \
		$(PY) -m valley.build $$name --cells-dir tests/cases --out $(CASES_OUT) --role logic --passes $(CASE_PASSES) \
			|| echo $$name >> $(CASES_OUT)/refused; \
	done; \
	for name in $(FRONT_CASES); do \
		echo "case-cells: $$name is laid out by make front, not here"; \
	done

# check the cases' functions in ngspice, lay them out, judge them in drc, lvs and abutment, plant the
# case faults, and count the clean cases
cases: venv
	@$(PY) -m valley.truth --cells-dir tests/cases --table tests/cases/functions.toml --out build/truth --jobs $(JOBS) $(CASES) || exit 1; \
	$(MAKE) --no-print-directory case-cells || exit 1; \
	status=0; signoff run signoff/cases.toml --only drc,lvs,abutment,faults || status=$$?; \
	$(PY) -m valley.cases --report build/signoff/cases/report.json $$(sed 's/^/--refused /' $(CASES_OUT)/refused) $(CASES) || status=1; \
	exit $$status

# lay out, extract and measure the module I sizings beside the kit's xor2_1, then measure the kit's fa_1 arcs
study: cells
	@names="$$(sed -n 's/^cells = \[\(.*\)\]$$/\1/p' signoff/sizing.toml | tr -d '",')"; built=""; refused=""; \
	$(PY) -m valley.build TAP_1 --out build/sizing || exit 1; \
	for name in $$names; do \
		if $(PY) -m valley.build $$name --cells-dir benches/sizing --role logic --out build/sizing; then \
			built="$$built $$name"; else refused="$$refused --refused $$name"; fi; \
	done; \
	signoff extract signoff/sizing.toml $$built || exit 1; \
	signoff extract $(CONFIG) XOR2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__fa_1 || exit 1; \
	$(PY) -m valley.study sizing XOR2_1 $$names --kit sky130_fd_sc_hd__xor2_1 --function 'X=A^B' $$refused \
		--jobs $(JOBS) || exit 1; \
	$(PY) -m valley.study delays --cell sky130_fd_sc_hd__fa_1 --function 'SUM=A^B^CIN' \
		--function 'COUT=(A&B)|(A&CIN)|(B&CIN)' --arc A:SUM --arc A:COUT --arc CIN:SUM --arc CIN:COUT --jobs $(JOBS)

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check: LEAKAGE_REPORT = build/leakage/leakage.md
check: test block-bench cells liberty leakage fixtures flipflop-bench block
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory cases || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
