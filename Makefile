# Build, tests and sign-off of the FLL
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC := build/logic
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic test lock plots signoff check clean

all: logic

logic: $(LOGIC)/fll_logic.sp

$(LOGIC)/cell_stubs.v: scripts/logic_spice.py
	mkdir -p $(LOGIC)
	$(PYTHON) scripts/logic_spice.py stubs --verilog $(STDCELL)/verilog/sg13g2_stdcell.v --out $@

$(LOGIC)/fll_logic.sp: rtl/fll_logic.sv rtl/fvc_sequencer.sv rtl/synth.tcl $(LOGIC)/cell_stubs.v scripts/logic_spice.py
	yosys -q -c rtl/synth.tcl -l $(LOGIC)/synth.log
	$(PYTHON) scripts/logic_spice.py finish --raw $(LOGIC)/fll_logic.raw.sp --netlist $(LOGIC)/fll_logic.v \
	  --verilog $(STDCELL)/verilog/sg13g2_stdcell.v --spice $(STDCELL)/spice/sg13g2_stdcell.spice --out $@

test:
	$(PYTHON) -m pytest -q tests

# The main job: one lock run at the typical corner
lock: logic
	signoff sim signoff/fll.toml lock --corner tt

# The datasheet's lock curve, from the last make lock
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_lock.py build/signoff/fll.sim.lock/spec/lock/tt/lock.csv --vdd 1.2 \
	  --title "lock bench, tt (1.2 V, 27 C), schematic, make lock" --out doc/lock_tt.png

signoff: logic
	signoff run signoff/fll.toml

check: test signoff

clean:
	rm -rf build
