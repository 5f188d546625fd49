# Sequencer model for ngspice d_cosim, built by Verilator through ngspice's vlnggen

VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
SEQ_BUILD := build/seq
SEQ_RTL := rtl/umara_seq.sv rtl/umara_seq_cosim.sv

.PHONY: seq-cosim
seq-cosim: $(SEQ_BUILD)/umara_seq_cosim.so

# vlnggen names the library after its first .v argument and ignores .sv names, so we hand it
# one .v file with both modules. Verilator parses it as SystemVerilog all the same.
$(SEQ_BUILD)/umara_seq_cosim.so: $(SEQ_RTL) rtl/seq.mk
	rm -rf $(SEQ_BUILD)/umara_seq_cosim_obj_dir $@
	mkdir -p $(SEQ_BUILD)
	cat $(SEQ_RTL) > $(SEQ_BUILD)/umara_seq_cosim.v
	cd $(SEQ_BUILD) && ngspice $(VLNGGEN) -- --top-module umara_seq_cosim umara_seq_cosim.v \
		< /dev/null > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(SEQ_BUILD)/vlnggen.log; exit 1; }

# Sequencer as sg13g2 cells at transistor level, for the power-down bench
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq-cells
seq-cells: $(SEQ_BUILD)/umara_seq_cells.spice

$(SEQ_BUILD)/umara_seq_cells.v: rtl/umara_seq.sv rtl/seq.mk
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -p "read_slang rtl/umara_seq.sv; \
		hierarchy -top umara_seq; synth -top umara_seq -flatten; \
		techmap -map $(FLOW_HOME)/platforms/ihp-sg13g2/cells_latch.v; \
		dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; write_verilog -noattr -noexpr $@"

$(SEQ_BUILD)/umara_seq_cells.spice: $(SEQ_BUILD)/umara_seq_cells.v tools/seq_netlist.py
	python3 tools/seq_netlist.py $< $(STDCELL_SPICE) $@
