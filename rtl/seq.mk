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
