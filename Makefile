# Build, tests and sign-off of the FLL
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC := build/logic
PYTHON ?= python3
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic layout test lock lock-duty loop-gain plots signoff check clean crossings

all: logic

logic: $(LOGIC)/fll_logic.sp

$(LOGIC)/cell_stubs.v: scripts/logic_spice.py
	mkdir -p $(LOGIC)
	$(PYTHON) scripts/logic_spice.py stubs --verilog $(STDCELL)/verilog/sg13g2_stdcell.v --out $@

$(LOGIC)/fll_logic.sp: rtl/fll_logic.sv rtl/fvc_sequencer.sv rtl/synth.tcl $(LOGIC)/cell_stubs.v scripts/logic_spice.py
	yosys -q -c rtl/synth.tcl -l $(LOGIC)/synth.log
	$(PYTHON) scripts/logic_spice.py finish --raw $(LOGIC)/fll_logic.raw.sp --netlist $(LOGIC)/fll_logic.v \
	  --verilog $(STDCELL)/verilog/sg13g2_stdcell.v --spice $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

# The FVC pair, drawn from the kit's PCells
layout:
	$(PYTHON_EXE) layout/fvc_pair.py build/layout/fvc_pair.gds

test:
	$(PYTHON) -m pytest -q tests

# The main job: one lock run at the typical corner
lock: logic layout
	signoff sim signoff/fll.toml lock --corner tt

# The lock deck at tt with REF at the ends of its duty-cycle range, two runs side by side
lock-duty: logic layout
	signoff sim signoff/fll.toml lock --corner tt --at duty=0.3,0.7 -j 2 --out build/lock_duty

# Factors of the integral gain at the corners and crossings, outside CI
loop-gain: logic layout
	$(PYTHON) scripts/loop_gain.py --out build/loop_gain -j 2

# The datasheet's lock curve, from the last make lock
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_lock.py build/signoff/fll.sim.lock/spec/lock/tt/lock.csv --vdd 1.2 \
	  --title "lock bench, tt (1.2 V, 27 C), extracted FVC pair, make lock" --out doc/lock_tt.png

signoff: logic layout
	signoff run signoff/fll.toml
	signoff run signoff/fvc_pair.toml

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
