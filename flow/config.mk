export DESIGN_NAME = phosc_digital
export PLATFORM = sky130hd

PHOSC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PHOSC_ROOT := $(abspath $(PHOSC_FLOW)/..)

export VERILOG_FILES = $(PHOSC_ROOT)/rtl/phosc_counter.sv \
                       $(PHOSC_ROOT)/rtl/phosc_trim.sv \
                       $(PHOSC_ROOT)/rtl/phosc_digital.sv
export SDC_FILE = $(PHOSC_FLOW)/phosc_digital.sdc

# slow and fast corners enclosing 1.71 to 1.89 V and 0 to 70 C
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
