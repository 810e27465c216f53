# mk/cosim.mk: the calibration logic's co-simulation library and its tests.
# Included by the top Makefile; alone: make -f mk/cosim.mk TARGET (from the repository root).
#
#   build/cosim/tokbiq_cal.so  rtl/tokbiq_cal_wrap.sv + rtl/tokbiq_cal.sv through ngspice's vlnggen
#                              script (Verilator), for d_cosim; log in build/cosim/vlnggen/; relinked
#                              with rtl/tokbiq_cal_cosim_init.cpp (random start state, COSIM_SEED)
#   build/cosim/seed2/tokbiq_cal.so  the same objects with the init file built for seed 2 (tests only)
#   rtl-lint                   Verilator -Wall lint, Yosys read_slang + synth + check
#   rtl-test                   tests/rtl/tb_tokbiq_cal.sv in Icarus; fails unless failures = 0 and
#                              reset_unknowns = 0
#   rtl-test-planted           the same bench on a copy with tests/rtl/bad_sar.patch applied;
#                              passes only when the bench reports failures > 0
#   cosim-smoke                benches/blocks/cosim_smoke.sp at tt through tools/simblock
#   cosim-start                tests/test_cosim_start.py: both libraries' start states (not all 0,
#                              not the same for two seeds) and their reset at the first clock edge
#
# vlnggen (/usr/local/share/ngspice/scripts/vlnggen) is run as `ngspice vlnggen -- ARGS`; the "--"
# keeps ngspice from reading Verilator's options as its own. It calls Verilator twice with ARGS: once
# --cc to read the port list, once --cc --build --exe with ngspice's shim (verilator_shim.cpp), adding
# only --CFLAGS -fpic and an include path; the make it starts uses Verilator's verilated.mk (-Os, no
# -march). Variables that could carry compiler flags into that make (MAKEFLAGS, CXXFLAGS, ...) are
# cleared, and the build fails if -march shows up in its log.
# It names the library after the first *.v argument; with *.sv sources it writes a file named ".so"
# in its working directory, which is moved to tokbiq_cal.so here.
#
# Initial state: ARGS carry --x-assign unique --x-initial unique, so every variable is reset through
# Verilator's random-reset call, whose mode and seed are settings of the model's VerilatedContext
# (0 and 0 unless set: every flop at 0). The shim makes that context itself and passes it no
# arguments, so the library is linked once more here: the same objects as vlnggen's own link line
# (shim, verilated, verilated_threads, the model's archive), plus rtl/tokbiq_cal_cosim_init.cpp,
# with --wrap on the model's constructor; the init file sets mode 2 (random) and the seed
# COSIM_SEED on the shim's context and then builds the model. The seed is fixed (COSIM_SEED := 1),
# so a run repeats. The Icarus bench (rtl-test) checks the unknown start-up state with X values
# (reset_unknowns), as before.

COSIM_MK := $(lastword $(MAKEFILE_LIST))
ROOT ?= $(abspath $(dir $(COSIM_MK))..)

NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
IVERILOG ?= iverilog
VVP      ?= vvp
VERILATOR ?= verilator
YOSYS    ?= yosys

RTL_CAL  := $(ROOT)/rtl/tokbiq_cal.sv
RTL_WRAP := $(ROOT)/rtl/tokbiq_cal_wrap.sv
RTL_TB   := $(ROOT)/tests/rtl/tb_tokbiq_cal.sv
RTL_BAD  := $(ROOT)/tests/rtl/bad_sar.patch

COSIM_DIR := $(ROOT)/build/cosim
COSIM_SO  := $(COSIM_DIR)/tokbiq_cal.so
COSIM_SO2 := $(COSIM_DIR)/seed2/tokbiq_cal.so
VLNGGEN_ARGS := --top-module tokbiq_cal_wrap --x-assign unique --x-initial unique
COSIM_SEED := 1
COSIM_INIT := $(ROOT)/rtl/tokbiq_cal_cosim_init.cpp
# vlnggen's Verilator folder (named after the first *.v argument; none here) and the model's
# constructor Vlng::Vlng(VerilatedContext*, const char*) by its symbol
COSIM_OBJ  := $(COSIM_DIR)/vlnggen/_obj_dir
COSIM_CTOR := _ZN4VlngC1EP16VerilatedContextPKc
COSIM_CXX  ?= g++
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

# $(call cosim_link,SEED,LIBRARY): the init file for SEED, then the library from vlnggen's objects
define cosim_link
	mkdir -p $(dir $(2))
	$(COSIM_CXX) -c -fpic -Os -DTOKBIQ_COSIM_SEED=$(1) -I$(VERILATOR_ROOT_DIR)/include \
	  -I$(VERILATOR_ROOT_DIR)/include/vltstd $(COSIM_INIT) -o $(dir $(2))cosim_init.o
	$(COSIM_CXX) --shared -Wl,--wrap=$(COSIM_CTOR) $(COSIM_OBJ)/verilator_shim.o \
	  $(COSIM_OBJ)/verilated.o $(COSIM_OBJ)/verilated_threads.o $(dir $(2))cosim_init.o \
	  $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread -o $(2)
	@nm $(2) | grep -q ' T __wrap_$(COSIM_CTOR)$$' || { echo "cosim: $(2) lacks the init wrapper" >&2; exit 1; }
