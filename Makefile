SIGNOFF_CONFIG := signoff/receiver.toml
CELLS := inv_pair
DRAW := bin/azuta azuta/azuta.tcl azuta/cells.tcl

.PHONY: all test layout signoff

all: signoff

test:
	tclsh tests/all.tcl

layout: $(CELLS:%=build/gds/%.gds)

define cell_rule
build/gds/$(1).gds: cells/$(1)/$(1).tcl $(DRAW)
	tclsh bin/azuta cell $(1) -out build
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

signoff: layout
	signoff run $(SIGNOFF_CONFIG)
