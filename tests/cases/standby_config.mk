export DESIGN_NAME = vielock_ctrl
RTL := $(abspath $(FLOW_SOURCE)/../rtl)
export VERILOG_FILES = $(RTL)/vielock_gate.sv \
                       $(RTL)/vielock_ctrl.sv
export SDC_FILE = vielock_ctrl.sdc
