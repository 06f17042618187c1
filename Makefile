# widedrive: `make` builds the library, `make check` tests and signs it off.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
PY := /usr/bin/python3
JOBS := $(shell nproc)

BUILD := build/cmake
WIDEDRIVE := $(BUILD)/widedrive
CONFIG := signoff/widedrive.toml
CELLS := widedrive__inv_8 widedrive__buf_8 widedrive__clkbuf_16 widedrive__clkinv_16 widedrive__inv_4 widedrive__inv_16 widedrive__inv_24
TIMES := build/ci_time.tsv
BLOCK := build/block
BLOCK_RESULTS = results/sky130hd/regbank/base
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
# the stages that run on one core, for the time a 2-core machine would take, and the projection
# to the specification's 11 cells and 4 clock benches (design review R14, R17)
TIME_REPORT := --characterise build/characterise/times.tsv --single-core check-strap,check-mag,check-balance,check-sizing,check-drive \
  --benches build/signoff/widedrive --project $(words $(CELLS)),11,2,4 --per-cell extract,characterise,check-lib,signoff \
  --flow block=$(BLOCK)/flow/logs/sky130hd/regbank/base,block-wide=build/block_wide/flow/logs/sky130hd/regbank/base
STAGE = $(PY) tools/stage_time.py $(TIMES) $(1) --

# Debian packages the project needs; the EDA tools come with the machine
APT_PACKAGES := cmake g++ make libtomlplusplus-dev libgtest-dev python3-pytest python3-pytest-xdist python3-numpy
TOOLS := signoff magic netgen klayout ngspice openroad yosys iverilog vvp

.PHONY: all deps generator views fresh unit check-py extract lib characterise check-strap check-mag check-lib check-sizing signoff pending check
.PHONY: block-rtl block block-wide block-kit block-report

all: views

deps:
	@missing=""; \
	for package in $(APT_PACKAGES); do \
	  dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q 'ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
	    echo "installing$$missing"; \
	    apt-get update -qq; \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null; \
	  else \
	    echo "missing Debian packages:$$missing (apt-get install them as root)"; exit 1; \
	  fi; \
	fi
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (README.md lists what the machine must have)"; exit 1; }; \
	done
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "PYTHON_EXE=$(PYTHON_EXE) has no klayout module"; exit 1; }

# A cache made in another folder (a copy of the project) is thrown away.
generator: deps
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(BUILD)/CMakeCache.txt; then \
	  rm -rf $(BUILD); \
	fi
	@[ -f $(BUILD)/Makefile ] || cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build $(BUILD) -j $(JOBS)

# committed views
views: generator
	$(WIDEDRIVE) build

# views that the rebuilt check holds the committed ones to, and the GDS
fresh: generator
	$(WIDEDRIVE) build --views build/views

unit: generator
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

check-py:
	$(PY) -m pytest -q -n $(JOBS) tests/checks

extract: fresh
	signoff extract $(CONFIG) $(CELLS)

# committed Liberty, views/lib, from the netlists of `signoff extract`, and the Verilog
# views again, whose delays come from it
lib: extract
	$(WIDEDRIVE) characterise --jobs $(JOBS)
	$(WIDEDRIVE) build

# the same into build/lib, which the rebuilt check holds the committed files to; it takes
# the netlists that `make extract` left
characterise:
	$(WIDEDRIVE) characterise --out build/lib --jobs $(JOBS)

# design review R1: the output's two rows are joined across the VPWR rail; the bounds
# are argued in tests/checks/test_strap_resistance.py
check-strap:
	$(PY) tools/strap_resistance.py build/extracted/widedrive__inv_8.spice --net Y --rail VGND --max-ohm 300
	$(PY) tools/strap_resistance.py build/extracted/widedrive__clkbuf_16.spice --net X --rail VGND --max-ohm 185

# each committed .mag against a fresh GDS, by XOR of the GDS that Magic writes from it
check-mag: fresh
	$(PYTHON_EXE) tools/check_mag.py $(CELLS)

# second review C3: the clock cells' rise and fall transitions at tt within 10%, on the committed
# Liberty (doc/sizing_notes.md, "Clock cells"). A miss passes only with its row in signoff/pending.
.PHONY: check-balance
check-balance:
	$(PY) tools/clock_balance.py views/lib/widedrive__tt_025C_1v80.lib widedrive__clkbuf_16 widedrive__clkinv_16

# internal power by edge and max_capacitance against our own deck, and each specify delay
# against its tt Liberty entry. It reads build/extracted, which `make extract` writes.
check-lib:
	$(PY) tools/lib_crosscheck.py

# design review R15: the study's figures of each chosen cell against the committed tt
# Liberty, and its chosen entries against cells/sizing.toml
check-sizing:
	$(PY) tools/sizing_liberty.py reports/sizing.tsv reports/sizing_candidates.tsv \
	  views/lib/widedrive__tt_025C_1v80.lib cells/sizing.toml

# design review R23: every load and edge where our extracted delay is above the kit cell's in the
# committed drive report has its plan:drive row in signoff/pending, and no other such row is there
.PHONY: check-drive
check-drive:
	$(PY) tools/drive_pending.py reports/drive.tsv signoff/pending

# register bank from the configured cells, placed and routed by OpenROAD-flow-scripts; signoff's
# routed check reads build/block/6_final.odb and 6_final.gds (doc/using.md)
block-rtl:
	$(PY) block/make_regbank.py --config $(CONFIG) --lef views/lef --out $(BLOCK)/rtl

