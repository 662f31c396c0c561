PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= $(shell nproc)

CONFIGS = signoff/miller_ota.toml

.PHONY: all cells signoff test check-layout clean

all: cells

cells:
	tclsh scripts/build_cells.tcl -jobs $(JOBS)

check-layout: cells
	tclsh colmatch/check/check_layout.tcl build/mag/*.mag

test: check-layout
	tclsh tests/run.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
