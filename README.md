# FLL: a ×8 frequency-locked loop on IHP SG13G2

This IP multiplies a 2 MHz reference by 8 and delivers 16 MHz on chip, with no
off-chip loop filter and no trim. The frequency is compared, not the phase. Two
matched charge-redistribution switched-capacitor frequency-to-voltage converters
(FVCs) turn the reference and the VCO output divided by 8 into voltages, an
error amplifier integrates their difference onto the control node VCTRL, and a
temperature-compensated relaxation VCO turns VCTRL into frequency. Its upper
threshold VREF2 falls with temperature so that the R·C·ΔV product of the ramp,
and with it the free-running frequency, stays flat. The approach follows
*Design of Temperature Stable FLL Circuit* (J.-H. Choi, KIMICS, 2010),
sections II and III.

Every analog block is a hand-written SPICE subcircuit on sg13_lv MOS, rppd
resistors and cap_cmim capacitors. The divider and the FVC phase sequencers are
SystemVerilog, synthesized onto sg13g2_stdcell. In the loop the kit cells at the
logic's pins (input buffers, a driver on each phase line, the CLK buffer) run as
the kit's transistor netlists, and the core between them runs as events in
Icarus Verilog through ngspice's d_cosim, with the corner's gate delays from an
SDF. The all-transistor logic stays as `make lock-transistor`.

