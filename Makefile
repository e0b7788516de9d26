# Build, tests and sign-off of the FLL
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC := build/logic
PYTHON ?= python3
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic layout test lock lock-transistor lock-duty loop-gain signoff check clean crossings \
  vco-max flow logic-layout-png datasheet-plots fvc-curve

all: logic

LIBERTY := $(STDCELL)/lib/sg13g2_stdcell
SDF_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

# The transistor netlist, the co-simulated and metered views, and the core's events with their delays
logic: $(LOGIC)/fll_logic_transistor.sp $(LOGIC)/fll_logic_cosim.sp $(LOGIC)/fll_logic_events.vvp \
  $(foreach corner,$(SDF_CORNERS),$(LOGIC)/fll_logic_core.$(corner).sdf)

$(LOGIC)/cell_stubs.v: scripts/logic_spice.py
	mkdir -p $(LOGIC)
	$(PYTHON) scripts/logic_spice.py stubs --verilog $(STDCELL)/verilog/sg13g2_stdcell.v --out $@

$(LOGIC)/fll_logic.v: rtl/fll_logic.sv rtl/fll_logic_core.sv rtl/fvc_sequencer.sv rtl/synth.tcl $(LOGIC)/cell_stubs.v
	yosys -q -c rtl/synth.tcl -l $(LOGIC)/synth.log

$(LOGIC)/fll_logic_transistor.sp: $(LOGIC)/fll_logic.v scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py finish --raw $(LOGIC)/fll_logic.raw.sp --netlist $(LOGIC)/fll_logic.v \
	  --verilog $(STDCELL)/verilog/sg13g2_stdcell.v --spice $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

$(LOGIC)/fll_logic_cosim.sp: $(LOGIC)/fll_logic_transistor.sp scripts/logic_events.py
	$(PYTHON) scripts/logic_events.py views --netlist $(LOGIC)/fll_logic.v --spice $< --out $(LOGIC)

$(LOGIC)/fll_logic_events.v: $(LOGIC)/fll_logic.v scripts/logic_events.py
	$(PYTHON) scripts/logic_events.py top --netlist $< --out $@

# -gspecify, or Icarus drops the cells' delay paths that the SDF fills in
$(LOGIC)/fll_logic_events.vvp: $(LOGIC)/fll_logic_events.v $(LOGIC)/fll_logic.v
	iverilog -gspecify -s fll_logic_events -o $@ $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
	  $(LOGIC)/fll_logic.v $< > $(LOGIC)/iverilog.log 2>&1 || { cat $(LOGIC)/iverilog.log; exit 1; }

$(LOGIC)/fll_logic_core.%.sdf: $(LOGIC)/fll_logic.v rtl/sdf.tcl scripts/logic_events.py
	LIBERTY=$(LIBERTY)_$*.lib SDF=$@.raw sta -no_init -exit rtl/sdf.tcl > $@.log 2>&1 || { cat $@.log; exit 1; }
	$(PYTHON) scripts/logic_events.py sdf --sdf $@.raw --out $@

# The FVC pair, drawn from the kit's PCells
layout:
	$(PYTHON_EXE) layout/fvc_pair.py build/layout/fvc_pair.gds

test:
	$(PYTHON) -m pytest -q tests

# The main job: one lock run at the typical corner, the logic's core as events
lock: logic layout
	signoff sim signoff/fll.toml lock --corner tt

# The lock run with the whole logic as transistors, at the three corners side by side,
# outside CI. A power-up with RST_N held high needs this view: events have no reset state.
lock-transistor: logic layout
	signoff sim crossings/lock_transistor.toml lock -D logic=transistor -j 3 --out build/lock_transistor

# FVC B's output across its input frequency at the three corners, for the datasheet;
# I_C stays set by REF at 2 MHz, as at lock
FVC_PERIODS := 400n,440n,480n,500n,520n,560n
fvc-curve: layout
	signoff sim signoff/fvc_pair.toml fvc --corner tt,slow_cold,fast_hot --at perb=$(FVC_PERIODS) -j 3 --out build/fvc_curve

# The lock deck at tt with REF at the ends of its duty-cycle range, two runs side by side
lock-duty: logic layout
	signoff sim signoff/fll.toml lock --corner tt --at duty=0.3,0.7 -j 2 --out build/lock_duty

# The logic through the kit's ORFS flow by hand; the flow bench runs the same
# script in its own run folder
flow: logic
	$(PYTHON) -m fll.flow --work build/flow

# Picture of the routed logic for doc/, from a fresh make flow
logic-layout-png: flow
	$(PYTHON_EXE) scripts/logic_layout_png.py build/flow/results/ihp-sg13g2/fll_logic/base/6_final.gds \
	  --out doc/logic_layout.png

# The VCO's fastest clock (VCTRL at VDD) at each corner, one at a time, outside CI.
# The highest sets CLK_VCO in flow/constraint.sdc.
VCO_MAX_CORNERS := tt slow_cold fast_hot

vco-max:
	for corner in $(VCO_MAX_CORNERS); do \
	  signoff sim crossings/vco_max.toml vco_max --corner $$corner --out build/vco_max/$$corner || exit 1; \
	done

# Factors of the integral gain at the corners and crossings, outside CI
loop-gain: logic layout
	$(PYTHON) scripts/loop_gain.py --out build/loop_gain -j 2

# The datasheet's curves from the run folders of the last signoff run. DATASHEET_RUN names
# that run in each title, for example the commit that CI ran.
DATASHEET_RUNS ?= build/signoff/fll/spec
DATASHEET_RUN ?= signoff run signoff/fll.toml
datasheet-plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py --runs $(DATASHEET_RUNS) --run "$(DATASHEET_RUN)" --out doc

# The pair's configuration runs beside the loop's on two cores, its log shown after
signoff: logic layout
	signoff run signoff/fvc_pair.toml -j 2 > build/signoff_fvc_pair.log 2>&1 & pair=$$!; \
	signoff run signoff/fll.toml; loop=$$?; \
	wait $$pair; drawn=$$?; cat build/signoff_fvc_pair.log; \
	[ $$loop -eq 0 ] && [ $$drawn -eq 0 ]

check: test signoff

# Each block's shortest bench and the lock deck at the crossings of the specified ranges,
# outside CI. One thread a run, the runs side by side; every run, failed or not, lands
# in doc/crossings.rst.
CROSSING_CONFIG := crossings/fll_crossings.toml
CROSSING_BENCHES ?= buffer_loop startup vco_temp bias_loops mismatch lock
CROSSING_SAMPLES ?= 3
CROSSING_JOBS ?= $(shell nproc)
CROSSING_RUNS := build/crossings

crossings: logic layout
	mkdir -p $(CROSSING_RUNS)
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $$($(PYTHON) scripts/crossings.py corners $(CROSSING_CONFIG)); do echo $$bench $$corner; done; \
	done | xargs -P $(CROSSING_JOBS) -n 2 sh -c 'run=$(CROSSING_RUNS)/$$0.$$1; extra=; \
	  [ $$0 = mismatch ] && extra="--samples $(CROSSING_SAMPLES)"; rm -f $$run.log $$run.status; \
	  signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 -j 1 $$extra --out $$run > $$run.log 2>&1; \
	  echo $$? > $$run.status'
	$(PYTHON) scripts/crossings.py report --config $(CROSSING_CONFIG) --runs $(CROSSING_RUNS) --out doc/crossings.rst

clean:
	rm -rf build
