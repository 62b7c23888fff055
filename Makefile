# north-pulse build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
# Append a recipe's processor time (its shell and every child) for doc/run_time.py.
# times must run in the recipe's own shell: a subshell starts its count at zero.
TIMES_FILE := $(abspath $(BUILD))/logs/processor-time.txt
TIMED = ; status=$$?; mkdir -p $(dir $(TIMES_FILE)); { echo "$@"; times; } >> $(TIMES_FILE); exit $$status
CELLS := $(basename $(notdir $(wildcard sch/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))
COSIM := $(BUILD)/cosim/pwm_gen_cosim.so
CONFIG := signoff/northpulse.toml

.PHONY: all netlist cosim typ test signoff check setup clean corners mismatch layout layout-picture \
	trim sndr datasheet trim-transistors pwm-bench pwm-reset pwm-flow schematic-pictures

all: netlist cosim

# Python packages the measurements and tests import
setup: $(BUILD)/.setup
$(BUILD)/.setup: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# Netlist each leaf cell as a subcircuit
netlist: $(NETLISTS)
$(BUILD)/netlist/%.spice: sch/%.sch
	@mkdir -p $(BUILD)/netlist "$${HOME:-/tmp}/.xschem"
	cd sch && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(abspath $(BUILD)/netlist) $*.sch $(TIMED)
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no subcircuit $*"; exit 1; }

# Pictures of int1 and the comparator for the datasheet, outside CI
# xschem draws even its PNG export in a window, so it runs under xvfb-run. An error dialog
# would wait for a click forever, hence the time-out.
PICTURES := int1:6000:2900 comparator:2400:1150
schematic-pictures:
	@mkdir -p $(BUILD)/pictures "$${HOME:-/tmp}/.xschem"
	@for picture in $(PICTURES); do \
	    cell=$${picture%%:*}; size=$${picture#*:}; png=$(abspath doc)/$${cell}_schematic.png; \
	    echo "drawing $$png from sch/$$cell.sch"; rm -f $$png; \
	    printf 'xschem zoom_full\nxschem print png %s %s %s\nexit 0\n' $$png $${size%%:*} $${size#*:} \
	        > $(BUILD)/pictures/$$cell.tcl; \
	    (cd sch && timeout 300 xvfb-run -a xschem --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	        --script $(abspath $(BUILD))/pictures/$$cell.tcl $$cell.sch < /dev/null) || exit 1; \
	    test -s $$png || { echo "xschem wrote no picture of $$cell"; exit 1; }; \
	done

# Build the PWM generator for d_cosim
cosim: $(COSIM)
$(COSIM): rtl/pwm_gen.sv rtl/pwm_gen_cosim.sv
	@mkdir -p $(BUILD)/cosim
	rm -rf $(BUILD)/cosim/_obj_dir $(BUILD)/cosim/.so
	cd $(BUILD)/cosim && POSIXLY_CORRECT=1 ngspice vlnggen --top-module pwm_gen_cosim \
	    $(abspath rtl/pwm_gen_cosim.sv) $(abspath rtl/pwm_gen.sv) > vlnggen.log 2>&1 $(TIMED)
	@# vlnggen names its library after a .v file, so .sv sources leave it as '.so'
	@test -s $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

# Check pwm_gen against its reference model in Icarus
pwm-bench:
	verif/run.sh pwm_bench

# Check that pwm_gen leaves no unknown output from reset on
pwm-reset:
	verif/run.sh pwm_reset

# Synthesise, place and route pwm_gen, then time it at the slow and fast corners
pwm-flow:
	flow/pwm_flow.sh

# Draw int1 from the kit's PCells and cells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz
$(BUILD)/layout/int1.gds: layout/int1.py
	@mkdir -p $(BUILD)/layout
	$(KLAYOUT) -r layout/int1.py

# Extract int1 and merge its parallel fingers and MIM units for simulation
$(BUILD)/layout/int1.pex.spice: $(BUILD)/layout/int1.gds layout/reduce.py $(NETLISTS)
	signoff extract signoff/int1.toml int1 -D extracted=
	$(PYTHON) layout/reduce.py $(BUILD)/extracted/int1.spice $@

# DRC, LVS, extraction and the extracted settling of int1
layout: netlist $(BUILD)/layout/int1.pex.spice
	signoff run signoff/int1.toml

# Picture of the drawn int1 for the documents
layout-picture: $(BUILD)/layout/int1.gds
	$(KLAYOUT) -r layout/snapshot.py

# The sign-off configurations read the drawn int1 and its reduced extraction
signoff: $(BUILD)/layout/int1.gds $(BUILD)/layout/int1.pex.spice

# Run the modulator at typical
typ: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	signoff sim $(CONFIG) mod_typ --corner tt

# Production trim on the model at typical, from block runs at 1.2 V and 27 C, then its fit
trim: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	rm -rf $(BUILD)/trim
	signoff sim $(CONFIG) model_trim --corner tt --at vdd=1.2 --at temp=27 --samples 0 --out $(BUILD)/trim
	PYTHONPATH=python $(PYTHON) -m northpulse.fit $(BUILD)/trim/spec/model_trim/tt*/trim_ramp.txt

# Peak SNDR of the model at one corner (CORNER = tt, ss or ff)
CORNER ?= ss
SNDR_CORNER := $(or $(filter tt,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot),$(CORNER))
sndr: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	rm -rf $(BUILD)/sndr
	signoff sim $(CONFIG) model_sndr --corner $(SNDR_CORNER) --out $(BUILD)/sndr

# Runs behind the datasheet's plots, outside CI, then the plots themselves
DATASHEET := $(BUILD)/datasheet
datasheet: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	rm -rf $(DATASHEET)
	signoff sim $(CONFIG) model_trim --corner tt,ss_cold,ff_hot --samples 0 -j 4 --out $(DATASHEET)/trim
	@# signoff sim exits 1 on the sndr row, which is on the open list; a run that printed no
	@# figure leaves the plots without their data, and doc/plots.py then fails
	-signoff sim $(CONFIG) model_sndr --corner tt --out $(DATASHEET)/extracted
	-signoff sim $(CONFIG) model_sndr --corner tt --schematic --out $(DATASHEET)/schematic
	-signoff sim $(CONFIG) model_sndr --corner ss_cold --out $(DATASHEET)/sndr
	$(PYTHON) doc/plots.py $(DATASHEET)

# Every bench at the three corners and the crossings, outside CI (REDUCED=1 for a short set)
corners: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	$(PYTHON) corners/run.py corners $(if $(REDUCED),--reduced) $(if $(ONLY),--only $(ONLY))

# Block benches and int1's charge balance under mismatch, outside CI
mismatch: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	$(PYTHON) corners/run.py mismatch $(if $(REDUCED),--reduced) $(if $(ONLY),--only $(ONLY))

# Production trim procedure on transistors at tt, outside CI (RAMP_WORKERS, TRIM_CODE)
trim-transistors: setup netlist cosim $(BUILD)/layout/int1.pex.spice
	signoff sim corners/corners.toml trim_ramp --corner tt --out $(BUILD)/trim-transistors

# Unit tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q tests $(TIMED)

# Whole sign-off on every configuration side by side, then the open items
# Each run's printout is kept in build/logs and shown whole once that run ends.
signoff: setup netlist cosim
	@mkdir -p $(BUILD)/logs; status=0; runs=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, printout in $(BUILD)/logs/$$name.log"; \
	    signoff run $$config > $(BUILD)/logs/$$name.log 2>&1 & \
	    runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	    code=0; wait $${run%%:*} || code=$$?; \
	    echo "== signoff run signoff/$${run#*:}.toml, exit status $$code"; \
	    cat $(BUILD)/logs/$${run#*:}.log; \
	    [ $$code -eq 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Tests, then the whole sign-off
check: test signoff

clean:
	rm -rf $(BUILD) spec
