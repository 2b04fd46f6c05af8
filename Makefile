# ---------------------------------------------------------------------------
# Makefile
# Build, simulate and sign off the kloramp ADC
# ---------------------------------------------------------------------------

SHELL       := /bin/bash

# Kit and flow from the environment
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME is not set: point it at the OpenROAD flow scripts' flow folder)
endif
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG      := signoff/kloramp.toml
CELLS       := ramp_integrator ramp_buffer comparator upshift test_switch
NETLISTS    := $(CELLS:%=build/xschem/%.spice)

.PHONY: all packages netlists cosim layout sim test pytest signoff

all: packages netlists cosim layout

# Python packages of the model, the post scripts and the tests
packages: build/python-packages

build/python-packages: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# One conversion at typical
sim: all
	signoff sim $(CONFIG) adc_func --corner tt

# What CI runs
test: all pytest logic-smoke signoff

pytest:
	python3 -m pytest -q tests

# The three configurations run side by side, each into its own log, and the
# target fails if any of them fails.
SIGNOFF_CONFIGS := kloramp ramp_buffer comparator

signoff:
	@mkdir -p build/signoff-logs
	@pids=""; for name in $(SIGNOFF_CONFIGS); do \
	  signoff run signoff/$$name.toml > build/signoff-logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; status=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  if wait $$pid; then result=passed; else result=failed; status=1; fi; \
	  echo "=== signoff/$$name.toml ($$result)"; cat build/signoff-logs/$$name.log; \
	done; \
	echo "--- signoff/pending"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no row, cell or fault pending)"; fi; \
	exit $$status

# Leaf netlists
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# Drawn ramp buffer
# Magic leaves EXTBlock off its rppd resistors, so extblock.py adds it.
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE  ?= python3

layout: build/layout/ramp_buffer.gds build/extracted/ramp_buffer_wells.spice build/extracted/comparator_wells.spice

build/layout/ramp_buffer.gds: layout/ramp_buffer.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/ramp_buffer_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp_buffer.tcl </dev/null > build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@test -s build/layout/ramp_buffer_magic.gds || { cat build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/ramp_buffer_magic.gds $@

# Signed-off netlist of the buffer: Magic's extraction with the n-well
# junction estimates that the kit's Magic rules leave out
build/extracted/ramp_buffer_wells.spice: build/layout/ramp_buffer.gds build/xschem/ramp_buffer.spice layout/well_caps.py
	rm -f build/extracted/ramp_buffer.spice
	signoff extract -D wells= signoff/ramp_buffer.toml ramp_buffer
	$(PYTHON_EXE) layout/well_caps.py build/layout/ramp_buffer.gds build/extracted/ramp_buffer.spice $@

# Drawn comparator
build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null > build/layout/comparator.log 2>&1 \
	  || { cat build/layout/comparator.log; exit 1; }
	@test -s $@ || { cat build/layout/comparator.log; exit 1; }

# Signed-off netlist of the comparator, with the junction of the pair's
# wells on tail
build/extracted/comparator_wells.spice: build/layout/comparator.gds build/xschem/comparator.spice layout/well_caps.py
	rm -f build/extracted/comparator.spice
	signoff extract -D wells= signoff/comparator.toml comparator
	$(PYTHON_EXE) layout/well_caps.py build/layout/comparator.gds build/extracted/comparator.spice $@ --supply vdd vddl

# Co-simulation libraries
LOGIC_RTL   := rtl/kloramp_seq.sv rtl/kloramp_column.sv rtl/kloramp_ctrl.sv
COSIM_ROWS  := 1 2 3 5
COSIM_LIBS  := $(COSIM_ROWS:%=build/cosim/kloramp_row%.so)

cosim: $(COSIM_LIBS)

build/cosim/kloramp_row%.so: rtl/cosim/kloramp_row%.v rtl/cosim/kloramp_row.sv $(LOGIC_RTL) scripts/build_cosim.sh
	scripts/build_cosim.sh $*

# Logic testbench and synthesis check
.PHONY: logic-smoke
logic-smoke:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/kloramp_ctrl_tb tests/logic/kloramp_ctrl_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/kloramp_ctrl_tb
	yosys -q -l build/logic/synth.log -p 'read_slang $(LOGIC_RTL) --top kloramp_ctrl; synth -top kloramp_ctrl; stat'

# Logic placed, routed and timed at slow and fast
.PHONY: logic-flow
logic-flow:
	bash scripts/logic_flow.sh

# Logic testbench against the model, and reset test
.PHONY: logic-tb
logic-tb:
	python3 -m kloramp.logic_tb
	python3 -m kloramp.logic_reset

# Ramp buffer with and without its SRE branch, recorded
.PHONY: buf-nosre
buf-nosre: doc/runs/buf_nosre.txt
doc/runs/buf_nosre.txt: $(NETLISTS) benches/buf_loop.sp benches/buf_settle.sp kloramp/post/buf_loop.py \
                        kloramp/post/buf_settle.py scripts/buf_nosre.sh
	bash scripts/buf_nosre.sh

# Buffer settling with wire resistance at ff_cold, recorded outside CI
DRAWING     ?= current layout
.PHONY: ramp-buffer-rc
ramp-buffer-rc: netlists build/layout/ramp_buffer.gds
	python3 scripts/ramp_buffer_rc.py --drawing "$(DRAWING)"

# Block benches at crossed corners, recorded outside CI
.PHONY: crossed-corners
crossed-corners: all
	python3 scripts/crossed_corners.py

# Codes under a 10 mV, 1 MHz ripple on vdd, recorded outside CI
.PHONY: supply-ripple
supply-ripple: all
	python3 scripts/supply_ripple.py

# Comparator offset over 200 mismatch samples, recorded outside CI
.PHONY: comp-mismatch
comp-mismatch: netlists
	python3 scripts/comp_mismatch.py

# Model plots at typical, from runs of the model and FPN benches
.PHONY: model-plots
model-plots: all
	signoff sim $(CONFIG) model --corner tt --out build/model/tt
	signoff sim $(CONFIG) model_fpn --corner tt --out build/model/fpn
	python3 scripts/plot_model.py build/model/tt/spec/model/tt/model.json \
	        build/model/fpn/spec/model_fpn/tt/model_fpn.json doc/img

# Kit antenna deck on the drawn blocks, recorded outside CI
.PHONY: antenna
antenna: layout
	python3 scripts/antenna.py

# Transient benches at ff_cold with the step limit halved, recorded outside CI
.PHONY: step-halving
step-halving: all
	python3 scripts/step_halving.py

# Column FPN at every corner, recorded outside CI
# The bench runs as many seeds at a time as it has cores, so taskset holds it
# to two.
FPN_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot
FPN_CPUS    ?= 0,1
FPN_FLAGS   ?=
.PHONY: model-fpn-record
model-fpn-record: all
	taskset -c $(FPN_CPUS) python3 -m kloramp.model_fpn record --corners $(FPN_CORNERS) --out doc/runs/model_fpn.md $(FPN_FLAGS)
