# GOTSA: the default channel's cells, checks and sign-off

VENV = .venv

# A fault's copy that signoff builds has no environment of its own
PYTHON = $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)

# signoff runs the gotsa command of a fault's copy from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
GOTSA = $(PYTHON) -m gotsa

# Targets that make the environment first run from it
OURS = $(VENV)/bin/python

# Run a step and print how long it took
timed = @start=$$(date +%s); $(2); status=$$?; echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv size netlists gds rules tables bench-tables test signoff check swing crossings clean

all: venv size gds

# Python environment, made when it is missing
venv: $(VENV)/bin/gotsa

$(VENV)/bin/gotsa: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Sizes, netlists and build/predicted.json from the specification of record
size: venv
	$(GOTSA) size

# Netlists from cells/sizes.toml alone, as a fault's build needs
netlists:
	$(GOTSA) netlist

gds:
	$(GOTSA) layout

rules: gds
	$(GOTSA) rules

# The gm/ID tables in tests/cases/gmid, swept again from the kit
tables: venv
	$(OURS) -m gotsa tables

# The whole sweep into build/, to time it
bench-tables: venv
	$(OURS) -m gotsa tables --out build/tables-bench

test: venv
	$(OURS) -m pytest -q

signoff: all
	signoff run signoff/csa.toml

check: venv
	$(call timed,tests,$(OURS) -m pytest -q)
	$(call timed,tables,$(OURS) -m gotsa tables --check)
	$(call timed,size,$(MAKE) --no-print-directory size)
	$(call timed,layout,$(MAKE) --no-print-directory gds)
	$(call timed,rules,$(OURS) -m gotsa rules)
	$(call timed,signoff,signoff run signoff/csa.toml)
	$(OURS) -m gotsa bench-times
	$(call timed,agree,$(OURS) -m gotsa agree)

# The charge bench at the worst swing crossing, outside CI
swing: venv
	$(OURS) -m gotsa crossing charge ss_low_bcs

# Power at every power crossing at 3.3 V, outside CI
crossings: venv
	$(OURS) -m gotsa crossings power

clean:
	rm -rf build
