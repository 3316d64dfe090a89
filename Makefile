# lamcaldac build and test

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt_025C_1v80
CONFIG := signoff/lamcaldac.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/lamcaldac_ctrl.sv
COSIM := build/cosim/lamcaldac_cosim.vvp

.PHONY: all build netlists cosim stimuli sim signoff test pytest logic clean

# Build everything, then run the whole macro at the typical corner
all: build
	signoff sim $(CONFIG) tran --corner tt_025C_1v80

build: netlists cosim stimuli

netlists: $(NETLISTS)

# Netlist one leaf cell from its schematic
build/xschem/%.spice: xschem/%.sch
	@command -v xschem >/dev/null || { echo "error: xschem not found"; exit 1; }
	@test -f $(XSCHEMRC) || { echo "error: no xschemrc under PDK_ROOT"; exit 1; }
	@mkdir -p build/xschem "$$HOME/.xschem"
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; exit 1; }
	@grep -q "^\*\*\.subckt $* " $@ || { echo "error: $@ has no subcircuit $*"; exit 1; }
	@# xschem joins the bits of a bus port with commas, which ngspice reads as one node
	@sed -i '/^\*\*\.subckt /,/^[^*]/{/^\*\*\.subckt \|^\*+/s/,/ /g}' $@

cosim: $(COSIM)

# Compile the controller for ngspice's d_cosim
$(COSIM): rtl/lamcaldac_cosim.sv $(RTL)
	@command -v iverilog >/dev/null || { echo "error: iverilog not found"; exit 1; }
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/lamcaldac_cosim.sv $(RTL)

stimuli:
	@mkdir -p build/stimuli
	$(PYTHON) benches/stimulus.py build/stimuli

# Run the controller bench; a failing case fails the build unless it is a listed miss
logic: build/tb/ctrl_tb.vvp
	vvp -n build/tb/ctrl_tb.vvp | tee build/tb/ctrl_tb.log || true
	@grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' build/tb/ctrl_tb.log || { echo "error: the controller bench did not finish"; exit 1; }
	@sed -n 's/^  FAIL at [0-9.]*[a-z]*: //p' build/tb/ctrl_tb.log | sort -u > build/tb/ctrl_misses.txt
	@if comm -23 build/tb/ctrl_misses.txt <(grep -v "^#" tests/cases/ctrl_known_misses.txt | sort -u) | grep .; then \
	  echo "error: the controller bench failed the cases above, which are not listed misses"; exit 1; fi

# Compile the controller's self-checking bench
build/tb/ctrl_tb.vvp: tb/ctrl_tb.sv $(RTL)
	@mkdir -p build/tb
	iverilog -g2012 -o $@ tb/ctrl_tb.sv $(RTL)

pytest:
	$(PYTHON) -m pytest -q tests

sim: build
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name CORNER=corner"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

# Everything that CI runs
test: build pytest logic
	signoff run $(CONFIG)
	@echo "pending items:"; cat signoff/pending

clean:
	rm -rf build
