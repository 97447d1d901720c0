export DESIGN_NAME = calibration_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SAR_RTL)
export SDC_FILE      = $(SAR_SDC)
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Synthesis maps at the platform's typical Liberty; every repair after it and the final
# report time the kit's slow and fast corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
# About 150 cells. A fixed die keeps two met4 and two met5 straps of the stock grid on it.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5
