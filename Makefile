# umara-frontend build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid seq sim test signoff clean

all: gmid seq

gmid:
	$(PYTHON) tools/gmid.py

include rtl/seq.mk

seq: seq-cosim seq-cells

# receiver at tt: gain, quadrature and power
sim:
	$(SIGNOFF) sim signoff/umara.toml conv --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
