# Tokbiq: self-calibrating 455 kHz OTRA biquad on IHP SG13G2.
#
#   make cal        the main job: calibrate at tt from power-up (the cal bench through signoff sim, on the
#                   drawn core's extraction), then print the code, f0, Q and the cycles to done
#   make test       the project's own tests (measurements, logic, co-simulation, two codes); .ci/run
#                   calls it
#   make cosim      the calibration logic's co-simulation library (Verilator, vlnggen)
#   make ac | loop | psrr | thd | power | noise | cal_ripple | model
#                   one bench at tt through signoff sim (BENCH_FLAGS adds options, e.g. --corner ss_hot)
#   make blocks     the block decks under benches/blocks at tt
#   make ripple-phases  cal_ripple at every corner with all five rippled runs (TOKBIQ_RIPPLE_RUNS=all;
#                   the sign-off runs two of them); long, its results gate nothing
#   make rail-orders    the cal bench at tt with vdda before vddd and with vddd before vdda (review D7;
#                   TOKBIQ_RAIL_ORDER for the bench), one after the other, into RAILS_OUT/<order>;
#                   prints each order's code, f0, Q, done and cycles to done, and fails when a run
#                   fails or a figure is missing (long: two cal runs; its results gate nothing)
#   make cal-draws  the cal bench at tt over 24 mismatch draws (signoff sim --samples 24: seeds 1-8,
#                   the sign-off's own, and 16 more, 9-24), into DRAWS_OUT; prints the table of
#                   seeds 9-24 for doc/records.md (tools/draws.py), failed draws as rows, and
#                   fails when one did (long; outside CI; its results gate nothing)
#   make crossings  every block deck at the four corners and the crossings beyond them, into
#                   doc/crossings.md (long; outside CI; CROSSINGS_FLAGS="-j 1" for one run at a time)
#   make model-params   the model bench at the four corners (signoff sim, into MODEL_OUT), then
#                   model/params.svh from their fitted sets (tools/model_params.py; a generated file,
#                   committed with the commit and run that made it)
#   make model-map | model-thd | model-cal-draws
#                   records on the real-number model with model/params.svh (tools/model_records.py):
#                   the code-to-f0 map at every corner; LP THD against input amplitude; calibration
#                   over MODEL_DRAWS mismatch and corner draws with the calibration logic (share
#                   within +-4% and +-2%). Results go to doc/records.md with the commit; outside CI
#   make signoff    signoff run on each configuration in signoff/
#   make layout     the drawn core: layout/core.tcl in Magic -> build/layout/core.gds (never committed)
#   make core-png   doc/core_layout.png from that GDS (KLayout batch mode)
#   make plots      the datasheet's doc/plot_*.png (tools/plots.py; benches at tt; long; needs matplotlib)
#   make datasheet-tables  the results table in doc/datasheet.md from signoff run's values in build/signoff
#                   (tools/datasheet_tables.py; DATASHEET_RUN="..." names the run that wrote them)
#   make flow       the calibration logic through the stock OpenROAD flow, timed at slow and fast (the flow
#                   bench through signoff sim, benches/flow; about 1.5 minutes)
#   make logic      the logic bench and the reset test of the calibration logic around the model, in
#                   Icarus (the logic bench through signoff sim, benches/logic; under a minute)
#   make clean
# Only a last line of SIGNOFF PASS from `signoff run` is signed off.

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include mk/cosim.mk

SIGNOFF ?= signoff
CONFIG := signoff/tokbiq.toml
BENCH_FLAGS ?=
BENCHES := ac loop psrr thd power noise cal_ripple model
PYTHON ?= python3

.PHONY: all cal test unit two-codes blocks signoff clean $(BENCHES) ripple-phases rail-orders crossings cal-draws \
  layout core-png model-params model-map model-thd model-cal-draws flow logic

all: cosim

cal: cosim layout
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 $(BENCH_FLAGS)
	@log=build/signoff/tokbiq.sim.cal/spec/cal/tt/command.log; \
	 test -f $$log || { echo "cal: no log $$log"; exit 1; }; \
	 for n in code f0_khz q done_cycles start_to_done_cycles window_ns tran_s tran_cpu_s; do \
	   v=$$(grep -E "^$$n = " $$log | tail -1); \
	   test -n "$$v" || { echo "cal: figure $$n missing"; exit 1; }; echo "$$v"; done

$(BENCHES): cosim layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0 $(BENCH_FLAGS)

