# mk/layout.mk - norgen layout generation and sign-off (owner: layout).
# Included from the top Makefile, which defines BUILD.
#
#   make layout   generate every cell -> $(BUILD)/layout/<name>.{mag,gds,spice}
#   make drc      KLayout sign-off DRC (sky130A_mr.drc), 0 errors required
#   make lvs      magic extraction + netgen LVS against each generator netlist
#   make layout-badparam  bad generator parameters must fail, naming the parameter
#   make match    matching proof of every MATCH_ cell from its C-extracted netlist
#
# Cells: each primitive at its defaults and at one other size, plus the block.

BUILD      ?= build
# PDK_ROOT comes from the environment: no kit there means nokit, never a guess
PDK        ?= sky130A
LAYOUT_DIR := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
NORGEN_SRC := magic/gen_cell.tcl $(wildcard magic/norgen/*.tcl)

# name  -> generator and parameter dict
CELL_nswitch           := nswitch
PARAMS_nswitch         :=
CELL_nswitch_w5l1      := nswitch
PARAMS_nswitch_w5l1    := w 5 l 1
CELL_guardring         := guardring
PARAMS_guardring       :=
CELL_guardring_30x20   := guardring
PARAMS_guardring_30x20 := w 30 h 20
CELL_mimratio_hold     := mimratio
PARAMS_mimratio_hold   := w 11 l 11 caps {lp 4 ln 4} tops {lp rp ln rn} grid {2 4}
MATCH_mimratio_hold    := mimtops
CELL_mimarray          := mimarray
PARAMS_mimarray        :=
CELL_mimarray_3x3      := mimarray
PARAMS_mimarray_3x3    := w 8 l 8 caps {c1 c2} order {{c1 c2 c1} {c2 c1 c2} {c1 c2 c1}}
CELL_guardring_n       := guardring
PARAMS_guardring_n     := kind n net vdd
CELL_guardring_double  := guardring
PARAMS_guardring_double := kind double w 20 h 12
CELL_diffpair          := diffpair
PARAMS_diffpair        :=
MATCH_diffpair         := diffpair
CELL_diffpair_p_cc     := diffpair
PARAMS_diffpair_p_cc   := type p pattern cc nf 2 w 3 l 1
MATCH_diffpair_p_cc    := diffpair
CELL_diffpair_abab     := diffpair
PARAMS_diffpair_abab   := pattern ABAB nf 2 w 2 l 0.5
MATCH_diffpair_abab    := diffpair
CELL_mirror            := mirror
PARAMS_mirror          :=
MATCH_mirror           := mirror
CELL_mirror_p          := mirror
PARAMS_mirror_p        := type p w 4 l 1
MATCH_mirror_p         := mirror
CELL_mirror_221        := mirror
PARAMS_mirror_221      := ratios {2 2 1} w 3 l 1 wc 3 lc 0.5
MATCH_mirror_221       := mirror
CELL_mimratio_taps     := mimratio
PARAMS_mimratio_taps   := $(shell tclsh scripts/tap_caps.tcl)
MATCH_mimratio_taps    := mimratio
CELL_mimratio_1to32    := mimratio
PARAMS_mimratio_1to32  := w 4 l 4 caps {a 1 b 32}
MATCH_mimratio_1to32   := mimratio
CELL_clkbus            := clkbus
PARAMS_clkbus          :=
CELL_clkbus_m3         := clkbus
PARAMS_clkbus_m3       := n 8 len 120 w 0.3 pitch 1.4 layer m3 between 1 prefix ck
CELL_mirror_plain      := mirror
PARAMS_mirror_plain    := type p w 3 l 1 ratios {1 4 1} cascode 0 order {1 1 2 0 2 1 1} nd 0
CELL_mirror_orderc     := mirror
PARAMS_mirror_orderc   := w 2 l 2 wc 3 lc 1 ratios {1 1} order {0 1 1 0 1} orderc {0 1 0 1 1 0} nd 0
CELL_diffpair_nn       := diffpair
PARAMS_diffpair_nn     := type p pattern cc nf 4 w 2 l 1 nn 4
MATCH_diffpair_nn      := diffpair
CELL_mosgroup          := mosgroup
PARAMS_mosgroup        :=
CELL_mosgroup_sw       := mosgroup
PARAMS_mosgroup_sw     := body vss rows {{w 1 l 0.5 fingers {{ph2 op ct S5} {ph1 ct vcm S1} {ph1 vcm cn S2} {ph2 cn on S6}} gates_bottom ph2} {w 2 l 1 fingers {{vb vb vss B1} {vb vss vb B1}}}}
CELL_sample_branch     := sample_branch
PARAMS_sample_branch   :=
CELL_ota               := ota
PARAMS_ota             :=
CELL_adb               := adb
PARAMS_adb             :=

LAYOUT_CELLS := nswitch nswitch_w5l1 guardring guardring_30x20 guardring_n guardring_double \
                diffpair diffpair_p_cc diffpair_abab mirror mirror_p mirror_221 clkbus clkbus_m3 \
                mimratio_taps mimratio_1to32 mimratio_hold \
                mimarray mimarray_3x3 mirror_plain mirror_orderc diffpair_nn mosgroup mosgroup_sw \
                sample_branch ota adb
# cells with a matching proof from extraction (MATCH_<cell>: diffpair | mirror | mimratio)
MATCH_CELLS := $(foreach c,$(LAYOUT_CELLS),$(if $(MATCH_$(c)),$(c)))
# cells with a geometric layout check (spec/layout_checks.yaml)
CHECK_CELLS := $(shell sed -n 's/^  \([a-z0-9_]*\):$$/\1/p' spec/layout_checks.yaml)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout drc lvs match layout-check layout-badparam $(addprefix drc-,$(LAYOUT_CELLS)) $(addprefix lvs-,$(LAYOUT_CELLS))

layout: kit $(foreach c,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(c).gds)

# one magic run writes .mag, .gds and .spice; the .gds is the make target
$(LAYOUT_DIR)/mimratio_taps.gds: spec/interp_l2_design.yaml
# the OTA reads its device sizes from its schematic
$(LAYOUT_DIR)/ota.gds: xschem/ota_core.sch xschem/ota_cmfb.sch
# the delay block reads its sizes from its schematic (and the OTA's)
$(LAYOUT_DIR)/adb.gds: xschem/adb.sch xschem/ota_core.sch xschem/ota_cmfb.sch
$(LAYOUT_DIR)/%.gds: $(NORGEN_SRC)
	@scripts/with_kit.sh true
	@mkdir -p $(LAYOUT_DIR)
	NORGEN_CELL='$(CELL_$*)' NORGEN_NAME='$*' NORGEN_PARAMS='$(PARAMS_$*)' \
	NORGEN_OUT='$(LAYOUT_DIR)' magic -dnull -noconsole -rcfile $(MAGICRC) \
	    magic/gen_cell.tcl </dev/null >$(LAYOUT_DIR)/$*.gen.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/$*.gen.log; exit 1; }
	@grep -h "gen_cell:" $(LAYOUT_DIR)/$*.gen.log

$(LAYOUT_DIR)/%.spice $(LAYOUT_DIR)/%.mag: $(LAYOUT_DIR)/%.gds ;

# keep going over all cells, fail at the end if any missed
drc: kit $(foreach c,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(c).gds)
	@fail=0; for c in $(LAYOUT_CELLS); do \
	    scripts/drc_klayout.sh $(LAYOUT_DIR)/$$c.gds $(BUILD)/drc || fail=1; \
	done; exit $$fail

lvs: kit $(foreach c,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(c).gds)
	@fail=0; for c in $(LAYOUT_CELLS); do \
	    scripts/lvs_netgen.sh $(LAYOUT_DIR)/$$c.gds $$c $(LAYOUT_DIR)/$$c.spice $(BUILD)/lvs || fail=1; \
	done; exit $$fail

# matching proof (scripts/match_check.py): extracted C of A vs B, or mirror ratios
match: kit $(foreach c,$(MATCH_CELLS),$(LAYOUT_DIR)/$(c).gds)
	@fail=0; for c in $(MATCH_CELLS); do $(MAKE) -s match-$$c || fail=1; done; exit $$fail

match-%: $(LAYOUT_DIR)/%.gds
	$(VENV)/bin/python scripts/match_check.py $(MATCH_$*) $< $* $(LAYOUT_DIR)/$*.spice $(BUILD)/match/$* \
	    --params '$(PARAMS_$*)'

# geometric sign-off: clock-bus shield and guard rings (scripts/layout_check.py)
layout-check: kit $(foreach c,$(CHECK_CELLS),$(LAYOUT_DIR)/$(c).gds)
	@fail=0; for c in $(CHECK_CELLS); do $(MAKE) -s check-$$c || fail=1; done; exit $$fail

check-%: $(LAYOUT_DIR)/%.gds
	$(PYTHON_EXE) scripts/layout_check.py $< $*

drc-%: $(LAYOUT_DIR)/%.gds
	scripts/drc_klayout.sh $< $(BUILD)/drc

lvs-%: $(LAYOUT_DIR)/%.gds
	scripts/lvs_netgen.sh $< $* $(LAYOUT_DIR)/$*.spice $(BUILD)/lvs

# What magic's extraction adds to one MiM unit of a block's size for its own
# top-plate strip (docs/FINDINGS.md F3); the extracted Cs rows are reported
# raw and corrected. One measure per laid-out block (its unit size).
.PHONY: mim-strip
mim-strip: kit $(foreach b,$(LAID_OUT),$(BUILD)/mimstrip/$(b)/mim_strip.json)
	@cat $(foreach b,$(LAID_OUT),$(BUILD)/mimstrip/$(b)/mim_strip.json)
$(BUILD)/mimstrip/%/mim_strip.json: magic/mim_strip_cap.tcl $(LAYOUT_DIR)/%.gds
	@scripts/with_kit.sh true
	BUILD=$(BUILD) LAYOUT_DIR=$(LAYOUT_DIR) scripts/mim_strip.sh $*

# Bad parameters must stop the generator with rc!=0 and name the parameter.
# cases: tests/cases/bad_params.txt (cell|params|expected error text)
BADPARAM_CASES := tests/cases/bad_params.txt
layout-badparam: kit
	@scripts/with_kit.sh true
	@grep -v '^#' $(BADPARAM_CASES) | grep . | \
	while IFS='|' read -r cell params want; do \
	    err=$$(NORGEN_CELL=$$cell NORGEN_NAME=bad NORGEN_PARAMS="$$params" NORGEN_OUT=$(BUILD)/badparam \
	        magic -dnull -noconsole -rcfile $(MAGICRC) magic/gen_cell.tcl </dev/null 2>&1 >/dev/null); rc=$$?; \
	    if [ $$rc -ne 0 ] && echo "$$err" | grep -qF "$$want"; then echo "ok   $$cell {$$params}: $$err"; \
	    else echo "FAIL $$cell {$$params}: rc=$$rc $$err"; exit 1; fi; \
	done
