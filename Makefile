# anklet-tia build
#
# make            netlists of the xschem cells
# make test       tcltest suite of the measurement scripts
# make tran       netlists and the drawn core, then the whole-IP transient at tt
# make review     block benches of the design review at every corner
# make crossings  every row at the five crossings, outside CI (about 12 minutes on 8 cores)
# make signoff    the drawn core, then signoff run on signoff/tia.toml (about 21 minutes on 8 cores)
# make layout     the drawn core, build/layout/tia_opamp.gds and .mag
# make rules      LU.b and wide-metal spacing measured on the drawn core
# make extracted  after make signoff: the rows' benches simulated the extracted core
# make logic      kit cells and the model for the control's bench
# make ctl-check  spice/tia_ctl.spice against a fresh synthesis of rtl/tia_ctl.sv
# make ctl-sdf    benches/logic/tia_ctl.sdf, the logic bench's cell delays, from that synthesis
# make flow       the control through the stock OpenROAD flow, with its timing at both corners
# make model      the Verilog-A model, build/model/tia_amp.osdi
# make model-compare  the model against the transistors on every figure, at every corner
# make datasheet  every datasheet bench at every corner, into build/ds
# make plots      the datasheet's plots from RUN (default build/ds)
# make offset     output offset before trim over dc's mismatch samples
# make area       the drawn core's area and the other blocks' estimates
# make records    long records on the Verilog-A model, beside the transistors (make records-train, -ranges, -overload)

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := tia_bias tia_vcmbuf tia_opamp tia_fbnet tia_dac
NETLIST_DIR := build/netlist
LAYOUT_DIR := build/layout

# What every simulation of signoff/tia.toml reads: the schematic netlists and
# the drawn core, whose layout key makes signoff extract it
SIM_INPUTS := netlists $(LAYOUT_DIR)/tia_opamp.gds
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TCLSH ?= tclsh

.PHONY: all netlists test tran review signoff tools clean

all: netlists

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no ihp-sg13g2 xschemrc under PDK_ROOT ($(XSCHEMRC))" >&2; exit 1; }
	@for tool in xschem ngspice $(TCLSH) signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem wants its own folder under HOME before the first run, and runs
# that start together need an in-memory undo buffer.
$(NETLIST_DIR)/%.spice: xschem/%.sch | tools
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

test:
	@command -v $(TCLSH) >/dev/null || { echo "error: $(TCLSH) is not installed" >&2; exit 1; }
	$(TCLSH) tests/all.tcl

tran: $(SIM_INPUTS)
	signoff sim signoff/tia.toml tran --corner tt

# Block benches that no row of the specification reads; signoff run skips
# them, so they run here. Each run's first line holds its figures.
REVIEW_BENCHES := adc_switch ccx_switch opamp_ol fbnet_ron vcm_noise bias_start headroom headroom_dac

# These read device parameters by their schematic names, which an extracted
# netlist renumbers, so they always run on the schematic.
SCHEMATIC_BENCHES := ccx_switch opamp_ol headroom headroom_dac
CORNERS := tt slow_cold fast_hot
REVIEW_RUNS := $(foreach bench,$(REVIEW_BENCHES),$(foreach corner,$(CORNERS),build/review/$(bench).$(corner).log))

review: $(REVIEW_RUNS)
	@cat $(REVIEW_RUNS) | grep -v '^Not a sign-off' > build/review/summary.txt
	@cat build/review/summary.txt

build/review/%.log: $(SIM_INPUTS)
	@mkdir -p build/review
	signoff sim signoff/tia.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  $(if $(filter $(word 1,$(subst ., ,$*)),$(SCHEMATIC_BENCHES)),--schematic) \
	  --samples 0 --out build/review/$* > $@.tmp
	@grep -q '^$(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)): [a-z_0-9]*=' $@.tmp \
	  || { cat $@.tmp >&2; echo "error: $* printed no figures" >&2; exit 1; }
	@mv $@.tmp $@

signoff: $(SIM_INPUTS)
	signoff run signoff/tia.toml

