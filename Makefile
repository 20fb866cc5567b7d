# mudlark-tiles: `make` draws every cell and runs the sign-off; `make test` runs the tests.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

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
# Convention: `$(MAGIC) checks/NAME.tcl CELL...` from the root reads build/mag/CELL.mag, prints lines starting `NAME: ` and exits non-zero on a failure.
check-layout: layout
	@mkdir -p build/checks
	@cells=$$(sed -n 's/^layout: drew [0-9]* cells: //p' build/layout.log); \
	if [ -z "$$cells" ]; then echo "check-layout: build/layout.log names no cell"; exit 1; fi; \
	status=0; \
	for check in checks/*.tcl; do \
	    name=$$(basename $$check .tcl); \
	    $(MAGIC) $$check $$cells > build/checks/$$name.log 2>&1 || status=1; \
	    grep "^$$name: " build/checks/$$name.log || tail -20 build/checks/$$name.log; \
	done; exit $$status

signoff: layout
	signoff run signoff/rx.toml

# tcltest suites, then one whole sign-off run; ends with the line `N passed, N failed`.
test: layout
	bash tests/run.sh

# Cost of the ota_wr_speed transient on one ota_wr_s1, for the CI budget.
# CI_NETLIST=blocks/ota_wr/ota_wr.spice times the schematic instead of the extraction.
CI_NETLIST ?= build/extracted/ota_wr_s1.spice
CI_BUDGET := build/ci-budget
ci-budget: layout
	signoff extract signoff/rx.toml ota_wr_s1
	@mkdir -p $(CI_BUDGET)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/timing/ota_wr_speed_timing.spice $(CI_BUDGET)/
	cp $(CI_NETLIST) $(CI_BUDGET)/ota_wr_s1.spice
	@cd $(CI_BUDGET) && \
	start=$$(date +%s.%N) && \
	PDK_ROOT=$(PDK_ROOT) OMP_NUM_THREADS=1 ngspice -b ota_wr_speed_timing.spice > timing.log 2>&1 && \
	end=$$(date +%s.%N) && \
	instances=$$(awk '/^\.subckt ota_wr_s1 /{on=1} /^\.ends/{on=0} on && /sg13_lv_[np]mos/{n++} END{print n}' ota_wr_s1.spice) && \
	awk -v start=$$start -v end=$$end -v instances=$$instances -v netlist=$(CI_NETLIST) ' \
	    /^Transient analysis time/ {tran = $$NF} \
	    /^Transient timepoints/ {points = $$NF} \
	    /^tau_us = / {tau = $$3} \
	    /^periods = / {periods = $$3} \
	    END { \
	        if (!periods) { print "ci-budget: no result, see $(CI_BUDGET)/timing.log"; exit 1 } \
	        wall = end - start; \
	        printf "ci-budget: %s, tau %.2f us, %d time points\n", netlist, tau, points; \
	        printf "ci-budget: wall %.2f s (transient %.2f s), %d PSP instances, %g periods of 28.6 us\n", wall, tran, instances, periods; \
	        printf "ci-budget: %.5f s per period per PSP instance\n", wall/periods/instances }' timing.log

clean:
	rm -rf build
