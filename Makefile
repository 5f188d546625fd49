# umara-frontend build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gmid seq gds layout layout-plot sim s11-lo crossed interface flow model-plot test signoff clean

all: setup gmid seq layout

# The Python packages that the project imports, installed into $(PYTHON) when one is missing.
# `make sim` and `make test` start here, so a fresh machine needs nothing installed by hand.
PYTHON_PACKAGES := numpy scipy matplotlib pytest gdstk klayout
PYTHON_IMPORTS := numpy, scipy, matplotlib, pytest, gdstk, klayout.db

setup:
	@$(PYTHON) -c "import $(PYTHON_IMPORTS)" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	@$(PYTHON) -c "import $(PYTHON_IMPORTS)"

gmid: setup
	$(PYTHON) tools/gmid.py

include rtl/seq.mk

seq: seq-cosim seq-cells

# drawn blocks: gdstk, with the kit's transistor PCells from the klayout module
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds: setup
	$(PYTHON) layout/umara_quad.py build/layout/umara_quad.gds
	$(PYTHON) layout/umara_gm.py build/layout/umara_gm.gds

# Magic's capacitance-only netlists (signoff extract, with the merged netlists that
# signoff/umara.toml names set aside), then one instance per device with m fingers
DRAWN := umara_quad umara_gm
layout: gds
	$(SIGNOFF) extract --out build/extract -D quad_netlist= -D gm_netlist= signoff/umara.toml $(DRAWN)
	for cell in $(DRAWN); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

layout-plot: gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/umara_quad_png.py -rd gds=build/layout/umara_quad.gds \
		-rd png=doc/plots/umara_quad_layout.png
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/umara_quad_png.py -rd gds=build/layout/umara_gm.gds \
		-rd png=doc/plots/umara_gm_layout.png

# receiver at tt: gain, quadrature and power, with the quads extracted
sim: layout
	$(SIGNOFF) sim signoff/umara.toml conv --corner tt

# S11 with the LO running at 0.5 and 1.5 GHz, tt, two runs in parallel with make -j2
S11_LO_HZ := 0.5e9 1.5e9
s11-lo: $(addprefix s11-lo-,$(S11_LO_HZ))

s11-lo-%:
	mkdir -p build/conv_lo
	$(PYTHON) benches/conv_lo.py $* > build/conv_lo/$*.txt
	cat build/conv_lo/$*.txt

# short block benches at crossings of process, passives, supply and temperature,
# by hand only, 7 minutes with three runs at a time; figures in build/crossed/tables.md
crossed:
	$(PYTHON) tools/crossed.py

# transconductor-to-quad interface variants (benches/blocks/interface), by hand only:
# 16 runs of up to 14 minutes of one core each, about 15 minutes with make -j8;
# figures in build/interface/VARIANT@CORNER.txt
INTERFACE_VARIANTS := base way_a_pmos way_a_direct way_a_rail
INTERFACE_RUNS := $(foreach v,$(INTERFACE_VARIANTS),$(foreach c,tt ss_cold ss_hot ff_hot,$(v)@$(c)))
interface: $(addprefix interface/,$(INTERFACE_RUNS))

interface/%: setup
	mkdir -p build/interface
	$(PYTHON) benches/blocks/interface.py $(subst @, ,$*) --state ip --static-only --out build/interface/$*-ip > build/interface/$*.part
	$(PYTHON) benches/blocks/interface.py $(subst @, ,$*) --aux 0 --static-only --out build/interface/$*-aux0 >> build/interface/$*.part
	$(PYTHON) benches/blocks/interface.py $(subst @, ,$*) --aux 7 --static-only --out build/interface/$*-aux7 >> build/interface/$*.part
	$(PYTHON) benches/blocks/interface.py $(subst @, ,$*) --out build/interface/$* >> build/interface/$*.part
	mv build/interface/$*.part build/interface/$*.txt

# sequencer through the stock OpenROAD flow, about 2 minutes, work in build/flow
flow:
	$(PYTHON) flow/run.py

# the datasheet's model plots, from the model and conv run folders of a signoff run at tt
MODEL_RUN ?= build/signoff/umara/spec/model/tt
CONV_RUN ?= build/signoff/umara/spec/conv/tt
model-plot:
	$(PYTHON) tools/model_plot.py $(MODEL_RUN) --conv $(CONV_RUN)

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