ripple-phases: cosim layout
	TOKBIQ_RIPPLE_RUNS=all $(SIGNOFF) sim $(CONFIG) cal_ripple --corner tt,ss_cold,ss_hot,ff_cold $(BENCH_FLAGS)

DRAWS_OUT ?= build/cal-draws

# the sim's own exit status says only that some draw failed; the table names each one, and
# tools/draws.py fails the target when any did
cal-draws: cosim layout
	@echo "cal-draws: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' (uncommitted changes)'), corner tt"
	-$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 24 --out $(DRAWS_OUT) $(BENCH_FLAGS)
	$(PYTHON) tools/draws.py $(DRAWS_OUT)/spec/cal 9 24

RAIL_ORDERS := vdda_first vddd_first
RAILS_OUT ?= build/rail-orders
RAIL_FIGURES := vdda_first code f0_khz q done_us done_cycles start_to_done_cycles bias_ok_us tran_s tran_cpu_s

rail-orders: cosim layout
	@echo "rail-orders: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' (uncommitted changes)'), corner tt"; \
	 fail=0; for o in $(RAIL_ORDERS); do \
	   out=$(RAILS_OUT)/$$o; t0=$$(date +%s); echo "rail-orders: $$o"; \
	   TOKBIQ_RAIL_ORDER=$$o $(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 --out $$out $(BENCH_FLAGS) \
	     || { echo "rail-orders: $$o: signoff sim failed"; fail=1; }; \
	   echo "$$o wall_s = $$(( $$(date +%s) - t0 ))"; \
	   log=$$out/spec/cal/tt/command.log; \
	   test -f $$log || { echo "rail-orders: $$o: no log $$log"; fail=1; continue; }; \
	   for n in $(RAIL_FIGURES); do \
	     v=$$(grep -E "^$$n = " $$log | tail -1); \
	     if test -n "$$v"; then echo "$$o $$v"; else echo "rail-orders: $$o: figure $$n missing"; fail=1; fi; \
	   done; \
	   want=0; test $$o = vdda_first && want=1; \
	   grep -qx "vdda_first = $$want" $$log || { echo "rail-orders: $$o: the bench ran another order"; fail=1; }; \
	 done; \
	 test $$fail = 0 || { echo "rail-orders: FAILED"; exit 1; }; echo "rail-orders: both orders ran"

MODEL_OUT ?= build/model-params
MODEL_DRAWS ?= 400

model-params: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out $(MODEL_OUT) $(BENCH_FLAGS)
	$(PYTHON) tools/model_params.py $(MODEL_OUT)/spec/model > build/params.svh.new
	mv build/params.svh.new model/params.svh

model-map:
	$(PYTHON) tools/model_records.py map

model-thd:
	$(PYTHON) tools/model_records.py thd

model-cal-draws:
	$(PYTHON) tools/model_records.py draws $(MODEL_DRAWS)

unit:
	$(PYTHON) -m unittest tests.test_margins tests.test_thd tests.test_cal_measures tests.test_spicerun tests.test_centring tests.test_crossings tests.test_draws tests.test_modelfit tests.test_datasheet_tables tests.test_flowreport tests.test_logicbench -v

two-codes:
	$(PYTHON) -m unittest tests.test_two_codes -v

test: unit two-codes rtl-lint rtl-test rtl-test-planted cosim-smoke cosim-start

crossings:
	$(PYTHON) tools/crossings.py $(CROSSINGS_FLAGS)

blocks:
	for d in benches/blocks/*.sp; do tools/simblock $$d tt > /dev/null || exit 1; echo "$$d ok"; done

signoff: cosim layout
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) $(SIGNOFF) run $$c ;; esac; done

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/gdsfix.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	grep -q '^wrote ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/gdsfix.py build/layout/core.gds

core-png: build/layout/core.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/core.gds doc/core_layout.png

plots: cosim layout
	@$(PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || { echo "plots: matplotlib is missing: $(PYTHON) -m pip install matplotlib"; exit 1; }
	$(PYTHON) tools/plots.py $(PLOTS_FLAGS)

datasheet-tables:
	$(PYTHON) tools/datasheet_tables.py $(if $(DATASHEET_RUN),--run "$(DATASHEET_RUN)")

flow:
	$(SIGNOFF) sim $(CONFIG) flow --samples 0 $(BENCH_FLAGS)

logic:
	$(SIGNOFF) sim $(CONFIG) logic --samples 0 $(BENCH_FLAGS)

clean:
	rm -rf build
