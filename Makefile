# mudlark-tiles: `make` draws every cell and runs the sign-off; `make test` runs the tests.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3

.PHONY: all layout check-layout signoff test ci-budget clean
all: signoff

# Every cell of lib/cells.tcl into build/mag, build/gds; netlists into build/spice.
layout: build/layout.stamp
build/layout.stamp: $(wildcard lib/*.tcl) $(wildcard blocks/*/*.tcl) scripts/layout.tcl
	@mkdir -p build
	$(MAGIC) scripts/layout.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@tail -1 build/layout.log
	@touch $@

# Our own layout checks on every cell that `make layout` drew, as its log names them.
# Convention: `$(MAGIC) checks/NAME.tcl CELL...` from the root reads build/mag/CELL.mag and
# `$(PYTHON_EXE) checks/NAME.py CELL...` (KLayout's Python module) reads build/gds/CELL.gds;
# each prints lines starting `NAME: ` and exits non-zero on a failure.
check-layout: layout
	@mkdir -p build/checks
	@cells=$$(sed -n 's/^layout: drew [0-9]* cells: //p' build/layout.log); \
	if [ -z "$$cells" ]; then echo "check-layout: build/layout.log names no cell"; exit 1; fi; \
	status=0; \
	for check in checks/*.tcl checks/*.py; do \
	    name=$$(basename $${check%.*}); \
	    case $$check in \
	        *.tcl) $(MAGIC) $$check $$cells > build/checks/$$name.log 2>&1 || status=1 ;; \
	        *.py) $(PYTHON_EXE) $$check $$cells > build/checks/$$name.log 2>&1 || status=1 ;; \
	    esac; \
	    grep "^$$name: " build/checks/$$name.log || tail -20 build/checks/$$name.log; \
	done; exit $$status

signoff: layout
	signoff run signoff/rx.toml

# tcltest suites, then one whole sign-off run; ends with the line `N passed, N failed`.
test: layout
	bash tests/run.sh

# Cost of a simulated period for each kind of bench, at its step limit and reltol in
# benches/step_limits.spice: five runs of each kind's deck on the extracted cells, written to
# sizing/ci_cost.fixture.
ci-budget: layout
	signoff extract signoff/rx.toml ota_wr_s1 buffer_s1
	PDK_ROOT=$(PDK_ROOT) OMP_NUM_THREADS=1 tclsh sizing/fit/ci_cost.tcl

clean:
	rm -rf build