# Every row at every crossing; the sign-off's crossings keep only the cases
# where a block failed. The log's last line is signoff's verdict.
.PHONY: crossings
crossings: netlists
	@mkdir -p build
	signoff run crossings/all.toml | tee build/crossings.log

# signoff labels a row "on the schematic" while any block of the IP is, so this
# reads the netlists of the last sign-off run: every run of the benches behind
# bw_a, bw_b, pm_a, pm_b, settle_a and model_bw_a must hold tia_opamp as Magic extracted it.
EXTRACTED_RUNS := $(foreach b,ac stb settle model,$(foreach c,tt slow_cold fast_hot,build/signoff/tia/spec/$(b)/$(c)/cells.spice))
.PHONY: extracted
extracted:
	@for f in $(EXTRACTED_RUNS); do \
	  test -f $$f || { echo "error: $$f is missing; run make signoff first" >&2; exit 1; }; \
	  grep -q '^\* tia_opamp, extracted by Magic' $$f \
	    || { echo "error: $$f does not hold the extracted tia_opamp" >&2; exit 1; }; \
	done
	@echo "extracted: ac, stb, settle and model ran on the extracted tia_opamp at tt, slow_cold and fast_hot"

# Drawn core. Magic leaves the nSD and EXTBlock layers out of an rhigh, so they are added
# to the GDS afterwards; a failed step leaves no GDS behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout
layout: $(LAYOUT_DIR)/tia_opamp.gds

$(LAYOUT_DIR)/tia_opamp.gds: layout/tia_opamp.tcl layout/mark_rhigh.py
	@test -f "$(MAGICRC)" || { echo "error: no ihp-sg13g2 magicrc under PDK_ROOT ($(MAGICRC))" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "error: magic is not installed" >&2; exit 1; }
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_opamp.tcl \
	  < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 \
	  || { grep -h '^layout:' $(LAYOUT_DIR)/magic.log >&2; echo "error: Magic failed, see $(LAYOUT_DIR)/magic.log" >&2; rm -f $@; exit 1; }
	@grep -h '^tia_opamp:' $(LAYOUT_DIR)/magic.log
	$(PYTHON_EXE) layout/mark_rhigh.py $@ || { rm -f $@; exit 1; }

# LU.b and wide-metal spacing on the drawn core, by our own script. The limits
# are the kit's: 20 um to a substrate tie, no spacing violation.
.PHONY: rules
rules: $(LAYOUT_DIR)/tia_opamp.gds
	$(TCLSH) scripts/rules.tcl $< | tee $(LAYOUT_DIR)/rules.log
	@awk '/^lu_b_worst_um = / { seen++; if ($$3 > 20) bad = bad " LU.b at " $$3 " um" } \
	  /^wide_space_violations = / { seen++; if ($$3 != 0) bad = bad " " $$3 " wide-spacing violations" } \
	  END { if (seen != 2) { print "error: the rule script printed " seen " of its 2 figures" > "/dev/stderr"; exit 1 } \
	        if (bad != "") { print "error:" bad > "/dev/stderr"; exit 1 } }' $(LAYOUT_DIR)/rules.log

# Verilog-A model of the IP, compiled for ngspice's OSDI
MODEL_DIR := build/model

.PHONY: model
model: $(MODEL_DIR)/tia_amp.osdi

$(MODEL_DIR)/tia_amp.osdi: model/tia_amp.va
	@command -v openvaf >/dev/null || { echo "error: openvaf is not installed" >&2; exit 1; }
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ || { rm -f $@; echo "error: openvaf failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: openvaf wrote no $@" >&2; exit 1; }

# The model against the transistors on ranges B and C, range A's margin and
# the settling, which the sign-off leaves out to keep to range A's bandwidth
MODEL_COMPARE_RUNS := $(CORNERS:%=build/model-compare/%.log)

.PHONY: model-compare
model-compare: $(MODEL_COMPARE_RUNS)
	@cat $(MODEL_COMPARE_RUNS)

