SIGNOFF_CONFIG := signoff/receiver.toml
CELLS := inv_pair
DRAW := bin/azuta azuta/azuta.tcl azuta/cells.tcl

PROCESSES := tt ff ss fs sf
TABLES := $(PROCESSES:%=build/gmid/%.csv) build/gmid/res.csv

.PHONY: all test tables layout signoff

all: signoff

test: tables
	tclsh tests/all.tcl

tables: $(TABLES)

$(TABLES) &: azuta/table.tcl bin/azuta
	tclsh bin/azuta table -out build/gmid $(PROCESSES)

layout: $(CELLS:%=build/gds/%.gds)

define cell_rule
build/gds/$(1).gds: cells/$(1)/$(1).tcl $(DRAW)
	tclsh bin/azuta cell $(1) -out build
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

signoff: tables layout
	signoff run $(SIGNOFF_CONFIG)
