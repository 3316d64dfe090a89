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

.PHONY: all build netlists cosim stimuli sim seeds signoff test pytest logic clean datasheet

# Build everything, then run the whole macro at the typical corner
all: build
	signoff sim $(CONFIG) tran --corner tt_025C_1v80

build: netlists cosim stimuli layout build/spice/lamcaldac_on_supply.sp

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

# Macro top with its drivers on vccd, for the start-up bench
build/spice/lamcaldac_on_supply.sp: spice/lamcaldac.sp benches/supply_drivers.py
	$(PYTHON) benches/supply_drivers.py $< $@

stimuli:
	@mkdir -p build/stimuli
	$(PYTHON) benches/stimulus.py build/stimuli

.PHONY: layout
layout: build/layout/unit_array.gds

# Draw the unit array in Magic and keep only a layout that its own DRC passed
build/layout/unit_array.gds: layout/unit_array.tcl
	@command -v magic >/dev/null || { echo "error: magic not found"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	@echo "drawing unit_array"
	@LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null >build/layout/unit_array.log 2>&1 || true
	@grep -E '^(unit centroids|  unit [0-9]+:|drawing|magic drc errors|wrote)' build/layout/unit_array.log || true
	@grep -q '^magic drc errors: 0$$' build/layout/unit_array.log && test -s $@ \
	  || { echo "error: the unit array was not drawn cleanly, see build/layout/unit_array.log"; rm -f $@; exit 1; }

# Run the controller bench and fail on its watchdog, an error from vvp, a
# missing summary or a failing case that is not a listed miss
LOGIC_DIR ?= build/tb

logic:
	@PYTHON=$(PYTHON) bash tb/run_logic.sh $(LOGIC_DIR)
	@! grep -q 'stopped by its watchdog' $(LOGIC_DIR)/ctrl_tb.log || { echo "error: the controller bench was stopped by its watchdog"; exit 1; }
	@status=$$(cat $(LOGIC_DIR)/ctrl_tb.status); test "$$status" = 0 || { echo "error: vvp exited with status $$status"; exit 1; }
	@failed=$$(sed -nE 's/^[0-9]+ passed, ([0-9]+) failed$$/\1/p' $(LOGIC_DIR)/ctrl_tb.log | tail -n 1); \
	  described=$$(grep -cE '^ *FAIL at ' $(LOGIC_DIR)/ctrl_tb.log); \
	  test "$$failed" = "$$described" || { echo "error: the controller bench counted $$failed failures and described $$described"; exit 1; }
	@sed -nE 's/^ *FAIL at [^:]*: //p' $(LOGIC_DIR)/ctrl_tb.log | LC_ALL=C sort -u > $(LOGIC_DIR)/ctrl_misses.txt
	@grep -Ev '^(#|$$)' tests/cases/ctrl_known_misses.txt | LC_ALL=C sort -u > $(LOGIC_DIR)/ctrl_listed.txt
	@if LC_ALL=C comm -23 $(LOGIC_DIR)/ctrl_misses.txt $(LOGIC_DIR)/ctrl_listed.txt | grep .; then \
	  echo "error: the controller bench failed the cases above, which are not listed misses"; exit 1; fi
	@echo "controller bench finished with $$(wc -l < $(LOGIC_DIR)/ctrl_misses.txt) listed misses"

pytest:
	$(PYTHON) -m pytest -q tests

sim: build
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name CORNER=corner"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Ten mismatch seeds outside CI; the results are recorded in doc/design_notes.rst
seeds: build
	signoff sim $(CONFIG) mismatch calibrate --corner tt_025C_1v80 --samples 10 --out build/seeds/tt
	signoff sim $(CONFIG) mismatch --corner ss_n40C_1v62 --samples 10 --out build/seeds/ss

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/unit_array.toml

# Everything that CI runs
test: build pytest logic
	signoff run signoff/unit_array.toml
	signoff run $(CONFIG)
	@echo "pending items:"; cat signoff/pending

# Datasheet table and plots from a finished run, with no simulation
RUN ?= build/signoff
RUN_NAME ?= $(error give RUN_NAME, for example RUN_NAME="CI run of commit abc1234")
MODEL_RUN ?= $(RUN)
MODEL_NAME ?= $(RUN_NAME)

datasheet:
	@mkdir -p build/datasheet
	$(PYTHON) doc/datasheet_table.py "$(RUN_NAME)" $(RUN) $(if $(filter-out $(RUN),$(MODEL_RUN)),--also $(MODEL_RUN) "$(MODEL_NAME)") > build/datasheet/results.md
	@echo "wrote build/datasheet/results.md, to be pasted into doc/datasheet.md"
	$(PYTHON) doc/plots.py --run $(RUN) --name "$(RUN_NAME)" $(if $(MODEL_RUN),--model-run $(MODEL_RUN) --model-name "$(MODEL_NAME)")

clean:
	rm -rf build