build/model-compare/%.log: $(MODEL_DIR)/tia_amp.osdi | $(SIM_INPUTS)
	@mkdir -p build/model-compare
	signoff sim signoff/tia.toml model_compare --corner $* -j 1 --out build/model-compare/$* > $@.tmp
	@grep -q '^model_compare $*: bw_a_err_pct=' $@.tmp \
	  || { cat $@.tmp >&2; echo "error: the model comparison at $* printed no figures" >&2; exit 1; }
	@mv $@.tmp $@

# Range control bench. Icarus can't read the kit's cell file as installed, so
# the cells that tia_ctl uses are cut out of it into build/logic.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
LOGIC_CELLS := sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nand4_1 \
  sg13g2_nor2_1 sg13g2_nor3_1

.PHONY: logic
logic: build/logic/kit_cells.v $(MODEL_DIR)/tia_amp.osdi
	@for tool in iverilog vvp ngspice; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done

build/logic/kit_cells.v: $(KIT_VERILOG)
	@mkdir -p $(dir $@)
	awk -v list="$(LOGIC_CELLS)" -f scripts/cut_cells.awk $< > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Gate netlist of tia_ctl for the analog benches, typed out from Yosys's synthesis
# of the RTL. make ctl-netlist rewrites spice/tia_ctl.spice, and make ctl-check
# fails when the committed netlist differs from the RTL.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTL_DIR := build/ctl
CTL_SYNTH := read_liberty -lib $(KIT_LIBERTY); read_slang rtl/tia_ctl.sv; hierarchy -check -top tia_ctl; \
  check -assert; synth -top tia_ctl -flatten; opt_clean -purge; write_verilog -noattr $(CTL_DIR)/tia_ctl_synth.v

.PHONY: ctl-netlist ctl-check
ctl-netlist: $(CTL_DIR)/tia_ctl.spice
	cp $< spice/tia_ctl.spice

ctl-check: $(CTL_DIR)/tia_ctl.spice
	@diff -u spice/tia_ctl.spice $< \
	  || { echo "error: spice/tia_ctl.spice differs from rtl/tia_ctl.sv; run make ctl-netlist" >&2; exit 1; }
	@echo "ctl-check: spice/tia_ctl.spice matches rtl/tia_ctl.sv"

# Typical-corner cell delays of the synthesised netlist at the flow's port loads,
# written by OpenSTA for the logic bench
.PHONY: ctl-sdf
ctl-sdf: $(CTL_DIR)/tia_ctl.sdf
	cp $< benches/logic/tia_ctl.sdf

$(CTL_DIR)/tia_ctl.sdf: $(CTL_DIR)/tia_ctl.spice scripts/ctl_sdf.tcl scripts/ctl_sdf_post.tcl flow/constraint.sdc $(KIT_LIBERTY)
	@command -v sta >/dev/null || { echo "error: sta (OpenSTA) is not installed" >&2; exit 1; }
	CTL_NETLIST=$(CTL_DIR)/tia_ctl_synth.v CTL_LIBERTY=$(KIT_LIBERTY) CTL_SDC=flow/constraint.sdc CTL_SDF=$@.tmp \
	  sta -no_init -exit scripts/ctl_sdf.tcl > $(CTL_DIR)/sta_sdf.log 2>&1 \
	  || { cat $(CTL_DIR)/sta_sdf.log >&2; rm -f $@.tmp; echo "error: OpenSTA wrote no SDF of tia_ctl" >&2; exit 1; }
	@mv $@.tmp $@

$(CTL_DIR)/tia_ctl.spice: rtl/tia_ctl.sv scripts/ctl_spice.tcl $(KIT_LIBERTY) $(KIT_SPICE)
	@command -v yosys >/dev/null || { echo "error: yosys is not installed" >&2; exit 1; }
	@mkdir -p $(CTL_DIR)
	yosys -q -l $(CTL_DIR)/yosys.log -p '$(CTL_SYNTH)' \
	  || { echo "error: yosys failed on rtl/tia_ctl.sv, see $(CTL_DIR)/yosys.log" >&2; exit 1; }
	$(TCLSH) scripts/ctl_spice.tcl $(CTL_DIR)/tia_ctl_synth.v $(KIT_SPICE) $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Range control through the stock OpenROAD flow (FLOW_HOME), then our own
