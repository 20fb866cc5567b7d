# mudlark-tiles: `make` draws every cell and runs the sign-off; `make test` runs the tests.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all layout signoff test clean
all: signoff

# Every cell of lib/cells.tcl into build/mag, build/gds; netlists into build/spice.
layout: build/layout.stamp
build/layout.stamp: $(wildcard lib/*.tcl) $(wildcard blocks/*/*.tcl) scripts/layout.tcl
	@mkdir -p build
	$(MAGIC) scripts/layout.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@tail -1 build/layout.log
	@touch $@

signoff: layout
	signoff run signoff/rx.toml

# tcltest suites, then one whole sign-off run; ends with the line `N passed, N failed`.
test: layout
	bash tests/run.sh

clean:
	rm -rf build
