# ============================================================================
#  Makefile                Lasquad set-up, main sweep, bits and checks
# ============================================================================

PYTHON   ?= python3
VENV     := .venv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?=
SIM_DIR   = build/signoff/lasquad.sim.$(1)/spec/$(1)/$(or $(CORNER),tt)
TABLE     = $(VENV)/bin/python -m lasquad_measure table --dir build/signoff/lasquad.sim.$(1)/spec/$(1) --figures

.PHONY: all setup sweep bits orders sensitivity step-accuracy resistance body layout layout-plots plots datasheet ctrl-netlist test check clean

all: sweep

# ----------------------------------------------------------------------------
#  Set-up
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

# ----------------------------------------------------------------------------
#  Main sweep and bits
# ----------------------------------------------------------------------------

sweep: setup
	signoff sim signoff/lasquad.toml sparams --corner $(or $(CORNER),tt)
	@cat $(call SIM_DIR,sparams)/post.log

# Every corner and crossing unless CORNER names one. The cascade columns are
# the chain built from the bits' own two-ports.
BIT_NAMES = bit22 bit45 bit90 bit180

bits: setup
	signoff sim signoff/lasquad.toml bits $(if $(CORNER),--corner $(CORNER)) > /dev/null
	@$(call TABLE,bits) $(foreach bit,$(BIT_NAMES),$(bit)_phase_error_deg) \
	  cascade_worst_state_error_deg cascade_rms_phase_error_deg cascade_min_return_loss_db
	@$(call TABLE,bits) $(foreach bit,$(BIT_NAMES),$(bit)_return_loss_hp_db $(bit)_return_loss_lp_db)
	@$(call TABLE,bits) $(foreach bit,$(BIT_NAMES),$(bit)_loss_difference_db) cascade_mean_insertion_loss_db

# the chain cascade of the last bits run in every bit order, best first
orders: setup
	@$(VENV)/bin/python -m lasquad_measure orders --dir build/signoff/lasquad.sim.bits/spec/bits

# 2 fF on one core node at a time, and half again each ground estimate
sensitivity: setup
	signoff sim signoff/lasquad.toml sensitivity --corner $(or $(CORNER),tt) > /dev/null
	@cat $(call SIM_DIR,sensitivity)/command.log

# Transient phase of a held word against its .sp, by method and step
step-accuracy: setup layout ctrl-netlist
	signoff sim signoff/lasquad.toml step_accuracy --corner $(or $(CORNER),tt) > /dev/null
	@cat $(call SIM_DIR,step_accuracy)/post.log

# DC resistance of every switched arm, drawn netlist against schematic
resistance: setup layout
	signoff sim signoff/lasquad.toml resistance --corner $(or $(CORNER),tt) > /dev/null
	@cat $(call SIM_DIR,resistance)/command.log

# each drawn bit with its body network as extracted, shorted and ten times
body: setup layout
	@signoff sim signoff/lasquad.toml body --corner $(or $(CORNER),tt) > /dev/null; status=$$?; \
	  cat $(call SIM_DIR,body)/command.log; exit $$status

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------
# The drawn bit cores, the driver slice and the gain stage core, from the
# schematic's sizes.

PYTHON_EXE ?= /opt/eda/bin/python

layout:
	$(PYTHON_EXE) layout/slice.py build/layout

layout-plots: layout
	$(PYTHON_EXE) layout/picture.py build/layout doc/plots bit180_core bit90_core bit45_core bit22_core drv lasquad_amp_core

# ----------------------------------------------------------------------------
#  Word register netlist
# ----------------------------------------------------------------------------
# The settle bench runs the register as the kit's standard cells, in this
# port order.

PDK_ROOT      ?= /opt/pdk
STDCELL        = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_DIR       = build/ctrl
CTRL_PORTS     = word3 word2 word1 word0 load rst_n b3 b2 b1 b0

ctrl-netlist: $(CTRL_DIR)/lasquad_ctrl.spice

$(CTRL_DIR)/lasquad_ctrl.json: rtl/lasquad_ctrl.sv flow/netlist.tcl
	@mkdir -p $(CTRL_DIR)
	LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib NETLIST_JSON=$@ \
	  yosys -q -l $(CTRL_DIR)/yosys.log -c flow/netlist.tcl

$(CTRL_DIR)/lasquad_ctrl.spice: $(CTRL_DIR)/lasquad_ctrl.json lasquad_measure/gate_netlist.py $(VENV)/.installed
	$(VENV)/bin/python -m lasquad_measure.gate_netlist $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --top lasquad_ctrl --ports $(CTRL_PORTS) --supply VDD=vdd_logic --supply VSS=vss --output $@

# ----------------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------------

test: setup
	$(VENV)/bin/python -m pytest -q tests

# The configurations run side by side, each into its own log. A run passes
# only when its last line is SIGNOFF PASS or SIGNOFF OPEN, and a missing log
# fails.
check: test layout ctrl-netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@cat signoff/pending
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  rm -f $$log $$log.status; \
	  { signoff run $$config > $$log 2>&1; echo $$? > $$log.status; } & \
	done; wait
	@failed=0; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  if [ -f $$log ]; then cat $$log; verdict=$$(tail -n 1 $$log); else verdict="no log $$log"; fi; \
	  status=$$(cat $$log.status 2>/dev/null || echo none); \
	  case "$$verdict" in \
	    "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	    *) echo "$$config: '$$verdict' (exit $$status)"; failed=1 ;; \
	  esac; \
	done; \
	exit $$failed

clean:
	rm -rf build

# ----------------------------------------------------------------------------
#  Datasheet
# ----------------------------------------------------------------------------
# Tables and plots from the runs that make check and make sensitivity leave
# in build/. Nothing is simulated here.

RUN_DIR  = build/signoff/lasquad/spec
RUN_NAME = signoff run signoff/lasquad.toml
RX_DIR   = build/signoff/lasquad_rx/spec
RX_NAME  = signoff run signoff/lasquad_rx.toml
PLOT     = $(VENV)/bin/python -m lasquad_measure.plots

datasheet: setup
	$(VENV)/bin/python doc/make_datasheet.py
	$(PLOT) sweep $(RUN_DIR)/sparams/tt doc/plots "$(RUN_NAME), tt"
	$(PLOT) model $(RUN_DIR)/model/tt/model_vs_chain.txt doc/plots "$(RUN_NAME), tt"
	$(PLOT) budget build doc/plots "$(RUN_NAME)"
	$(PLOT) channel $(RX_DIR)/rx_sparams/tt doc/plots "$(RX_NAME), tt"
	$(PLOT) stability $(RX_DIR)/amp_sparams/tt/stage_wide.s2p doc/plots "$(RX_NAME), tt"
	$(PLOT) compression $(RX_DIR)/rx_p1db/tt doc/plots "$(RX_NAME), tt"
	$(PLOT) startup $(RX_DIR)/amp_startup/tt doc/plots "$(RX_NAME), tt"

# phase and loss of a new sweep at one corner
plots: sweep
	$(VENV)/bin/python -m lasquad_measure.plots sweep $(call SIM_DIR,sparams) doc/plots "180 degree slice extracted, $(or $(CORNER),tt)"
