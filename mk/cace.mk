# mk/cace.mk - CACE characterisation and schematic netlists of every block
# of mk/blocks.mk. Included from the top Makefile, which defines BUILD.
#
#   make netlist-schematic              LVS netlist of every block -> $(BUILD)/netlist/schematic/<block>.spice
#   make cace-<source> [MODE=ci]        every block whose spec runs on <source> (schematic, pex, rcx)
#   make cace-<block>-<source> [MODE=ci]  one block on one source
#   make corners                        measured corner report -> $(BUILD)/corners/report.json
# CACE_JOBS (parallel ngspice runs) defaults to min(6, nproc) (a CI-form bench has six corners: one batch); CACE_PARAMS='settling ktc' runs a subset
# (rows not run are exported as pass=false); CACE_COND overrides a condition (planted faults).
# Results: $(BUILD)/results/<block>.<source>.json; runs in $(BUILD)/cace/<block>/runs/<source>.
# A spec failure still exports, then the target fails. rcx runs only the rows the block's
# spec names (rcx_params).

BUILD        ?= build
VENV         ?= $(BUILD)/venv
MODE         ?= full
CACE_VERSION ?= 2.13.0
CACE_JOBS    ?= $(shell n=$$(nproc 2>/dev/null || echo 2); [ $$n -gt 6 ] && n=6; echo $$n)
# PDK_ROOT comes from the environment (no kit there: nokit)
PDK          ?= sky130A
LAYOUT_DIR   ?= $(BUILD)/layout
CACE_PARAMS  ?=
export PDK

CACE_BIN := $(VENV)/bin/cace

# the Python packages the project imports, pinned; the stamp names them so a
# changed pin re-installs
PY_REQS      := cace==$(CACE_VERSION) scipy==1.17.1
VENV_STAMP   := $(VENV)/.reqs-$(subst ==,-,$(subst $(eval) ,_,$(PY_REQS)))

.PHONY: netlist-schematic cace-venv corners cace-schematic cace-pex cace-rcx

cace-venv: $(CACE_BIN)

$(CACE_BIN): $(VENV_STAMP)
$(VENV_STAMP):
	[ -x $(VENV)/bin/python ] || python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PY_REQS)
	rm -f $(VENV)/.reqs-* && touch $@

# LVS form (lvs_format of the kit symbols), top level as .subckt
netlist-schematic: $(foreach b,$(BLOCKS),$(BUILD)/netlist/schematic/$(b).spice)

$(BUILD)/netlist/schematic/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | kit
	mkdir -p $(dir $@)
	cd xschem && xschem -n -s -q -x -r --rcfile ./xschemrc \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist-schematic: no .subckt $* in $@" >&2; exit 1; }

# Measured ranking of the kit's corner files (slowest/fastest per device);
# the benches' corner lists are built from it (spec/<block>.yaml benches)
CORNER_REPORT := $(BUILD)/corners/report.json
corners: kit $(CACE_BIN)
	$(VENV)/bin/python scripts/corners.py report spec/corners.yaml $(CORNER_REPORT)

$(CORNER_REPORT): spec/corners.yaml spec/interp_l2_design.yaml scripts/corners.py | $(CACE_BIN)
	@scripts/with_kit.sh true
	$(VENV)/bin/python scripts/corners.py report spec/corners.yaml $@

cace-schematic cace-pex cace-rcx: cace-%: kit $(CACE_BIN)
	@fail=0; for b in $(BLOCKS); do \
	    case " $$(tclsh scripts/spec_get.tcl $$b sources) $$(tclsh scripts/spec_get.tcl $$b rcx_params 2>/dev/null | grep -q . && echo rcx) " in \
	        *" $* "*) $(MAKE) -s cace-$$b-$* MODE=$(MODE) || fail=1 ;; esac; \
	done; exit $$fail

# one block on one source; the layout sources need the block's layout and the MiM strip measure
cace-%: kit $(CACE_BIN) $(CORNER_REPORT)
	@b=$$(echo '$*' | sed 's/-[a-z]*$$//'); s=$$(echo '$*' | sed 's/.*-//'); \
	if [ "$$s" != schematic ]; then $(MAKE) -s $(LAYOUT_DIR)/$$b.gds || exit 1; fi; \
	params='$(CACE_PARAMS)'; \
	if [ "$$s" = rcx ] && [ -z "$$params" ]; then params=$$(tclsh scripts/spec_get.tcl $$b rcx_params); fi; \
	BUILD=$(BUILD) VENV=$(VENV) CACE_JOBS=$(CACE_JOBS) LAYOUT_DIR=$(LAYOUT_DIR) \
	  CACE_PARAMS="$$params" scripts/cace_run.sh $$b $$s $(MODE)
