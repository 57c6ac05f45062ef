# async_top for OpenROAD-flow-scripts
# `make block` runs it from the project's root and sets ABSENT_CLOCK_ROOT, WORK_HOME and NUM_CORES.
export DESIGN_NAME     = async_top
export DESIGN_NICKNAME = async_top
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ABSENT_CLOCK_ROOT)/blocks/async_top/async_top.v
export SDC_FILE      = $(ABSENT_CLOCK_ROOT)/blocks/async_top/async_top.sdc

# Row cells of the library: LEF and GDS from the synthesiser, Liberty from the characteriser
ABSENT_CLOCK_CELLS = async_c2_1 async_c2_2 async_c2n_1 async_c2r_1
export ADDITIONAL_LEFS = $(foreach c,$(ABSENT_CLOCK_CELLS),$(ABSENT_CLOCK_ROOT)/build/lef/$(c).lef)
export ADDITIONAL_GDS  = $(foreach c,$(ABSENT_CLOCK_CELLS),$(ABSENT_CLOCK_ROOT)/build/gds/$(c).gds)
export ADDITIONAL_LIBS = $(ABSENT_CLOCK_ROOT)/build/lib/absent_clock_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS  = $(ABSENT_CLOCK_ROOT)/build/lib/absent_clock_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ABSENT_CLOCK_ROOT)/build/lib/absent_clock_slow_1p08V_125C.lib

# Keep each stage's drive as the Verilog gives it
export DONT_USE_CELLS += $(ABSENT_CLOCK_CELLS)

# Fill cells only: the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's PDN refuses a 40 um core: its TopMetal1 straps do not fit (PDN-0185)
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80

export PLACE_DENSITY = 0.40
export OR_SEED = 17
