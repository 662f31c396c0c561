PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= $(shell nproc)

CONFIGS = signoff/miller_ota.toml

.PHONY: all cells tables ota_bias signoff test check-layout clean

all: cells tables ota_bias

cells:
	tclsh scripts/build_cells.tcl -jobs $(JOBS)

# The tables take minutes, so they are remade only when their sources change.
tables: build/tables/sweep.done

build/tables/sweep.done: tables/sweep.tcl colmatch/sizing/tables.tcl signoff/miller_ota.limits.toml
	tclsh tables/sweep.tcl -jobs $(JOBS)
	touch $@

ota_bias: cells
	tclsh blocks/ota_bias/ota_bias.tcl -calls build/ota_bias/cells.tcl
	tclsh scripts/build_cells.tcl -jobs $(JOBS) -list build/ota_bias/cells.tcl

check-layout: cells ota_bias
	tclsh colmatch/check/check_layout.tcl build/mag/*.mag

test: check-layout
	tclsh tests/run.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
