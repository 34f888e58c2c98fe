# AXMEL build and test

PYTHON312 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
TOOLS := build/tools
UV := $(TOOLS)/bin/uv
VENV := .venv
PY := $(VENV)/bin/python
AXMEL := $(VENV)/bin/axmel
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: venv core block lef lib test signoff pending clean

venv: $(VENV)/.done

# Bootstrap uv in a venv of its own, then build the project's venv with it
$(UV):
	@test -n "$(PYTHON312)" || { echo "make: no Python 3.12 found (set PYTHON312)"; exit 1; }
	$(PYTHON312) -m venv $(TOOLS)
	$(TOOLS)/bin/pip install --quiet --disable-pip-version-check uv

$(VENV)/.done: pyproject.toml | $(UV)
	$(UV) venv --quiet --allow-existing --python $(PYTHON312) $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install --quiet -e '.[test]'
	VIRTUAL_ENV=$(VENV) $(UV) pip install --quiet --no-deps ihp-gdsfactory==2.0.1
	touch $@

core: venv
	$(AXMEL) build core

# The cells, then mcml_block placed by axmel and routed by OpenROAD (flow/), in build/block
block: venv
	$(AXMEL) build block

# Copy the LEF just built into the committed lef/
lef: core
	cp build/lef/*.lef lef/

# Characterise the latches and the flip-flop into build/lib, copy the Liberty into lib/, then regenerate the
# Verilog timing from the typical Liberty
lib: core
	$(AXMEL) lib
	cp build/lib/mcml_typ_1p20V_25C.lib build/lib/mcml_slow_1p08V_125C.lib build/lib/mcml_fast_1p32V_m40C.lib lib/
	$(AXMEL) specify

signoff: block
	signoff run signoff/mcml.toml

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

test: venv
	bash scripts/test.sh

clean:
	rm -rf build