endef

RTL_TEST_DIR    := $(ROOT)/build/rtl_test
RTL_YOSYS := read_slang $(RTL_CAL) $(RTL_WRAP) --top tokbiq_cal_wrap; hierarchy -top tokbiq_cal_wrap;
RTL_YOSYS += proc; check -assert; synth -flatten -top tokbiq_cal_wrap; check -assert; stat
RTL_PLANTED_DIR := $(ROOT)/build/rtl_planted

.PHONY: cosim rtl-lint rtl-test rtl-test-planted cosim-smoke cosim-start

cosim: $(COSIM_SO)

# the relative name also works when make runs in the repository root
ifeq ($(abspath $(CURDIR)),$(abspath $(ROOT)))
build/cosim/tokbiq_cal.so: $(COSIM_SO)
endif

$(COSIM_SO): $(RTL_WRAP) $(RTL_CAL) $(COSIM_INIT) $(COSIM_MK)
	rm -rf $(COSIM_DIR)/vlnggen $@
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u CXXFLAGS -u CFLAGS \
	  -u CPPFLAGS -u LDFLAGS $(NGSPICE) $(VLNGGEN) -- $(VLNGGEN_ARGS) $(RTL_WRAP) $(RTL_CAL) \
	  < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@if grep -q -e '-march' $(COSIM_DIR)/vlnggen/vlnggen.log; then \
	  echo "cosim: -march in the vlnggen compile (see $(COSIM_DIR)/vlnggen/vlnggen.log)" >&2; exit 1; fi
	@test -f $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/vlnggen.log; \
	  echo "cosim: vlnggen wrote no library" >&2; exit 1; }
	rm $(COSIM_DIR)/vlnggen/.so
	$(call cosim_link,$(COSIM_SEED),$@)

$(COSIM_SO2): $(COSIM_SO)
	$(call cosim_link,2,$@)

rtl-lint: $(RTL_CAL) $(RTL_WRAP)
	$(VERILATOR) --lint-only -Wall --top-module tokbiq_cal_wrap $(RTL_WRAP) $(RTL_CAL)
	mkdir -p $(RTL_TEST_DIR)
	$(YOSYS) -q -l $(RTL_TEST_DIR)/yosys.log -p '$(RTL_YOSYS)'
	@grep -E '^ +[0-9]+ +(cells|\$$_DFF)' $(RTL_TEST_DIR)/yosys.log | tail -5

rtl-test: $(RTL_CAL) $(RTL_TB)
	mkdir -p $(RTL_TEST_DIR)
	$(IVERILOG) -g2012 -Wall -o $(RTL_TEST_DIR)/tb_tokbiq_cal.vvp $(RTL_TB) $(RTL_CAL)
	cd $(RTL_TEST_DIR) && $(VVP) -n tb_tokbiq_cal.vvp > tb_tokbiq_cal.log 2>&1; cat tb_tokbiq_cal.log
	@grep -q '^failures = 0$$' $(RTL_TEST_DIR)/tb_tokbiq_cal.log && \
	 grep -q '^reset_unknowns = 0$$' $(RTL_TEST_DIR)/tb_tokbiq_cal.log || \
	 { echo "rtl-test: FAILED (see $(RTL_TEST_DIR)/tb_tokbiq_cal.log)" >&2; exit 1; }

rtl-test-planted: $(RTL_CAL) $(RTL_TB) $(RTL_BAD)
	rm -rf $(RTL_PLANTED_DIR)
	mkdir -p $(RTL_PLANTED_DIR)
	patch -s -o $(RTL_PLANTED_DIR)/tokbiq_cal.sv $(RTL_CAL) $(RTL_BAD)
	$(IVERILOG) -g2012 -o $(RTL_PLANTED_DIR)/tb_tokbiq_cal.vvp $(RTL_TB) $(RTL_PLANTED_DIR)/tokbiq_cal.sv
	cd $(RTL_PLANTED_DIR) && $(VVP) -n tb_tokbiq_cal.vvp > tb_tokbiq_cal.log 2>&1; \
	  grep -E '^(failures|reset_unknowns) = ' tb_tokbiq_cal.log
	@grep -qE '^failures = [1-9][0-9]*$$' $(RTL_PLANTED_DIR)/tb_tokbiq_cal.log && \
	 echo "rtl-test-planted: the planted bug was caught" || \
	 { echo "rtl-test-planted: FAILED, the bench missed the planted bug" >&2; exit 1; }

cosim-smoke: $(COSIM_SO)
	cd $(ROOT) && tools/simblock benches/blocks/cosim_smoke.sp tt

cosim-start: $(COSIM_SO) $(COSIM_SO2)
	cd $(ROOT) && python3 -m unittest tests.test_cosim_start -v
