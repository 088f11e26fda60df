BUILD ?= build
RTL := $(abspath rtl)
COSIM := $(BUILD)/cosim

.PHONY: all rtl layout merged model netlists test logic calibrate flow signoff datasheet search-record clean

LAYOUT_CELLS := trim_dac input_pairs summing
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: rtl layout merged model

rtl: $(BUILD)/cal_search_cosim.so

# vlnggen names its outputs after the first argument that ends in .v, so the
# wrapper is passed through a link with that extension
$(BUILD)/cal_search_cosim.so: $(RTL)/cal_search_cosim.sv $(RTL)/cal_search.sv
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s $(RTL)/cal_search_cosim.sv $(COSIM)/cal_search_cosim.v
	cd $(COSIM) && ngspice -b vlnggen -- --top-module cal_search_cosim -Wall \
		$(RTL)/cal_search.sv cal_search_cosim.v
	cp $(COSIM)/cal_search_cosim.so $@

model: $(BUILD)/caeladr.osdi

$(BUILD)/caeladr.osdi: model/caeladr.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

# each script writes its own build/layout/CELL.gds. Magic exits 0 even when
# the script stops on an error, so the GDS itself is the proof of a good run.
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) $< </dev/null
	test -s $@

merged: $(LAYOUT_CELLS:%=$(BUILD)/merged/%.spice)

# Magic's extraction of a drawn block with its parallel fingers merged, which
# the configurations simulate in place of the finger-by-finger netlist
$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds ip/%.spice signoff/%.toml tools/merge_fingers.tcl
	mkdir -p $(BUILD)/merged
	rm -f $@
	signoff extract -D merged= --out $(BUILD)/extract/$* --to $(BUILD)/extracted signoff/$*.toml $*
	tclsh tools/merge_fingers.tcl $(BUILD)/extracted/$*.spice $@

netlists:
	tclsh tools/trim_dac.tcl

test: rtl
	tclsh tests/all.tcl

logic:
	verilator --lint-only -Wall rtl/cal_search.sv
	tclsh benches/logic.tcl

calibrate: rtl layout merged
	signoff sim signoff/caeladr.toml calibrate --corner tt --samples 0

flow:
	tclsh flow/run.tcl

signoff: rtl layout merged model
	signoff run signoff/caeladr.toml

# after a sign-off run of every configuration, with RUN naming that run in the documents
datasheet:
	tclsh tcl/budget.tcl $(BUILD)/signoff doc/error_budget.md $(if $(RUN),"$(RUN)")
	tclsh tcl/datasheet.tcl $(BUILD)/signoff doc $(if $(RUN),"$(RUN)")

# calibrations of the model over the untrimmed spread of the last sign-off run
search-record: rtl
	tclsh benches/search_record.tcl $(BUILD)/signoff/caeladr doc/search_record.md 250 $(if $(RUN),"$(RUN)")

clean:
	rm -rf $(COSIM) $(BUILD)/cal_search_cosim.so $(BUILD)/tests $(BUILD)/layout $(BUILD)/extract $(BUILD)/extracted $(BUILD)/merged $(BUILD)/logic $(BUILD)/flow $(BUILD)/caeladr.osdi $(BUILD)/search_record $(BUILD)/doc
