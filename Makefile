# TUTAM build: netlists, layouts, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

DESIGN ?= sca_bank16
SIZES := build/sizes/$(DESIGN).tcl
CELLS := sca_cell sr_cell pc_cell bank_bias sca_slice
BANK := build/xschem/bank
GENERATED := $(DESIGN) sca_leadin sca_leadout
DRAWN := sca_cell
RING_CELLS := sca_cell
PYTHON_EXE ?= python3

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --preinit 'set tutam_sizes $(SIZES); set tutam_bank $(BANK)' -o build/xschem
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

NETLISTS := $(CELLS:%=build/xschem/%.spice) $(GENERATED:%=build/xschem/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all sizes schematics layouts rings test signoff compare clean

all: sizes schematics layouts

sizes: $(SIZES)

schematics: $(NETLISTS) $(BANK)/$(DESIGN)_chain.spice

layouts: $(LAYOUTS)

# The tool netlists the schematics itself with trial sizes. They are not listed
# here, so that a planted schematic fault does not resize the cell.
build/sizes/%.tcl build/sizes/%.spice build/sizes/%.predictions &: spec/%.tcl tutam/tutam $(filter-out tutam/bank.tcl,$(wildcard tutam/*.tcl))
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
$(GENERATED:%=$(BANK)/%.sch) $(GENERATED:%=$(BANK)/%.sym) $(BANK)/$(DESIGN)_chain.spice &: $(SIZES) tutam/bank.tcl tutam/tutam
	tutam/tutam bank $(SIZES) -o $(BANK)

$(GENERATED:%=build/xschem/%.spice): build/xschem/%.spice: $(BANK)/%.sch $(BANK)/%.sym $(CELL_SOURCES) tutam/sizes.tcl $(SIZES)
	@mkdir -p build/xschem $(HOME)/.xschem
	tclsh tutam/check_sizes.tcl $< $(SIZES)
	$(XSCHEM) $<
	@test -s $@

build/gds/%.gds: layout/%.tcl tutam/sizes.tcl $(SIZES)
	@mkdir -p build/gds
	TUTAM_SIZES=$(SIZES) $(MAGIC) $< </dev/null > build/gds/$*.magic.log 2>&1 || { tail -20 build/gds/$*.magic.log; exit 1; }
	@test -s $@

# storage nodes inside their grounded p+ rings, on the drawn GDS
rings: $(LAYOUTS)
	@for cell in $(RING_CELLS); do \
	    echo "$$cell:"; $(PYTHON_EXE) layout/guard_ring.py build/gds/$$cell.gds $$cell || exit 1; \
	done

test: all
	bash tests/run

signoff: all
	signoff run signoff/tutam.toml

# predictions of the sizing beside the figures of the last sign-off
compare:
	tutam/tutam compare build/sizes/$(DESIGN).predictions build/signoff/tutam/spec/values.csv signoff/pending

clean:
	rm -rf build
