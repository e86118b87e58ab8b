export VERILOG_FILES = $(RTL)/vielock_gate.sv $(EXTRA_FILES)