# timing of each range's read-back sequence at the slow and fast corners. The flow's make lvs
# fails as installed, so it is not run.
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/tia_ctl/base
FLOW_LIBS := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

.PHONY: flow
flow:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" \
	  || { echo "error: FLOW_HOME does not hold the OpenROAD flow ($(FLOW_HOME))" >&2; exit 1; }
	@for tool in openroad yosys; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -20 $(FLOW_WORK)/flow.log >&2; echo "error: the flow stopped, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	FLOW_RESULTS=$(FLOW_RESULTS) FLOW_SDC=flow/constraint.sdc \
	  SLOW_LIB=$(FLOW_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB=$(FLOW_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib \
	  openroad -no_init -exit scripts/flow_sta.tcl > $(FLOW_WORK)/sta.log 2>&1 \
	  || { cat $(FLOW_WORK)/sta.log >&2; echo "error: timing of the routed design failed" >&2; exit 1; }
	@grep '^slack ' $(FLOW_WORK)/sta.log > $(FLOW_WORK)/sta.txt

# Datasheet runs, one folder each: build/ds/BENCH-CORNER. dc runs its 30
# mismatch samples, which give the offset's mean and spread.
DATASHEET_BENCHES := ac stb dc noise noise_spectrum settle power supply overload dark_over pd wake dac dac_noise dac_wake tran changes startup buf_stb
DATASHEET_DIR := build/ds
DATASHEET_RUNS := $(foreach bench,$(DATASHEET_BENCHES),$(foreach corner,$(CORNERS),$(DATASHEET_DIR)/$(bench)-$(corner).log))

.PHONY: datasheet
datasheet: $(DATASHEET_RUNS)

# --corner puts power and za_typ, which the specification holds at tt only, at
# the other corners too, where signoff reports them missed and exits 1. Only
# that is let through.
TT_ONLY_ROWS := power za_typ
empty :=
space := $(empty) $(empty)

$(DATASHEET_DIR)/%.log: | $(SIM_INPUTS)
	@mkdir -p $(DATASHEET_DIR)
	@echo "signoff sim signoff/tia.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) -j 1 --out $(DATASHEET_DIR)/$*"
	@status=0; signoff sim signoff/tia.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  -j 1 --out $(DATASHEET_DIR)/$* > $@.tmp || status=$$?; \
	if [ $$status -ne 0 ]; then \
	  others=$$(grep '^row ' $@.tmp | grep -v '^row [a-z_0-9]*, met ' \
	    | grep -v -E '^row ($(subst $(space),|,$(TT_ONLY_ROWS))), missed .* at (slow_cold|fast_hot)$$' || true); \
	  if [ "$(word 2,$(subst -, ,$*))" = tt ] || [ -n "$$others" ] || ! grep -q '^row .*, missed ' $@.tmp; then \
	    cat $@.tmp >&2; echo "error: $* failed" >&2; exit 1; fi; \
	fi
	@grep -q '^$(word 1,$(subst -, ,$*)) $(word 2,$(subst -, ,$*)): [a-z_0-9]*=' $@.tmp \
	  || { cat $@.tmp >&2; echo "error: $* printed no figures" >&2; exit 1; }
	@mv $@.tmp $@

# Output offset before trim over dc's mismatch samples: mean and standard
# deviation of each range's offset_X_mv, from the samples' own logs.
OFFSET_SAMPLES := 30

