SIGNOFF_CONFIG := signoff/receiver.toml
CELLS := inv_pair switch_p switch_n finger_endcap inv_pair_row3 switch_p_row3 switch_n_row3 finger_row res_seg comp_half
DRAW := bin/azuta azuta/azuta.tcl azuta/cells.tcl cells/finger.tcl

PROCESSES := tt ff ss fs sf
TABLES := $(PROCESSES:%=build/gmid/%.csv) build/gmid/res.csv

SIZING := build/sizing.tcl build/sizing.md
TOOL := bin/azuta $(wildcard azuta/*.tcl)

.PHONY: all test tables size netlist study crossings layout signoff
.DELETE_ON_ERROR:

all: signoff

test: tables build/spec.json netlist
	tclsh tests/all.tcl

tables: $(TABLES)

$(TABLES) &: azuta/table.tcl cells/inv_pair/inv_pair.spice bin/azuta
	tclsh bin/azuta table -out build/gmid $(PROCESSES)

build/spec.json: signoff/receiver.limits.toml bin/spec_json.py
	python3 bin/spec_json.py $< $@

size: $(SIZING)

$(SIZING) &: build/spec.json $(TABLES) $(TOOL) benches/ac.sp $(wildcard cells/*/*.spice)
	tclsh bin/azuta size -spec build/spec.json -tables build/gmid -out build

NETLISTS := build/netlist/tia.spice build/netlist/comparator.spice build/netlist/rx_top.spice build/netlist/vq_reference.spice

netlist: $(NETLISTS)

$(NETLISTS) &: $(SIZING) $(TOOL)
	tclsh bin/azuta netlist -sizing build/sizing.tcl -out build/netlist

STUDY_CORNERS := tt ss_hot_low ss_hot_low_rlow ff_cold_high

study: $(SIZING)
	tclsh bin/azuta study -sizing build/sizing.tcl -out build/study $(STUDY_CORNERS)
	tclsh bin/azuta study -sizing build/sizing.tcl -resistors low -out build/study_low $(STUDY_CORNERS)

crossings: $(SIZING)
	tclsh bin/azuta crossings -sizing build/sizing.tcl -tables build/gmid -out build/crossings

layout: $(CELLS:%=build/gds/%.gds) build/gds/res_seg_row3.gds build/gds/comparator_pair.gds

define cell_rule
build/gds/$(1).gds: $(wildcard cells/*/$(1).tcl) $(DRAW)
	tclsh bin/azuta cell $(1) -out build
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

build/gds/res_seg_row3.gds: cells/res_seg/res_seg_row3.tcl build/gds/res_seg.gds $(DRAW)
	tclsh bin/azuta cell res_seg_row3 -out build

RING_STRIPS := ring_strip_p ring_strip_n
RING_TESTS := ring_strip_p_row3 ring_strip_n_row3 ring_n_test ring_p_inv ring_p_inv_flip

layout: $(RING_STRIPS:%=build/gds/%.gds) $(RING_TESTS:%=build/gds/%.gds)

$(RING_STRIPS:%=build/gds/%.gds): build/gds/%.gds: cells/ring_strip/ring_strip.tcl $(DRAW)
	tclsh bin/azuta cell $* -out build

$(RING_TESTS:%=build/gds/%.gds): build/gds/%.gds: cells/ring_strip/ring_test.tcl $(RING_STRIPS:%=build/gds/%.gds) build/gds/inv_pair.gds $(DRAW)
	tclsh bin/azuta cell $* -out build

SERPENTINE := res_seg_end serpentine
PAIRS := finger_serpentine_side finger_serpentine_side_flip finger_serpentine_stack finger_serpentine_stack_flip \
	ring_p_serpentine ring_p_serpentine_flip ring_p_finger_row ring_p_finger_row_flip

layout: $(SERPENTINE:%=build/gds/%.gds) $(PAIRS:%=build/gds/%.gds)

build/gds/res_seg_end.gds: build/gds/res_seg.gds
build/gds/serpentine.gds: build/gds/res_seg.gds build/gds/res_seg_end.gds
$(SERPENTINE:%=build/gds/%.gds): build/gds/%.gds: cells/res_seg/serpentine.tcl $(DRAW)
	tclsh bin/azuta cell $* -out build

$(PAIRS:%=build/gds/%.gds): build/gds/%.gds: cells/pairs/pairs.tcl build/gds/finger_row.gds build/gds/serpentine.gds build/gds/ring_strip_p.gds $(DRAW)
	tclsh bin/azuta cell $* -out build

build/gds/comparator_pair.gds: cells/comp_half/comparator_pair.spice cells/comp_half/comparator_pair.tcl cells/comp_half/comp_half.tcl cells/comp_half/comp_half.spice $(DRAW)
	tclsh bin/azuta place $< -out build

signoff: netlist layout
	signoff run $(SIGNOFF_CONFIG)
