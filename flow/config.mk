# Conversion control on sky130hd

export DESIGN_NAME     = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/adc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/adc_ctrl.sdc

# Give ABC the 1 us period in ps
# The flow would read it from the SDC, which is in ns and names it by a variable.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# Repair and time both ends of the supply and temperature range
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
