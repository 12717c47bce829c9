ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds sky130A)
endif
SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# pip leaves nothing in the venv that is newer than pyproject.toml, so the
# rule touches its own mark once the install has finished
INSTALLED := $(VENV)/installed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CDLS := $(wildcard cells/*/*.cdl)
# a cell is built once its layout script exists; until then its schematic and
# order are checked on their own
LAYOUTS := $(wildcard cells/*/*.tcl)
CELLS := $(notdir $(basename $(LAYOUTS)))
LEFS := $(foreach c,$(CELLS),build/lef/$(c).lef)
ORDERS := $(foreach c,$(CDLS),build/order/$(notdir $(c:.cdl=.order)))
EXTRACTED := $(foreach c,$(CELLS),build/extracted/$(c).spice)
CHARACTERISED := build/char/done

.PHONY: all venv cells orders lib signoff pytest test lint clean
.DELETE_ON_ERROR:

all: cells

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-input -e .
	touch $@

# every cell must leave four of the six inner met1 tracks to the router, and
# licon.9 is checked here because neither sign-off deck judges poly contacts
# against psdm
cells: $(LEFS) $(INSTALLED)
	$(PYTHON) -m cellgen.tracks --least 4 $(foreach c,$(CELLS),--gds build/gds/$(c).gds $(c))
	$(PYTHON) -m cellgen.licon9 $(foreach c,$(CELLS),--gds build/gds/$(c).gds $(c))

# every schematic's networks are held to its function at switch level
orders: $(ORDERS)
	$(PYTHON) -m cellgen.network $(CDLS)

# one Magic process a cell, each in its own run folder
# Magic exits 0 after a Tcl error, so the old views go first and only a script
# that reaches stdcell::finish leaves new ones
build/lef/%.lef: cells/*/%.tcl cells/*/%.order cellgen/magic/stdcell.tcl
	@rm -f build/gds/$*.gds build/lef/$*.lef build/mag/$*.mag
	@mkdir -p build/run/$*
	cd build/run/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/gds/$*.gds || { tail -20 build/run/$*/magic.log; echo "$*: Magic wrote no GDS"; exit 1; }
	@test -s $@ || { tail -20 build/run/$*/magic.log; echo "$*: Magic wrote no LEF"; exit 1; }

# A cell's slots file is optional, so it is looked up once the stem is known.
# The cell's folder is a prerequisite as well, so that removing the file also
# rebuilds the order.
.SECONDEXPANSION:
build/order/%.order: cells/*/%.cdl $$(wildcard cells/*/$$*.slots) $$(dir $$(wildcard cells/*/$$*.cdl)) \
		cellgen/order.py $(INSTALLED)
	@mkdir -p build/order
	$(PYTHON) -m cellgen.order $< -o $@ $(addprefix --slots ,$(wildcard $(<:.cdl=.slots)))

# the characteriser simulates the very netlist that sign-off extracts, so that
# its arcs check compares like with like
build/extracted/%.spice: build/lef/%.lef cells/*/%.cdl signoff/ncl.toml
	signoff extract signoff/ncl.toml $*

# one ngspice session a cell and corner, as many side by side as there are cores
lib: $(CHARACTERISED)

$(CHARACTERISED): $(EXTRACTED) $(wildcard cells/*/*.lef) cells/functions.toml signoff/ncl.limits.toml \
		cellgen/characterise.py cellgen/liberty.py cellgen/spice.py cellgen/function.py $(INSTALLED)
	rm -rf build/char build/lib
	$(PYTHON) -m cellgen.characterise $(CELLS)
	touch $@

signoff: cells orders lib
	signoff run signoff/ncl.toml

pytest: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# each stage prints its time
define timed
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory $(1) || status=$$?; \
		echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

test:
	$(call timed,venv)
	$(call timed,cells)
	$(call timed,orders)
	$(call timed,lib)
	$(call timed,signoff)
	$(call timed,pytest)

lint: signoff

clean:
	rm -rf build
