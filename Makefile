PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= $(shell nproc)

CONFIGS = signoff/miller_ota.toml

.PHONY: all cells tables sizing ota_bias miller_ota signoff test check-layout doc note-schematic note clean

all: cells tables sizing ota_bias miller_ota

cells:
	tclsh scripts/build_cells.tcl -jobs $(JOBS)

# The tables take minutes, so they are remade only when their sources change.
tables: build/tables/sweep.done

build/tables/sweep.done: tables/sweep.tcl scripts/jobs.tcl colmatch/sizing/tables.tcl signoff/miller_ota.limits.toml
	tclsh tables/sweep.tcl -jobs $(JOBS)
	touch $@

# Writes build/sizing/miller_ota.tcl and a draft of the sizing note in
# build/sizing/sizing.md, in about half a minute.
sizing: tables
	tclsh colmatch/sizing/miller_ota.tcl

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# One Magic draws the block's primitives, its netlist, the bench devices and
# its layout. The bench devices come from the OTA's design point.
ota_bias: cells sizing
	rm -rf build/run/ota_bias build/mag/ota_bias.mag build/spice/ota_bias.spice build/bench/ota_bias.spice && mkdir -p build/run/ota_bias
	cd build/run/ota_bias && $(MAGIC) $(CURDIR)/blocks/ota_bias/layout.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@! grep -H "Error parsing" build/run/ota_bias/magic.log
	test -f build/mag/ota_bias.mag && test -f build/spice/ota_bias.spice && test -f build/bench/ota_bias.spice

# One Magic draws the OTA's primitives from the design point, writes its
# netlist and the bench values, and draws the block around the bias cell,
# which must be built first.
miller_ota: cells sizing ota_bias
	rm -rf build/run/miller_ota build/mag/miller_ota.mag build/spice/miller_ota.spice build/bench/miller_ota.spice build/bench/miller_ota_noise.spice && mkdir -p build/run/miller_ota
	cd build/run/miller_ota && $(MAGIC) $(CURDIR)/blocks/miller_ota/layout.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@! grep -H "Error parsing" build/run/miller_ota/magic.log
	@grep -h "^miller_ota:" build/run/miller_ota/magic.log
	test -f build/mag/miller_ota.mag && test -f build/spice/miller_ota.spice && test -f build/bench/miller_ota.spice && test -f build/bench/miller_ota_noise.spice

check-layout: cells ota_bias
	tclsh colmatch/check/check_layout.tcl build/mag/cm_*.mag build/mag/ota_bias.mag $(wildcard build/mag/miller_ota.mag)

test: all check-layout
	tclsh tests/run.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Writes doc/primitives.md from the last sign-off report, and doc/sizing.md
# with the run's figures beside the predictions. COMMIT names the
# commit that the run was made on, when that is not the checked-out one.
# No build may come between the run and this, because every cell is compared
# with the one the run read, and a rebuilt .mag has a new timestamp.
COMMIT ?= $(shell git rev-parse --short HEAD)
doc:
	tclsh scripts/primitives_doc.tcl -commit $(COMMIT)
	mkdir -p build/run/doc
	tclsh colmatch/sizing/miller_ota.tcl -output build/run/doc/miller_ota.tcl -predictions build/run/doc/predictions.csv -report doc/sizing.md \
		-values build/signoff/miller_ota/spec/values.csv -run "the sign-off run on commit $(COMMIT)"

# Writes doc/miller_ota.md from the last sign-off run, beside a run of the
# same benches on the OTA's schematic that note-schematic makes first. The
# same rule holds: no build between the runs and the note.
note-schematic:
	tclsh scripts/ota_note.tcl -write-config build/run/note/miller_ota_schematic.toml
	signoff run build/run/note/miller_ota_schematic.toml --only spec -j $(JOBS)

note:
	tclsh scripts/ota_note.tcl -commit $(COMMIT)

clean:
	rm -rf build
