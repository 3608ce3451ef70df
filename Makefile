PYTHON ?= python3
VENV := build/venv
VPYTHON := $(VENV)/bin/python
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install build rf test logic flow clean layout layout-png stage-lvs stage-latchup extract curves iq-temp settling rf-record rf-reference stage-compression datasheet model model-curves

all: rf

# INSTALL
install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# BUILD
build: build/jiaseg_trim_tb.vvp build/cosim/jiaseg_trim_cosim.so build/jiaseg_pa.osdi

build/jiaseg_trim_tb.vvp: rtl/jiaseg_trim.sv tb/jiaseg_trim_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s jiaseg_trim_tb -o $@ $^

# The benches run the logic through Verilator, whose model restarts with each transient of a
# deck; the Icarus shim cannot restart, so a second transient would lose the logic. vlnggen takes
# only .v names.
build/cosim/jiaseg_trim_cosim.so: rtl/jiaseg_trim_cosim.sv rtl/jiaseg_trim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/jiaseg_trim_cosim.sv build/cosim/jiaseg_trim_cosim.v
	cp rtl/jiaseg_trim.sv build/cosim/jiaseg_trim.v
	cd build/cosim && ngspice -b /usr/local/share/ngspice/scripts/vlnggen +systemverilogext+v jiaseg_trim_cosim.v jiaseg_trim.v > vlnggen.log 2>&1
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# ENVELOPE MODEL
model: build/jiaseg_pa.osdi
	@true

build/jiaseg_pa.osdi: model/jiaseg_pa.va
	@mkdir -p $(@D)
	openvaf -o $@ $< > build/jiaseg_pa.openvaf.log 2>&1 || { cat build/jiaseg_pa.openvaf.log; exit 1; }

# The model's curves in doc/ at tt: the model bench's own run, then the one- and two-segment
# block runs in its folder (committed; remade by hand after a change of the blocks).
MODEL_RUN := build/model_curves

model-curves: install build/jiaseg_pa.osdi
	signoff sim signoff/jiaseg.toml model --corner tt --out $(MODEL_RUN)
	$(VPYTHON) -m jiaseg.model_curves $(MODEL_RUN)/spec/model/tt doc

# LAYOUT
# The drawn power stage: Magic in batch places the kit's generators (layout/jiaseg_power_stage.tcl),
# then layout/ihp_fix.py adds what the kit's decks need and Magic does not write (EXTBlock over
# rppd, the isolbox recognition).
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAGE_GDS := build/gds/jiaseg_power_stage.gds

layout: $(STAGE_GDS)

$(STAGE_GDS): layout/jiaseg_power_stage.tcl layout/ihp_fix.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jiaseg_power_stage.tcl > build/gds/jiaseg_power_stage.magic.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/ihp_fix.py build/gds/jiaseg_power_stage.magic.gds $@

# The picture of the layout in doc/ (committed; remade by hand after a layout change).
layout-png: $(STAGE_GDS)
	$(PYTHON_EXE) layout/png.py $(STAGE_GDS) doc/jiaseg_power_stage_layout.png

# STAND-IN LVS
# signoff's schematic reader does not know the kit's isolbox, so the kit's KLayout deck compares
# the drawn stage with its schematic here, through layout/stage_lvs.lvs.
STAGE_LVS := build/stage_lvs

stage-lvs: $(STAGE_GDS)
	rm -rf $(STAGE_LVS) && mkdir -p $(STAGE_LVS)
	status=0; klayout -b -r layout/stage_lvs.lvs -rd run_mode=flat -rd topcell=jiaseg_power_stage \
	  -rd input=$(abspath $(STAGE_GDS)) -rd source_netlist=$(abspath spice/jiaseg_power_stage.spice) \
	  -rd report=$(abspath $(STAGE_LVS))/jiaseg_power_stage.lvsdb -rd log=$(abspath $(STAGE_LVS))/deck.log \
	  -rd target_netlist=$(abspath $(STAGE_LVS))/jiaseg_power_stage.extracted.cir \
	  > $(STAGE_LVS)/run.log 2>&1 || status=1; \
	grep -v 'Memory Usage' $(STAGE_LVS)/run.log; \
	if [ $$status -eq 0 ] && grep -q 'Congratulations! Netlists match' $(STAGE_LVS)/run.log; then \
	  echo 'stage-lvs: the drawn stage matches its schematic'; \
	else \
	  echo 'stage-lvs: the drawn stage does not match its schematic (log: $(STAGE_LVS)/run.log)'; exit 1; \
	fi

# LATCH-UP SPACING
# The kit's rules LU.a and LU.b bound the space from any portion of a device's diffusion to a well
# tie; the kit's KLayout deck flags a diffusion only when no tie lies near any of it, so
# layout/latchup.py reads the two rules for every portion of the drawn stage.
stage-latchup: $(STAGE_GDS)
	$(PYTHON_EXE) layout/latchup.py $(STAGE_GDS) jiaseg_power_stage

# OWN EXTRACTION
# Magic cannot extract the kit's isolbox, so the stage's 'extracted' for signoff is Magic's flat
# netlist with an isolbox on each isolated p-well (layout/extract.py).
STAGE_EXTRACTED := build/extracted/jiaseg_power_stage.own.spice

extract: $(STAGE_EXTRACTED)

$(STAGE_EXTRACTED): $(STAGE_GDS) layout/extract.py layout/extract.tcl spice/jiaseg_power_stage.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/extract.py $(MAGICRC) $(STAGE_GDS) spice/jiaseg_power_stage.spice $@

# LOGIC TESTBENCH
logic: build/jiaseg_trim_tb.vvp
	vvp -n build/jiaseg_trim_tb.vvp