.PHONY: offset
offset:
	@for corner in $(CORNERS); do \
	  logs=$$(ls $(DATASHEET_DIR)/dc-$$corner/spec/dc/$${corner}_sample_*/run.log 2>/dev/null); \
	  for range in a b; do \
	    cat $$logs /dev/null | awk -v corner=$$corner -v range=$$range -v expected=$(OFFSET_SAMPLES) \
	      '$$1 == "offset_" range "_mv" && $$2 == "=" { n++; sum += $$3; squares += $$3 * $$3 } \
	       END { if (n != expected) { print "error: " n " offset_" range "_mv values at " corner ", not " expected "; run make datasheet first" > "/dev/stderr"; exit 1 } \
	             mean = sum / n; printf "offset_%s %s: mean %.3f mV, standard deviation %.3f mV over %d samples\n", range, corner, mean, sqrt((squares - n * mean * mean) / (n - 1)), n }'; \
	  done; \
	done

# Plots need matplotlib, which the machine does not have: install it from PyPI
# into a virtual environment outside the repository and name its python here.
PLOT_PYTHON ?= $(HOME)/.venvs/plot/bin/python
RUN ?= $(DATASHEET_DIR)

.PHONY: plots
plots:
	@test -x "$(PLOT_PYTHON)" || { echo "error: no $(PLOT_PYTHON); make one with python3 -m venv and pip install matplotlib, or set PLOT_PYTHON" >&2; exit 1; }
	$(PLOT_PYTHON) scripts/plots.py $(RUN) doc

# The drawn core's size is Magic's own, from the layout run's log.
STDCELL_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

.PHONY: area
area: netlists $(LAYOUT_DIR)/tia_opamp.gds
	@size=$$(sed -n 's/^tia_opamp: \([0-9.]*\) x \([0-9.]*\) um$$/\1x\2/p' $(LAYOUT_DIR)/magic.log); \
	  test -n "$$size" || { echo "error: $(LAYOUT_DIR)/magic.log gives no size of tia_opamp" >&2; exit 1; }; \
	  $(TCLSH) scripts/area.tcl $(STDCELL_LEF) tia_opamp $$size $(CELLS:%=$(NETLIST_DIR)/%.spice) spice/tia_ctl.spice

# Records on the Verilog-A model at tt, each followed by the transistor bench
# that covers the same event, if there is one. The pulse trains take about
# half an hour; make -j3 records runs the three side by side.
RECORDS_DIR := build/records
RECORDS := train ranges overload
TRANSISTOR_BENCH_ranges := changes
TRANSISTOR_BENCH_overload := overload

.PHONY: records $(RECORDS:%=records-%)
records: $(RECORDS:%=records-%)

$(RECORDS:%=records-%): records-%: $(MODEL_DIR)/tia_amp.osdi | $(SIM_INPUTS)
	@mkdir -p $(RECORDS_DIR)
	signoff sim records/records.toml $* --corner tt -j 1 --out $(RECORDS_DIR)/$* > $(RECORDS_DIR)/$*.log
	@grep -q '^$* tt: [a-z_0-9]*=' $(RECORDS_DIR)/$*.log \
	  || { cat $(RECORDS_DIR)/$*.log >&2; echo "error: the model's $* record printed no figures" >&2; exit 1; }
	$(if $(TRANSISTOR_BENCH_$*),signoff sim signoff/tia.toml $(TRANSISTOR_BENCH_$*) --corner tt -j 1 \
	  --out $(RECORDS_DIR)/$*-transistors > $(RECORDS_DIR)/$*-transistors.log)
	$(if $(TRANSISTOR_BENCH_$*),@grep -q '^$(TRANSISTOR_BENCH_$*) tt: [a-z_0-9]*=' $(RECORDS_DIR)/$*-transistors.log \
	  || { cat $(RECORDS_DIR)/$*-transistors.log >&2; echo "error: the transistors' $(TRANSISTOR_BENCH_$*) bench printed no figures" >&2; exit 1; })
	@echo "== $* on the Verilog-A model"; grep '^$* tt: ' $(RECORDS_DIR)/$*.log
	$(if $(TRANSISTOR_BENCH_$*),@echo "== $* on transistors"; grep '^$(TRANSISTOR_BENCH_$*) tt: ' $(RECORDS_DIR)/$*-transistors.log)

clean:
	rm -rf build
