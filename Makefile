PYTHON ?= $(shell test -x /root/.pyenv/versions/3.11.7/bin/python3 && echo /root/.pyenv/versions/3.11.7/bin/python3 || echo python3)
VENV := build/venv
PY := $(VENV)/bin/python
SEQUENCER := build/sequencer/sequencer.sp
export TMPDIR ?= /tmp

.PHONY: all venv sequencer netlists layout layout-rules test signoff datasheet pending clean

all: venv sequencer

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

sequencer: $(SEQUENCER)

# the flow places and routes rtl/synth.sh's netlist, and every bench simulates the routed block
FLOW_HOME ?= /opt/orfs/flow
FLOW := build/flow
FLOW_NETLIST := $(FLOW)/results/ihp-sg13g2/sequencer/base/6_final.v
FLOW_INPUTS := $(wildcard flow/*.mk flow/*.tcl flow/*.sdc)

build/sequencer/sequencer.v: rtl/sequencer.sv rtl/synth.sh
	sh rtl/synth.sh

$(FLOW_NETLIST): build/sequencer/sequencer.v $(FLOW_INPUTS)
	rm -rf $(FLOW)/logs $(FLOW)/objects $(FLOW)/reports $(FLOW)/results
	mkdir -p $(FLOW)
	$(MAKE) -C $(FLOW) -j1 -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW) NUM_CORES=2 finish \
	  > $(FLOW)/flow.log 2>&1 || { tail -n 20 $(FLOW)/flow.log; exit 1; }

$(SEQUENCER): $(FLOW_NETLIST) veescaledsram/sequencer_netlist.py $(VENV)/.done
	$(PY) -m veescaledsram.sequencer_netlist $(FLOW_NETLIST) $@ --ports-from build/sequencer/sequencer.v

# the typed-out array, slice and system benches
netlists: venv
	$(PY) spice/make_array.py
	$(PY) benches/make_benches.py

# the drawn array
GDS := build/layout/sram_array.gds
PDK_ROOT ?= /opt/pdk

layout: $(GDS)

$(GDS): layout/sram_array.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sram_array.py -rd output=$@

layout-rules: $(GDS) venv
	$(PY) -m veescaledsram.layout_rules $(GDS) --top sram_array

test: all
	$(PY) -m pytest -q tests
	$(PY) spice/make_array.py
	$(PY) benches/make_benches.py
	git diff --exit-code -- spice/sram_array.sp spice/sram_slice.sp benches/*.sp

signoff: all layout
	signoff run signoff/veescaledsram.toml
	signoff run signoff/sram_array.toml

# the datasheet's sweeps, transistor points and plots, outside CI; the read-delay plot takes the
# benches' points from the values.csv of a whole run (make signoff)
JOBS ?= 4
SIM := signoff sim signoff/veescaledsram.toml
RUNS := build/datasheet
CI_VALUES ?= build/signoff/veescaledsram/spec/values.csv

datasheet: all layout
	$(SIM) model --corner tt,ss,ff --at vdd=0.8,0.9,1.0,1.08,1.2,1.32 --at reference=0 -j $(JOBS) --out $(RUNS)/read_delay
	$(PY) doc/figures/plot_read_delay.py $(RUNS)/read_delay/spec/values.csv $(CI_VALUES)
	sh benches/sweep_margins.sh
	$(PY) doc/figures/plot_margins.py build/model_margins doc/figures
	$(SIM) model_power --corner tt,ff --at vdd=0.9,1.2,1.32 -j $(JOBS) --out $(RUNS)/power
	$(SIM) standby --corner ff --at vdd=0.9,1.32 --at temp=70 -j $(JOBS) --out $(RUNS)/standby_ff
	$(SIM) retention_current --corner tt,ff --at temp=0,27,70 -j $(JOBS) --out $(RUNS)/retention
	$(PY) doc/figures/plot_retention.py
	$(PY) doc/figures/plot_leakage.py doc/figures/leakage.png $(RUNS)/power $(RUNS)/standby_ff
	$(SIM) setup_hold --corner tt,ss,ff -j $(JOBS) --out $(RUNS)/setup_hold_fast
	$(SIM) setup_hold --corner tt,ss,ff --at vdd=0.9,1.0 -j $(JOBS) --out $(RUNS)/setup_hold_slow
	$(PY) doc/figures/plot_timing.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