# DIGITAL FLOW
# The kit's cell models give every arc a delay of zero, so the final netlist is simulated without
# timing, and Icarus ignores their specify blocks.
FLOW_LOGS := build/flow/logs/ihp-sg13g2/jiaseg_trim/base
FLOW_REPORTS := build/flow/reports/ihp-sg13g2/jiaseg_trim/base
FLOW_NETLIST := build/flow/results/ihp-sg13g2/jiaseg_trim/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
GATE := build/gate

flow: install
	@sh flow/run.sh > build/flow.log 2>&1 || { tail -n 40 build/flow.log >&2; echo 'flow: the OpenROAD flow failed (log: build/flow.log)' >&2; exit 1; }
	@$(VPYTHON) -m jiaseg.flow_figures $(FLOW_LOGS) $(FLOW_REPORTS)
	@rm -rf $(GATE) && mkdir -p $(GATE)
	@iverilog -g2012 -s jiaseg_trim_tb -o $(GATE)/jiaseg_trim_tb.vvp tb/jiaseg_trim_tb.sv $(FLOW_NETLIST) \
	  $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v > $(GATE)/iverilog.log 2>&1 \
	  || { cat $(GATE)/iverilog.log >&2; echo 'flow: the gate-level testbench does not compile' >&2; exit 1; }
	@vvp -n $(GATE)/jiaseg_trim_tb.vvp > $(GATE)/vvp.log 2>&1 \
	  || { cat $(GATE)/vvp.log >&2; echo 'flow: the gate-level simulation failed' >&2; exit 1; }
	@grep '^FAIL' $(GATE)/vvp.log >&2 || true
	@test "$$(grep -cE '^failures = [0-9]+$$' $(GATE)/vvp.log)" = 1 \
	  || { cat $(GATE)/vvp.log >&2; echo 'flow: the gate-level testbench printed no failure count' >&2; exit 1; }
	@sed -n 's/^failures = /gate_level_failures = /p' $(GATE)/vvp.log

# MAIN JOB
# signoff sim exits non-zero when a row misses, and rows of the specification miss at tt (see
# signoff/pending). The main command exits 0 when the rf bench ran and every one of its rows got a
# figure, naming the rows that miss; it fails when the bench could not run or a row has no figure.
RF_RUN := build/rf

rf: install build layout extract
	@rm -rf $(RF_RUN) $(RF_RUN).log $(RF_RUN).status
	@{ signoff sim signoff/jiaseg.toml rf --corner tt --out $(RF_RUN) 2>&1; echo $$? > $(RF_RUN).status; } | tee $(RF_RUN).log
	@status=$$(cat $(RF_RUN).status); \
	rows=$$(grep -c '^row ' $(RF_RUN).log); \
	judged=$$(grep -cE '^row [A-Za-z0-9_]+, (met|missed) ' $(RF_RUN).log); \
	if [ "$$status" = 0 ]; then exit 0; fi; \
	if [ "$$rows" -gt 0 ] && [ "$$rows" -eq "$$judged" ]; then \
	  echo "rf: the bench ran and printed a figure for each of its $$rows rows at tt;" \
	    "rows missed: $$(sed -n 's/^row \([A-Za-z0-9_]*\), missed.*/\1/p' $(RF_RUN).log | tr '\n' ' ')(signoff/pending)"; \
	  exit 0; \
	fi; \
	echo "rf: the bench did not run, or a row has no figure (log: $(RF_RUN).log)"; exit 1

# RECORD BENCHES
# The datasheet's benches run longer than CI allows, so they are run by hand at tt into
# $(RECORD), one core each. make datasheet reads them and the rf run's values table.
RECORD ?= build/record
VALUES ?= $(RECORD)/rf/spec/values.csv

curves: install build layout extract
	signoff sim signoff/jiaseg.toml curves --corner tt --out $(RECORD)/curves -j 1

iq-temp: install build layout extract
	signoff sim signoff/jiaseg.toml iq_temp --corner tt --out $(RECORD)/iq_temp -j 1

settling: install build layout extract
	signoff sim signoff/jiaseg.toml settling --corner tt --out $(RECORD)/settling -j 1

rf-record: install build layout extract
	signoff sim signoff/jiaseg.toml rf --corner tt --out $(RECORD)/rf -j 1

# The rf bench at ss_hot with reltol 1e-4, trtol 1, half the time steps and falls of 400 cycles,
# against which the CI figure's own error is read (benches/drive.inc).
rf-reference: install build layout extract
	signoff sim signoff/jiaseg.toml rf_reference --corner ss_hot --at reference_run=1 --out $(RECORD)/rf_reference -j 1

# The stage's own compression from an ideal bus source, at ss_hot and tt.
stage-compression: install build layout extract
	signoff sim signoff/jiaseg.toml stage_compression --corner ss_hot,tt --out $(RECORD)/stage_compression -j 2

datasheet: install
	$(VPYTHON) -m jiaseg.datasheet --curves $(RECORD)/curves --iq-temp $(RECORD)/iq_temp --values $(VALUES)

# CHECKS
# The configurations run side by side, each into its own log, printed when all have ended. The
# macro's is by far the longest, so the others run at a lower priority in its idle cores.
MAIN_CONFIG := signoff/jiaseg.toml

test: install build layout stage-lvs stage-latchup extract
	PYTHON_EXE=$(PYTHON_EXE) $(VPYTHON) -m pytest -q tests
	for config in $(SIGNOFF_CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  if [ $$config = $(MAIN_CONFIG) ]; then signoff run $$config > $$log 2>&1 & \
	  else nice -n 5 signoff run $$config > $$log 2>&1 & fi; \
	done; wait
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

clean:
	rm -rf build
