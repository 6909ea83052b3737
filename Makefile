# ============================================================================
#  Makefile                Lasquad set-up, main sweep, bits and checks
# ============================================================================

PYTHON   ?= python3
VENV     := .venv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
SIM_DIR   = build/signoff/lasquad.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all setup sweep bits plots test check clean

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
	signoff sim signoff/lasquad.toml sparams --corner $(CORNER)
	@cat $(call SIM_DIR,sparams)/post.log

bits: setup
	signoff sim signoff/lasquad.toml bits --corner $(CORNER)
	@cat $(call SIM_DIR,bits)/post.log

# ----------------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------------

test: setup
	$(VENV)/bin/python -m pytest -q tests

# A run passes only when its last line is SIGNOFF PASS or SIGNOFF OPEN.
check: test
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  mkdir -p build; \
	  signoff run $$config > $$log 2>&1; status=$$?; \
	  cat $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	    *) echo "$$config: '$$verdict' (exit $$status)"; exit 1 ;; \
	  esac; \
	done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
#  Datasheet plots
# ----------------------------------------------------------------------------
# Generated from the tt sweep and committed under doc/plots.

plots: sweep
	$(VENV)/bin/python -m lasquad_measure.plots $(call SIM_DIR,sparams) doc/plots "schematic, $(CORNER)"