block: block-rtl
	@[ -f $(FLOW_HOME)/Makefile ] || { echo "FLOW_HOME=$(FLOW_HOME) holds no OpenROAD-flow-scripts Makefile"; exit 1; }
	@for cell in $(CELLS); do [ -f build/gds/$$cell.gds ] || { echo "build/gds/$$cell.gds is missing: run make fresh"; exit 1; }; done
	rm -rf $(BLOCK)/flow $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
	block/flow.sh $(CURDIR)/$(BLOCK)/flow $(CURDIR)/$(BLOCK)/rtl $(CURDIR)/views/lef
	cp $(BLOCK)/flow/$(BLOCK_RESULTS)/6_final.odb $(BLOCK)/flow/$(BLOCK_RESULTS)/6_final.gds $(BLOCK)/
	$(PY) tools/corner_pairs.py $(BLOCK)/6_final.odb --config $(CONFIG)
	$(PY) tools/tap_distance.py $(BLOCK)/6_final.odb
	$(PY) tools/block_report.py --ours $(BLOCK)/flow --ours-cells $(BLOCK)/rtl/cells.txt --work $(BLOCK)/loads

# design review R20: the floor plan with widedrive__clkinv_16 two sites wider still holds its
# corner pairs after placement. The pairs are written again from the widened LEF, so that the
# writer holds each pair to 29 sites in this copy too (R25).
block-wide:
	rm -rf build/block_wide
	$(PY) block/widen_lef.py --cell widedrive__clkinv_16 --sites 2 --out build/block_wide/lef
	$(PY) block/make_regbank.py --config $(CONFIG) --lef build/block_wide/lef --out build/block_wide/rtl
	block/flow.sh $(CURDIR)/build/block_wide/flow $(CURDIR)/build/block_wide/rtl $(CURDIR)/build/block_wide/lef place
	$(PY) tools/corner_pairs.py build/block_wide/flow/$(BLOCK_RESULTS)/3_place.odb --config $(CONFIG)
	$(PY) tools/tap_distance.py build/block_wide/flow/$(BLOCK_RESULTS)/3_place.odb

# the same RTL with the kit's cells in the places of ours, and reports/block.md; not part of check
block-kit:
	rm -rf build/block_kit
	$(PY) block/make_regbank.py --config $(CONFIG) --kit --out build/block_kit/rtl
	BLOCK_KIT=1 block/flow.sh $(CURDIR)/build/block_kit/flow $(CURDIR)/build/block_kit/rtl $(CURDIR)/views/lef

block-report:
	$(PY) tools/block_report.py --ours $(BLOCK)/flow --ours-cells $(BLOCK)/rtl/cells.txt \
	  --kit build/block_kit/flow --kit-cells build/block_kit/rtl/cells.txt \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' + changes')" \
	  --date "$$(date +%F)" --cores $(JOBS)

signoff:
	signoff run $(CONFIG)

# sizing study: reports/sizing.md and the chosen entries in cells/sizing.toml; not part of check
.PHONY: size
size: generator
	$(PY) benches/sizing/size.py run --jobs $(JOBS)
	$(PY) benches/sizing/size.py report

# drive bench, reports/drive.md: our cells beside the kit's at tt; not part of check
.PHONY: drive
drive: fresh
	$(PY) benches/drive/drive.py extract
	$(PY) benches/drive/drive.py simulate
	$(PY) benches/drive/drive.py crosscheck
	$(PY) benches/drive/drive.py report

# TSPC bench's figures at one point against hand figures and second simulations,
# reports/tspc_crosscheck.md; not part of check. The report is written even when a comparison fails.
.PHONY: tspc-crosscheck
tspc-crosscheck: fresh
	$(PY) benches/tspc/crosscheck.py config
	status=0; \
	signoff sim build/tspc_crosscheck/tspc_crosscheck.toml tspc_crosscheck tspc_crosscheck_inv \
	  --corner tt_025C_1v80 || status=$$?; \
	$(PY) benches/tspc/crosscheck.py report; \
	exit $$status

# TSPC bench outside CI (doc/tspc_bench.md), reports/tspc.md: our clock cells beside the kit's at
# every corner, the 96-bit register at tt (design review R18) and the fmax searches; not part of check
.PHONY: tspc-kit tspc96 tspc-fmax
tspc-kit: fresh
	$(PY) benches/tspc/study.py kit --jobs $(JOBS)
	$(PY) benches/tspc/study.py report

tspc96: fresh
	$(PY) benches/tspc/study.py bits96 --jobs $(JOBS)
	$(PY) benches/tspc/study.py report

tspc-fmax: fresh
	$(PY) benches/tspc/study.py fmax --jobs $(JOBS)
	$(PY) benches/tspc/study.py report

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: deps
	@mkdir -p build; rm -f $(TIMES)
	$(call STAGE,generator) $(MAKE) --no-print-directory generator
	$(call STAGE,unit) $(MAKE) --no-print-directory unit
	$(call STAGE,check-py) $(MAKE) --no-print-directory check-py
	$(call STAGE,extract) $(MAKE) --no-print-directory extract
	$(call STAGE,characterise) $(MAKE) --no-print-directory characterise
	$(call STAGE,check-strap) $(MAKE) --no-print-directory check-strap
	$(call STAGE,check-mag) $(MAKE) --no-print-directory check-mag
	$(call STAGE,check-balance) $(MAKE) --no-print-directory check-balance
	$(call STAGE,check-lib) $(MAKE) --no-print-directory check-lib
	$(call STAGE,check-sizing) $(MAKE) --no-print-directory check-sizing
	$(call STAGE,check-drive) $(MAKE) --no-print-directory check-drive
	$(call STAGE,block) $(MAKE) --no-print-directory block
	$(call STAGE,block-wide) $(MAKE) --no-print-directory block-wide
	$(call STAGE,signoff) $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending
	@$(PY) tools/ci_time_report.py $(TIMES) --print $(TIME_REPORT)
