# GOTSA: the default channel's cells, checks and sign-off

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

# signoff runs the gotsa command of a fault's copy from PATH
ifneq ($(wildcard .venv/bin/gotsa),)
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif
GOTSA = $(PYTHON) -m gotsa
CELLS = csa_input csa_feedback
NETLISTS = $(CELLS:%=cells/%.spice)

# Run a step and print how long it took
timed = @start=$$(date +%s); $(2); status=$$?; echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all netlists gds rules test signoff check clean

all: netlists gds

netlists: $(NETLISTS)

$(NETLISTS) &: cells/generate.py gotsa/sizes.py
	$(PYTHON) cells/generate.py

gds:
	$(GOTSA) layout

rules: gds
	$(GOTSA) rules

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/csa.toml

check:
	$(call timed,tests,$(PYTHON) -m pytest -q)
	$(call timed,build,$(MAKE) --no-print-directory all)
	$(call timed,rules,$(GOTSA) rules)
	$(call timed,signoff,signoff run signoff/csa.toml)

clean:
	rm -rf build
