# Hoglet: `make` sets up the Python environment and builds every layout and netlist from source;
# `make test` runs the project's own tests. Sign-off is the machine's `signoff` command (see README).

PYTHON_SYS ?= /usr/bin/python3
VENV       := .venv
PY         := $(abspath $(VENV))/bin/python
SOURCES    := $(wildcard hoglet/*.py hoglet/*/*.py)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all setup cells test clean

all: cells

# The environment: Debian's python3-venv where it is missing, then a venv with the project.
$(VENV)/.done: pyproject.toml
	@$(PYTHON_SYS) -c 'import venv, ensurepip' 2>/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq python3-venv)
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.done

# The SKY130 source-pair cells: GDS and schematic of cp_psrc and cp_nsrc.
cells: build/sky130/.cells

build/sky130/.cells: $(VENV)/.done designs/sky130/sources.toml $(SOURCES)
	$(PY) -m hoglet cells --kit sky130 --sizes designs/sky130/sources.toml --out build/sky130
	touch $@

test: $(VENV)/.done
	$(PY) -m pytest -q tests

clean:
	rm -rf build
