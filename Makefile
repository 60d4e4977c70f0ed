# TUTAM build: netlists, layouts, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

DESIGN ?= sca_bank16
SIZES := build/sizes/$(DESIGN).tcl
CELLS := sca_cell sr_cell pc_cell bank_bias sca_slice
BANK := build/xschem/bank
GENERATED := $(DESIGN) sca_leadin sca_leadout
CHIP := $(subst bank,chip,$(DESIGN))
DRAWN := sca_cell sr_cell pc_cell bank_bias sca_slice bias_enable bank_head \
    leadin_enable leadout_enable sca_leadin sca_leadout bank_tail $(DESIGN) $(CHIP)
# drawn pieces with no schematic of their own, checked inside the bank and the lead rows
PIECES := bias_enable bank_head leadin_enable leadout_enable bank_tail
RING_CELLS := sca_cell $(DESIGN)
PYTHON_EXE ?= python3
CONFIG := signoff/tutam.toml signoff/tutam.limits.toml
CACE_VERSION := 2.13.0
CACE_VENV ?= build/cace/venv

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --preinit 'set tutam_sizes $(SIZES); set tutam_bank $(BANK)' -o build/xschem
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

NETLISTS := $(CELLS:%=build/xschem/%.spice) $(GENERATED:%=build/xschem/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

CACE := $(CACE_VENV)/bin/cace
CACE_JOBS ?= 4
VALUES := build/signoff/tutam/spec/values.csv

.PHONY: all sizes schematics layouts range rings test signoff compare agreement characterise clean

all: sizes schematics layouts range

sizes: $(SIZES)

schematics: $(NETLISTS) $(BANK)/$(DESIGN)_chain.spice $(BANK)/$(DESIGN)_chain_top.spice $(BANK)/$(CHIP).spice

layouts: $(LAYOUTS)

# The tool netlists the schematics itself with trial sizes. They are not listed
# here, so that a planted schematic fault does not resize the cell.
build/sizes/%.tcl build/sizes/%.spice build/sizes/%.predictions build/sizes/%.yaml build/sizes/%_ci.yaml &: spec/%.tcl tutam/tutam $(filter-out tutam/bank.tcl,$(wildcard tutam/*.tcl)) $(CONFIG) $(wildcard cace/templates/*)
	@mkdir -p build/sizes $(HOME)/.xschem
	tutam/tutam size $< -o build/sizes

# a netlist holds the subcircuits of every cell below it
CELL_SOURCES := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym) xschem/xschemrc
build/xschem/sca_slice.spice: $(CELL_SOURCES)

# xschem exits 1 without a netlist when HOME has no .xschem, and prints nothing in batch
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc tutam/sizes.tcl $(SIZES)
	@mkdir -p build/xschem $(HOME)/.xschem
	tclsh tutam/check_sizes.tcl $< $(SIZES)
	$(XSCHEM) $<
	@test -s $@

# The bank follows b, f and b_bias of the sizes. Its committed copy in xschem/
# must equal this one, which the sign-off checks.
$(GENERATED:%=$(BANK)/%.sch) $(GENERATED:%=$(BANK)/%.sym) $(BANK)/$(DESIGN)_chain.spice $(BANK)/$(DESIGN)_chain_top.spice $(BANK)/$(CHIP).spice &: $(SIZES) tutam/bank.tcl tutam/tutam
	tutam/tutam bank $(SIZES) -o $(BANK)

$(GENERATED:%=build/xschem/%.spice): build/xschem/%.spice: $(BANK)/%.sch $(BANK)/%.sym $(CELL_SOURCES) tutam/sizes.tcl $(SIZES)
	@mkdir -p build/xschem $(HOME)/.xschem
	tclsh tutam/check_sizes.tcl $< $(SIZES)
	$(XSCHEM) $<
	@test -s $@

# Magic exits 0 after a Tcl error in a generator, so the old GDS goes first
build/gds/%.gds: layout/%.tcl layout/draw.tcl tutam/sizes.tcl $(SIZES)
	@mkdir -p build/gds
	@rm -f $@
	TUTAM_SIZES=$(SIZES) $(MAGIC) $< </dev/null > build/gds/$*.magic.log 2>&1 || { tail -20 build/gds/$*.magic.log; exit 1; }
	@test -s $@

# pc_cell takes the x of sr_cell's Q and RD risers from sr_cell's GDS, and both place
# their risers to sca_cell clear of the metal4 in sca_cell's GDS
build/gds/sr_cell.gds: build/gds/sca_cell.gds
build/gds/pc_cell.gds: build/gds/sr_cell.gds build/gds/sca_cell.gds
build/gds/sca_slice.gds: build/gds/sr_cell.gds build/gds/pc_cell.gds build/gds/sca_cell.gds

# the left end of the bank: bias_enable takes its plan from sr_cell and its EN column
# from bank_bias, and bank_head its buffers' risers from bias_enable
build/gds/bias_enable.gds: build/gds/sr_cell.gds build/gds/bank_bias.gds
build/gds/bank_head.gds: build/gds/sr_cell.gds build/gds/bias_enable.gds

# The bank and the chip of one bank come from one generator each, whatever their
# count of cells: the bank from its slices and ends, the chip from the lead rows and it.
BANK_PIECES := sca_slice bank_head bias_enable bank_bias bank_tail
build/gds/$(DESIGN).gds: layout/sca_bank.tcl layout/draw.tcl tutam/sizes.tcl $(SIZES) $(BANK_PIECES:%=build/gds/%.gds)
	@rm -f $@
	TUTAM_SIZES=$(SIZES) $(MAGIC) $< </dev/null > build/gds/$(DESIGN).magic.log 2>&1 || { tail -20 build/gds/$(DESIGN).magic.log; exit 1; }
	@test -s $@
build/gds/$(CHIP).gds: layout/sca_chip.tcl layout/draw.tcl tutam/sizes.tcl $(SIZES) build/gds/sca_leadin.gds build/gds/$(DESIGN).gds build/gds/sca_leadout.gds
	@rm -f $@
	TUTAM_SIZES=$(SIZES) $(MAGIC) $< </dev/null > build/gds/$(CHIP).magic.log 2>&1 || { tail -20 build/gds/$(CHIP).magic.log; exit 1; }
	@test -s $@

# the right end takes its heights and token tracks from sr_cell
build/gds/bank_tail.gds: build/gds/sr_cell.gds

# the lead rows: sr_cell stages under enable pieces on sr_cell's Q riser
build/gds/leadin_enable.gds build/gds/leadout_enable.gds: build/gds/sr_cell.gds
build/gds/sca_leadin.gds: build/gds/sr_cell.gds build/gds/leadin_enable.gds
build/gds/sca_leadout.gds: build/gds/sr_cell.gds build/gds/leadout_enable.gds

# The ends of the next release's capacitor range, from the committed parameter sets
# of spec/sizes/: every drawn cell and its netlist, for signoff/range.toml.
RANGE_ENDS := 100f 400f
RANGE_CELLS := $(DRAWN)

define range_end
build/range/$(1)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc tutam/sizes.tcl spec/sizes/$(DESIGN)_$(1).tcl
	@mkdir -p build/range/$(1)/xschem $(HOME)/.xschem
	tclsh tutam/check_sizes.tcl $$< spec/sizes/$(DESIGN)_$(1).tcl
	xschem -n -s -q -x --rcfile xschem/xschemrc --preinit 'set tutam_sizes spec/sizes/$(DESIGN)_$(1).tcl' -o build/range/$(1)/xschem $$<
	@test -s $$@

build/range/$(1)/gds/%.gds: layout/%.tcl layout/draw.tcl tutam/sizes.tcl spec/sizes/$(DESIGN)_$(1).tcl
	@mkdir -p build/range/$(1)/gds
	@rm -f $$@
	TUTAM_SIZES=spec/sizes/$(DESIGN)_$(1).tcl TUTAM_GDS=build/range/$(1)/gds $(MAGIC) $$< </dev/null > build/range/$(1)/gds/$$*.magic.log 2>&1 || { tail -20 build/range/$(1)/gds/$$*.magic.log; exit 1; }
	@test -s $$@

build/range/$(1)/gds/sr_cell.gds: build/range/$(1)/gds/sca_cell.gds
build/range/$(1)/gds/pc_cell.gds: build/range/$(1)/gds/sr_cell.gds build/range/$(1)/gds/sca_cell.gds
build/range/$(1)/gds/sca_slice.gds: build/range/$(1)/gds/sr_cell.gds build/range/$(1)/gds/pc_cell.gds build/range/$(1)/gds/sca_cell.gds
build/range/$(1)/gds/bias_enable.gds: build/range/$(1)/gds/sr_cell.gds build/range/$(1)/gds/bank_bias.gds
build/range/$(1)/gds/bank_head.gds: build/range/$(1)/gds/sr_cell.gds build/range/$(1)/gds/bias_enable.gds
build/range/$(1)/gds/bank_tail.gds: build/range/$(1)/gds/sr_cell.gds
build/range/$(1)/gds/leadin_enable.gds build/range/$(1)/gds/leadout_enable.gds: build/range/$(1)/gds/sr_cell.gds
build/range/$(1)/gds/sca_leadin.gds: build/range/$(1)/gds/sr_cell.gds build/range/$(1)/gds/leadin_enable.gds
build/range/$(1)/gds/sca_leadout.gds: build/range/$(1)/gds/sr_cell.gds build/range/$(1)/gds/leadout_enable.gds

# The lead rows follow b, f and b_bias of the range end, through its own bank. The bank
# takes its name from the sizes file, so the range end's sizes go under the design's name.
build/range/$(1)/sizes/$(DESIGN).tcl: spec/sizes/$(DESIGN)_$(1).tcl
	@mkdir -p build/range/$(1)/sizes
	cp $$< $$@

$(GENERATED:%=build/range/$(1)/xschem/bank/%.sch) $(GENERATED:%=build/range/$(1)/xschem/bank/%.sym) build/range/$(1)/xschem/bank/$(CHIP).spice &: build/range/$(1)/sizes/$(DESIGN).tcl tutam/bank.tcl tutam/tutam
	tutam/tutam bank build/range/$(1)/sizes/$(DESIGN).tcl -o build/range/$(1)/xschem/bank

build/range/$(1)/gds/$(DESIGN).gds: layout/sca_bank.tcl layout/draw.tcl tutam/sizes.tcl spec/sizes/$(DESIGN)_$(1).tcl $(BANK_PIECES:%=build/range/$(1)/gds/%.gds)
	@rm -f $$@
	TUTAM_SIZES=spec/sizes/$(DESIGN)_$(1).tcl TUTAM_GDS=build/range/$(1)/gds $(MAGIC) $$< </dev/null > build/range/$(1)/gds/$(DESIGN).magic.log 2>&1 || { tail -20 build/range/$(1)/gds/$(DESIGN).magic.log; exit 1; }
	@test -s $$@
build/range/$(1)/gds/$(CHIP).gds: layout/sca_chip.tcl layout/draw.tcl tutam/sizes.tcl spec/sizes/$(DESIGN)_$(1).tcl build/range/$(1)/gds/sca_leadin.gds build/range/$(1)/gds/$(DESIGN).gds build/range/$(1)/gds/sca_leadout.gds
	@rm -f $$@
	TUTAM_SIZES=spec/sizes/$(DESIGN)_$(1).tcl TUTAM_GDS=build/range/$(1)/gds $(MAGIC) $$< </dev/null > build/range/$(1)/gds/$(CHIP).magic.log 2>&1 || { tail -20 build/range/$(1)/gds/$(CHIP).magic.log; exit 1; }
	@test -s $$@

$(GENERATED:%=build/range/$(1)/xschem/%.spice): build/range/$(1)/xschem/%.spice: build/range/$(1)/xschem/bank/%.sch build/range/$(1)/xschem/bank/%.sym $(CELL_SOURCES) tutam/sizes.tcl spec/sizes/$(DESIGN)_$(1).tcl
	@mkdir -p build/range/$(1)/xschem $(HOME)/.xschem
	tclsh tutam/check_sizes.tcl $$< spec/sizes/$(DESIGN)_$(1).tcl
	xschem -n -s -q -x --rcfile xschem/xschemrc --preinit 'set tutam_sizes spec/sizes/$(DESIGN)_$(1).tcl; set tutam_bank build/range/$(1)/xschem/bank' -o build/range/$(1)/xschem $$<
	@test -s $$@
endef
$(foreach end,$(RANGE_ENDS),$(eval $(call range_end,$(end))))

range: $(foreach end,$(RANGE_ENDS),$(patsubst %,build/range/$(end)/xschem/%.spice,$(filter-out $(PIECES) $(CHIP),$(RANGE_CELLS))) build/range/$(end)/xschem/bank/$(CHIP).spice $(RANGE_CELLS:%=build/range/$(end)/gds/%.gds))

# storage nodes inside their grounded p+ rings, on the drawn GDS
rings: $(LAYOUTS)
	@for cell in $(RING_CELLS); do \
	    nodes=$$(test $$cell = $(DESIGN) && awk '$$1 == "cells" {print $$2}' $(SIZES) || echo 1); \
	    echo "$$cell:"; $(PYTHON_EXE) layout/guard_ring.py build/gds/$$cell.gds $$cell --nodes $$nodes || exit 1; \
	done

test: all $(CACE)
	bash tests/run

signoff: all
	signoff run signoff/tutam.toml
	signoff run signoff/bank.toml
	for end in $(RANGE_ENDS); do signoff run signoff/range.toml -D end=$$end || exit 1; done

# predictions of the sizing beside the figures of the last sign-off
compare:
	tutam/tutam compare build/sizes/$(DESIGN).predictions build/signoff/tutam/spec/values.csv signoff/pending

# CACE in a virtual environment of its own, at the pinned version
$(CACE):
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet cace==$(CACE_VERSION)

# CACE on one bench at one corner, beside the figures of the last sign-off. The decks
# read $$ROOT, which the sign-off sets for its own runs.
agreement: all $(CACE)
	rm -rf build/cace/agreement
	ROOT=$(CURDIR) $(CACE) cace/$(DESIGN)_ci.yaml --source schematic --no-progress-bar -j 1
	tutam/tutam agree build/cace/agreement spec/$(DESIGN).tcl signoff/tutam.toml $(VALUES)

# The whole datasheet, outside CI. The pedestal row is extracted in the sign-off and the
# trnoise bench runs outside it, so their schematic figures come from runs of their own.
characterise: all $(CACE)
	rm -rf build/cace/runs build/cace/outside
	signoff sim signoff/tutam.toml pedestal --schematic --samples 30 --out build/cace/outside/pedestal
	signoff sim signoff/tutam.toml noise_static --schematic --out build/cace/outside/static
	signoff sim signoff/characterise.toml noise --schematic --corner tt --out build/cace/outside/noise
	ROOT=$(CURDIR) $(CACE) cace/$(DESIGN).yaml --source schematic --no-progress-bar -j $(CACE_JOBS) --nofail
	tutam/tutam agree build/cace/runs spec/$(DESIGN).tcl signoff/tutam.toml $(VALUES) \
	    build/cace/outside/*/spec/values.csv > build/cace/agreement.txt; \
	    status=$$?; cat build/cace/agreement.txt; exit $$status
	mkdir -p doc/cace
	for plot in build/cace/runs/RUN_*/parameters/*/*.png; do \
	    cp $$plot doc/cace/$$(basename $$(dirname $$plot))_$$(basename $$plot); \
	done
	tutam/tutam summary build/cace/runs cace > doc/cace_sweep.rst

clean:
	rm -rf build
