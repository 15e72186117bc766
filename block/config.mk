# capreg_mfa on sky130hd

export DESIGN_NAME = capreg_mfa
export DESIGN_NICKNAME = capreg_mfa
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(KIMIRA_ROOT)/block/capreg_mfa.v
export SDC_FILE = $(KIMIRA_ROOT)/block/capreg_mfa.sdc

# Kimira cells as built
KIMIRA_CELLS = kimira__mfa_1 kimira__mfa_2 kimira__rdfxtp_1 kimira__hdr_1 kimira__hdr_2 kimira__aobuf_1
export ADDITIONAL_LEFS = $(foreach cell,$(KIMIRA_CELLS),$(KIMIRA_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(KIMIRA_ROOT)/build/lib/kimira__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(KIMIRA_CELLS),$(KIMIRA_ROOT)/build/gds/$(cell).gds)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Kimira cells untouched by the resizer
export PRE_FLOORPLAN_TCL = $(KIMIRA_ROOT)/block/keep_cells.tcl

# Header switches under the straps and KAPWR strips on met2, after the platform's grid
export POST_PDN_TCL = $(KIMIRA_ROOT)/block/post_pdn.tcl

# The flops stay free only while CTS connects their clock pins
export PRE_CTS_TCL = $(KIMIRA_ROOT)/block/release_flops.tcl
export POST_CTS_TCL = $(KIMIRA_ROOT)/block/keep_cells.tcl

export OR_SEED = 1
