# ==========================================================================
# rtl.mk    Build rules for the d_cosim digital models
# ==========================================================================

# --------------------------------------------------------------------------
# Tools and paths
# --------------------------------------------------------------------------

RTL_BUILD    ?= build/rtl
IVERILOG     ?= iverilog
VERILATOR    ?= verilator
CXX_SHARED   ?= g++
NGSPICE_SHIM ?= /usr/local/share/ngspice/scripts/src

RTL_FSM_SRC  := rtl/trim_fsm.sv rtl/trim_fsm_cosim.sv
RTL_TESTER   := benches/tester.sv

TESTER_PARAMS_link   := -GDRIVER=0
TESTER_PARAMS_driver := -GDRIVER=1

# one more CLK40 edge in reset starts the divide-by-2 flop in its other phase
TESTER_PARAMS_late   := -GDRIVER=0 -GRESET_EDGES=5

# --------------------------------------------------------------------------
# Kit cell models for the trim FSM's clock gate
# --------------------------------------------------------------------------

# FUNCTIONAL and an empty UNIT_DELAY give zero-delay cells, so the gated
# clock moves in the same time step as the free-running one.
HD_VERILOG   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
HD_MODELS    := $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
HD_DEFINES   := -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: rtl rtl-lint rtl-clean

rtl: $(RTL_BUILD)/trim_fsm.vvp $(RTL_BUILD)/tester_link.so $(RTL_BUILD)/tester_driver.so \
     $(RTL_BUILD)/tester_late.so

# --------------------------------------------------------------------------
# trim_fsm on Icarus (ivlng)
# --------------------------------------------------------------------------

$(RTL_BUILD)/trim_fsm.vvp: $(RTL_FSM_SRC)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall $(HD_DEFINES) -s trim_fsm_cosim -o $@ $(RTL_FSM_SRC) $(HD_MODELS)

# --------------------------------------------------------------------------
# Tester on Verilator
# --------------------------------------------------------------------------

# These steps follow ngspice's vlnggen script, run here so that both variants
# come from one source with their own parameters. The port headers are cut
# from the first Verilator pass and then compiled into the d_cosim shim.
$(RTL_BUILD)/tester_%.so: $(RTL_TESTER)
	rm -rf $(RTL_BUILD)/tester_$*_obj
	mkdir -p $(RTL_BUILD)/tester_$*_obj
	$(VERILATOR) --Mdir $(RTL_BUILD)/tester_$*_obj --prefix Vlng --cc \
	    --top-module tester_cosim $(TESTER_PARAMS_$*) $(RTL_TESTER)
	cd $(RTL_BUILD)/tester_$*_obj && \
	    sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' Vlng.h > inouts.h && \
	    sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' Vlng.h > inputs.h && \
	    sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' Vlng.h > outputs.h
	$(VERILATOR) --Mdir $(RTL_BUILD)/tester_$*_obj --prefix Vlng -j 1 \
	    --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SHIM) --cc --build --exe \
	    --top-module tester_cosim $(TESTER_PARAMS_$*) \
	    $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp \
	    $(abspath $(RTL_TESTER))
	$(CXX_SHARED) --shared \
	    $(RTL_BUILD)/tester_$*_obj/verilator_shim.o \
	    $(RTL_BUILD)/tester_$*_obj/verilated.o \
	    $(RTL_BUILD)/tester_$*_obj/verilated_threads.o \
	    $(RTL_BUILD)/tester_$*_obj/Vlng__ALL.a -pthread -o $@

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

rtl-lint:
	$(IVERILOG) -g2012 -Wall $(HD_DEFINES) -s trim_fsm_cosim -o /dev/null $(RTL_FSM_SRC) $(HD_MODELS)
	$(IVERILOG) -g2012 -Wall -s tester_cosim -o /dev/null $(RTL_TESTER)
	$(VERILATOR) --lint-only -Wall --top-module trim_fsm_cosim $(HD_DEFINES) $(RTL_FSM_SRC) \
	    $(addprefix -v ,$(HD_MODELS))
	$(VERILATOR) --lint-only -Wall -Wno-DECLFILENAME --top-module tester_cosim $(RTL_TESTER)

rtl-clean:
	rm -rf $(RTL_BUILD)
