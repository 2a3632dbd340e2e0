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
LAYOUT   := $(BUILD)/layout/csa.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist cosim layout picture hits sim test check crossings tools clean
.DELETE_ON_ERROR:

all: netlist cosim layout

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

layout: $(LAYOUT)

# Draw the charge amplifier core with the kit's Magic
$(LAYOUT): layout/csa.tcl | tools
	@command -v magic >/dev/null || { echo "error: magic is not on PATH"; exit 1; }
	@mkdir -p $(@D)
	@echo "magic csa"
	@CSA_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl </dev/null >$(BUILD)/layout/csa.log 2>&1
	@if grep -q '^Error' $(BUILD)/layout/csa.log || [ ! -s $@ ]; then \
	  echo "error: the layout of csa failed (see $(BUILD)/layout/csa.log)"; rm -f $@; exit 1; fi

# Redraw the layout picture in doc/
picture: $(LAYOUT)
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH"; exit 1; }
	klayout -zz -r layout/csa_png.py -rd gds=$(LAYOUT) -rd png=doc/csa_layout.png

# Show the main job at typical
hits: netlist cosim layout
	signoff sim $(CONFIG) hits_tt --corner tt_027C_1v80
	@grep -h -E '^(cinj_ff|injection|zero-charge|sensor pulse)' $(BUILD)/signoff/tulip_pixel.sim.hits_tt/spec/hits_tt/tt_027C_1v80/run.log

# Run one bench at one corner
sim: netlist cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the project's own tests
test: netlist cosim
	@bash tests/run

# Run what CI runs: the channel, then the drawn core
check: test layout
	@status=0; for config in $(CONFIG) signoff/csa.toml; do signoff run $$config || status=$$?; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Run each block's shortest bench at the crossings, outside CI, two simulations at a time
crossings: netlist
	@status=0; signoff run $(CROSS) -j 2 || status=$$?; \
	echo; cat $(BUILD)/signoff/crossings/spec/table.md; exit $$status

clean:
	rm -rf $(BUILD)
