# tulip-pixel build and checks

CELLS    := csa bias shaper tdac disc injsw
CONFIG   := signoff/tulip_pixel.toml
CROSS    := crossings/crossings.toml
BENCH    ?= hits_tt
CORNER   ?= tt_027C_1v80
BUILD    := build
XHOME    := $(abspath $(BUILD)/xschem-home)

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
COSIM    := $(BUILD)/cosim/tulip_cal_cosim.vvp

.PHONY: all netlist cosim hits sim test check crossings tools clean
.DELETE_ON_ERROR:

all: netlist cosim

# Stop early on a missing kit or tool
tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: no sky130A under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@for tool in xschem ngspice iverilog vvp signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

netlist: $(NETLISTS)

# Netlist one leaf cell with the kit's xschemrc
$(BUILD)/netlist/%.spice: xschem/%.sch | tools
	@mkdir -p $(@D) $(XHOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XHOME) xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $*.spice $< >$(BUILD)/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no .subckt $* (see $(BUILD)/netlist/$*.log)"; rm -f $@; exit 1; }

cosim: $(COSIM)

# Compile the controller for ngspice's d_cosim
$(COSIM): rtl/tulip_cal.sv benches/cosim/tulip_cal_cosim.sv | tools
	@mkdir -p $(@D)
	@echo "iverilog tulip_cal_cosim"
	@iverilog -g2012 -Wall -Wno-timescale -s tulip_cal_cosim -o $@ benches/cosim/tulip_cal_cosim.sv rtl/tulip_cal.sv

# Show the main job at typical
hits: netlist cosim
	signoff sim $(CONFIG) hits_tt --corner tt_027C_1v80
	@grep -h -E '^(cinj_ff|injection|zero-charge|sensor pulse)' $(BUILD)/signoff/tulip_pixel.sim.hits_tt/spec/hits_tt/tt_027C_1v80/run.log

# Run one bench at one corner
sim: netlist cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the project's own tests
test: netlist cosim
	@bash tests/run

# Run what CI runs
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Run each block's shortest bench at the crossings, outside CI, two simulations at a time
crossings: netlist
	@status=0; signoff run $(CROSS) -j 2 || status=$$?; \
	echo; cat $(BUILD)/signoff/crossings/spec/table.md; exit $$status

clean:
	rm -rf $(BUILD)