```
REF ──► seq A ──► FVC A ──► buffer A ──► VM1 ─┐(−)
          │          ▲ I_C                     error amp ──► VCTRL ──► VCO ──► CLK (16 MHz)
          └─► SC current reference                                             │
                     ▼ I_C                     ┌(+)                            │
RST_N ─► logic    FVC B ──► buffer B ──► VM2 ──┘                               │
          seq B ◄── ÷8 ◄──────────────────────────────────────────────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one domain for analog and logic |
| REF | in | 2 MHz CMOS reference, duty cycle 30 to 70% |
| RST_N | in | Active low. Resets the logic, holds VCTRL at VSS and presets both FVC hold capacitors to VDD |
| CLK | out | 16 MHz from a kit buffer |

## Results

The datasheet (doc/datasheet.rst) gives the design, the ports, the operating
conditions, the electrical table with the crossings beside it, the CLK
output's duty cycle and edges, the error budget, the noise estimate and the
curves. The summary here agrees with it.

The FVC pair is drawn (doc/fvc_pair_layout.png), and every loop bench simulates
its extraction (capacitance only) beside the other blocks' schematics, which
carry estimated wire loads. In the lock runs the logic's pin cells are
transistors and its core runs as events with the corner's SDF delays. The
figures below come from `.ci/run` on a clean clone of commit 04e1f28 with an
empty HOME, and the lock figures are measured from the waveforms by the lock
command (`fll/lock_run.py`, with `fll/lock.py`). Figures marked model come from
the loop model (`fll/model.py`) with parameters from block runs made in the same
command at the same corner.

| Row (limit) | tt | slow_cold | fast_hot |
|---|---|---|---|
| locked_frequency (15.76 to 16.24 MHz), extracted pair | 15.990 MHz | 15.996 MHz | 16.006 MHz |
| lock_time (at most 10 us) | 5.0 us | 4.0 us | 4.5 us |
| step_overshoot (at most 15%) | 1.95% | 0.27% | 0.96% |
| supply_current (at most 600 uA, tt): loop + logic core | 168.7 uA (166.0 + 2.7) | | |
| model_agreement (within 0.5%): model against transistors, same command | +0.024% | -0.014% | -0.161% |
| locked frequency, model | 15.994 MHz | 15.994 MHz | 15.980 MHz |
| model_lock_time (at most 10 us, own row), model | 4.0 us | 5.0 us | 4.5 us |
| model_step_overshoot (at most 15%, own row), model | 0.55% | 0.97% | 0.84% |
| frequency_noise (stretch), 1 kHz to 1 MHz, model estimate from .noise | 5.51 kHz rms | 4.55 kHz rms | 6.05 kHz rms |
| vctrl_headroom (at least 0.35 V, own row) | 0.69 V | 0.41 V | 0.97 V |
| lock_phase_errors (none, own row) | 0 | 0 | 0 |
| phases gaps, share to reset and reset to share (at least 0.3 ns, own rows, transistor logic) | 0.79, 0.75 ns | 1.04, 0.96 ns | 0.71, 0.69 ns |
| clocked IB_EA, against 3 uA in the DC and AC benches | 3.30 uA | 3.48 uA | 2.88 uA |
| locked FVC outputs VA, VB | 0.608, 0.609 V | 0.590, 0.591 V | 0.582, 0.582 V |
| CLK duty cycle and slowest 10 to 90% rise and fall into 50 fF, 10 to 11 us | 47.4%, 0.093, 0.071 ns | 49.4%, 0.133, 0.106 ns | 48.5%, 0.073, 0.061 ns |
| buffer_phase_margin (at least 60 deg) | 81.6 deg | 89.2 deg | 74.4 deg |
| vref2_startup (at most 5 us) | 2.16 us | 2.19 us | 2.18 us |
| mismatch_error (3 sigma within 3%), extracted pair | -1.27 to +1.24% | | |
| vco_temperature_drift (within 4%, tt, eight temperatures) | +1.41% (at 100 C) | | |

The noise figure is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model bench takes .noise of the FVCs,
buffers and amplifier at their operating points and carries it through the
model's loop.

The model bench also prints the error budget of the locked frequency, each
untrimmed error on its own. At tt (same run) it reads:

| Error | Figure | Source |
|---|---|---|
| FVC pair offset (VA - VB at the same frequency) | +0.033% | extracted pair |
| Amplifier offset | -0.098% | schematic |
| Buffer offsets | below 0.001% | schematic |
| Finite gain of the integrator | +0.026% | schematic |
| Sum of the four above (systematic) | -0.039% | model |
| Mismatch, 3 sigma of three fixed seeds (pair, buffers, amplifier) | 0.90% | extracted pair |
| Total, systematic plus 3 sigma | 0.94% | model |
| Droop of one hold node over half a REF period, common to both FVCs | 0.62% | extracted pair |
| Free-running drift from -40 to 125 C left through the finite gain | +0.003% | schematic |
| REF at 30% and 70% duty, beyond the pair offset | +0.41%, -0.44% | extracted pair |

The droop is shared by both FVCs and cancels at lock, and the duty figures hold
only for a reference away from 50%, so neither is in the total. The lock deck
itself, at tt with REF at 30% and 70% duty (`make lock-duty` on commit
04e1f28), locked at 16.071 and 15.921 MHz, +0.51% and -0.43% from the 50%
run.

The logic's own rows come from the same CI run. The self-checking bench ran
in Icarus on the RTL and on the cell netlist with REF at 30, 50 and 70% duty
and at 2.04 MHz, and found no failed check. The reset test found no unknown
output. The kit's ORFS flow placed and routed the cell netlist that the loop
simulates, and its slack is the worst of the slow and fast Liberty corners
with a 5% derate.

| Row (limit) | Figure |
|---|---|
| logic_bench (no failed check) | 0 |
| logic_reset (no unknown output) | 0 |
| flow_setup_slack (at least 0) | 28.60 ns (slow corner, clk_vco at 34 MHz) |
| flow_hold_slack (at least 0) | 0.133 ns (fast corner, divided clock) |
| flow_route_violations (none) | 0 |

The local loops (bias_loops, schematic) have 60.2 to 66.7 deg of phase margin
in fll_ref's VX/R_Q loop and 72.0 to 93.1 deg in the VCO's floor loop, and the
sampled reference loop overshoots by 15.2 to 18.6% per period after a current
step, with no alternation. The phases bench runs the logic alone as transistors
with the pair's extraction and the reference as its loads, and its core draws
2.7 uA at tt, which the lock command adds to the loop's current.

The stretch row locked_drift comes from the lock_drift command in the same CI
run. It runs the unchanged lock deck at three temperatures as three ngspice
processes side by side, which took 14.0 min of wall time.

| Temperature | Locked frequency | Drift against 27 C | Lock time | Phase errors | ngspice CPU | Time points |
|---|---|---|---|---|---|---|
| -40 C | 15.9991 MHz | +0.055% | 4.5 us | 0 | 12.7 min | 152,591 |
| 27 C | 15.9903 MHz | | 5.0 us | 0 | 12.6 min | 149,918 |
| 125 C | 15.9939 MHz | +0.023% | 7.0 us | 0 | 12.0 min | 142,541 |

The row reads the drift furthest from zero, +0.055%, against ±1%. The events
take the typ Liberty delays (25 C) at all three temperatures, because that is
the only Liberty corner of the tt process.

In that run the lock runs took 12.8 (tt), 12.7 (slow_cold) and 12.3 (fast_hot)
minutes of ngspice CPU, with 149,918, 148,587 and 143,423 time points, of which
40,209, 39,221 and 36,876 were rejected, against the plan's 20 min, with every
core of the machine busy. On the earlier design machine the lock runs of
commit f6efe17 took 31.0, 31.1 and 29.5 min with nearly the same time points
(150,576, 148,909 and 143,506), so the CPU figures depend on the machine. The
lock deck runs with a charge tolerance of 1 fC and a 0.5 ns step limit. With
the limit halved, a copy of the fast_hot run of commit f6efe17 moved the
locked frequency by -0.0002% and the overshoot by -0.005 points, and the lock
command at fast_cold_high_bcs, where the overshoot is largest, moved them by
-0.0006% and -0.04 points (hand copy of commit 04e1f28's tree).

`signoff run signoff/fll.toml` ended SIGNOFF PASS, with 25 of 25 spec items
met, and each of the three planted faults in its configuration was caught: a
PTAT sink in fll_ref ten times too wide, by vco_temp; an integrating capacitor
drawn with half its side, by the model's overshoot row; and sequencer B clocked
from the divider's second bit, by the logic bench.
`signoff run signoff/fvc_pair.toml` ended SIGNOFF PASS: no DRC error, an LVS
match, 20,532 um2, and the fvc bench (extracted) at 0.610 V (tt), 0.591 V
(slow_cold) and 0.584 V (fast_hot) for both FVCs; the planted layout fault (one
capacitor unit in the wrong group) is caught by LVS. CI took 22.7 min wall and
133.5 CPU-min on this machine's 8 cores (user and system time of `.ci/run`
under `/usr/bin/time -v`), against 45 min and 150 CPU-min. CI on a clean clone
of commit 9e277eb, whose later commits change documents and one test, gave the
same figures and both SIGNOFF PASS, in 22.4 min wall and 134.7 CPU-min.

The integral gain of the loop (`make loop-gain` on commit 04e1f28, schematic
blocks) is 0.719 per us at tt and spreads 1.17:1 over the three corners and
2.79:1 over the five crossings, against the plan's 2:1 and 3:1. It peaks at
fast_cold_high_bcs (ff, 1.32 V, -40 C, bcs passives) and is lowest at
fast_hot_low_wcs. At the five crossings (`make crossings` on commit 04e1f28,
core as events) the lock deck locked at 15.988 to 16.023 MHz in 4.0 to 7.0 us,
with the largest overshoot (10.6%) at fast_cold_high_bcs, and the model agreed
with the transistors within -0.284 to +0.023%. Every crossing run is recorded
in doc/crossings.rst. What is not met yet is listed in `signoff/pending`, with
its best figure.

![Lock runs at the three corners](doc/lock_corners.png)

## Setting up and running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice (with its
Icarus bridge for d_cosim), Yosys, Icarus Verilog, OpenSTA (`sta`, for the
core's SDF), OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME` (for the
logic's flow), a Python with KLayout's `klayout` module (`$PYTHON_EXE`, for the
layout) and the sign-off command `signoff`, which are installed on the design
machines and are not installed by this project. Python packages come from
`requirements.txt`.

    make layout     # draws the FVC pair into build/layout/fvc_pair.gds
    make logic      # synthesis, the transistor and co-simulated views, the core's events and SDFs
    make lock       # builds logic and layout and runs the lock bench at the typical corner
    make check      # pytest, then signoff run on signoff/fll.toml and signoff/fvc_pair.toml
    make flow       # the logic through the kit's ORFS flow, in build/flow
    make lock-transistor  # the lock bench at the three corners with the whole logic as transistors
    make lock-duty  # the lock bench at tt with REF at 30% and 70% duty
    make loop-gain  # factors of the integral gain at the corners and crossings
    make crossings  # each block's shortest bench at the crossings, outside CI, into doc/crossings.rst
    make vco-max    # the VCO's frequency with VCTRL at VDD at the three corners, for the flow's constraints
    make fvc-curve  # FVC B's output across its input frequency at the three corners
    make datasheet-plots DATASHEET_RUNS=... DATASHEET_RUN=...  # the datasheet's curves from a signoff run
    make logic-layout-png  # the routed logic's picture, doc/logic_layout.png

`signoff` is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending` with its reason. CI (`.ci/run`) installs the Python
packages, builds the logic from source, prints `signoff/pending` and runs
`make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One leaf cell a file, and the top `fll` |
| rtl/ | The logic, its synthesis script and the SDF script of its core |
| flow/ | The logic's settings and constraints for the kit's ORFS flow |
| layout/ | The drawing script of the FVC pair |
| benches/ | ngspice decks, one for each transistor row of the specification, and the logic's Icarus testbenches |
| fll/ | The lock, locked-drift, model, logic and flow commands, the loop model with its block runs and noise estimate, and measurement code for the lock run, the phases and the VCO's drift |
| signoff/ | The sign-off configurations, the locked limits and the open items |
| crossings/ | Configurations of the make targets outside CI: the crossings, the loop gain, the all-transistor lock run and the VCO's highest frequency |
| scripts/ | Logic netlists and events, the datasheet's curves, the routed logic's picture, crossings report and loop-gain table |
| doc/ | Datasheet, design review, design notes, crossings and plots |
| tests/ | pytest cases of the measurement code, and the planted faults |
