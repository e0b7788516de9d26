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

The FVC pair is drawn (doc/fvc_pair_layout.png), and every loop bench simulates
its extraction (capacitance only) beside the other blocks' schematics, which
carry estimated wire loads. In the lock runs the logic's pin cells are
transistors and its core runs as events with the corner's SDF delays. The
figures below come from `.ci/run` on a clean clone of commit f6efe17 with an
empty HOME, and the lock figures are measured from the waveforms by the lock
command (`fll/lock_run.py`, with `fll/lock.py`).

| Row (limit) | tt | slow_cold | fast_hot |
|---|---|---|---|
| locked_frequency (15.76 to 16.24 MHz), extracted pair | 15.992 MHz | 15.995 MHz | 16.007 MHz |
| lock_time (at most 10 us) | 6.0 us | 7.0 us | 5.5 us |
| step_overshoot (at most 15%) | 0.90% | 0.32% | 0.45% |
| supply_current (at most 600 uA, tt): loop + logic core | 168.7 uA (166.0 + 2.7) | | |
| vctrl_headroom (at least 0.35 V, own row) | 0.69 V | 0.41 V | 0.97 V |
| lock_phase_errors (none, own row) | 0 | 0 | 0 |
| phases gaps, share to reset and reset to share (at least 0.3 ns, own rows, transistor logic) | 0.80, 0.75 ns | 1.05, 0.96 ns | 0.71, 0.69 ns |
| clocked IB_EA, against 3 uA in the DC and AC benches | 3.30 uA | 3.48 uA | 2.88 uA |
| locked FVC outputs VA, VB | 0.608, 0.609 V | 0.590, 0.591 V | 0.582, 0.582 V |
| buffer_phase_margin (at least 60 deg) | 81.6 deg | 89.2 deg | 74.4 deg |
| vref2_startup (at most 5 us) | 2.16 us | 2.19 us | 2.18 us |
| mismatch_error (3 sigma within 3%), extracted pair | -1.27 to +1.24% | | |
| vco_temperature_drift (within 4%, tt, eight temperatures) | +1.41% (at 100 C) | | |

The local loops (bias_loops, schematic) have 60.2 to 66.7 deg of phase margin
in fll_ref's VX/R_Q loop and 72.0 to 93.1 deg in the VCO's floor loop, and the
sampled reference loop overshoots by 15.1 to 18.6% per period after a current
step, with no alternation. The phases bench runs the logic alone as transistors
with the pair's extraction and the reference as its loads, and its core draws
2.7 uA at tt, which the lock command adds to the loop's current.

In that run the lock runs took 31.0 (tt), 31.1 (slow_cold) and 29.5 (fast_hot)
minutes of ngspice CPU, with 150,576, 148,909 and 143,506 time points, of which
40,416, 39,204 and 36,994 were rejected, against the plan's 20 min (listed in
`signoff/pending`). The lock deck runs with a charge tolerance of 1 fC and a
0.5 ns step limit. A copy of the fast_hot run with the limit halved moved the
locked frequency by -0.0002% and the overshoot by -0.005 points.

`signoff run signoff/fll.toml` ended SIGNOFF OPEN, with 17 of 23 spec items
met and every failing item in `signoff/pending`, and the planted circuit fault
(a PTAT sink in fll_ref ten times too wide) was caught by vco_temp.
`signoff run signoff/fvc_pair.toml` ended SIGNOFF PASS: no DRC error, an LVS
match, 20,532 um2, and the fvc bench (extracted) at 0.610 V (tt), 0.591 V
(slow_cold) and 0.584 V (fast_hot) for both FVCs; the planted layout fault (one
capacitor unit in the wrong group) is caught by LVS. CI took 44.8 min wall and
213 CPU-min on 8 cores, against 45 min and 150 CPU-min. Three all-transistor
lock runs of `make lock-transistor` shared the machine with it, at the lowest
priority for its first 22 minutes and at normal priority after that. Of the
CPU time the lock commands took about 100 min, the fvc bench of the pair 50 min
(its logic is still all transistors) and the 30 mismatch samples 48 min.

The stretch row locked_drift has not been through CI yet. It comes from one
`signoff sim signoff/fll.toml lock_drift --corner tt` on the working tree after
commit 9b14a49, which ran the unchanged lock deck at three temperatures as three
ngspice processes side by side, pinned to two cores. The 27 C run gave the
same locked frequency and the same 150,576 time points as the CI lock run at tt.

| Temperature | Locked frequency | Drift against 27 C | Lock time | Phase errors | ngspice CPU | Time points |
|---|---|---|---|---|---|---|
| -40 C | 16.0002 MHz | +0.051% | 5.5 us | 0 | 25.5 min | 151,522 |
| 27 C | 15.9920 MHz | | 6.0 us | 0 | 25.5 min | 150,576 |
| 125 C | 15.9733 MHz | -0.117% | 3.5 us | 0 | 23.1 min | 141,028 |

The row reads the drift furthest from zero, -0.117%, against ±1%. The three
runs took 37.4 min of wall time. The events take the typ Liberty delays (25 C)
at all three temperatures, because that is the only Liberty corner of the tt
process.

The integral gain of the loop (`make loop-gain`, schematic blocks) is
0.720 per us at tt and spreads 1.17:1 over the three corners and 2.34:1 over
the crossings, against the plan's 2:1 and 3:1. At the four crossings
(`make crossings` on commit 7f3883c, with the logic as transistors) the lock
deck locked at 15.995 to 16.055 MHz, with the largest overshoot (8.6%) at
slow_cold_bcs and the longest lock time (9.0 us) at fast_hot_low_wcs, where the
gain is lowest. Every crossing run is recorded in doc/crossings.rst. What is not
met or not built yet is listed in `signoff/pending`.

![Lock run at tt](doc/lock_tt.png)

## Setting up and running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice (with its
Icarus bridge for d_cosim), Yosys, Icarus Verilog, OpenSTA (`sta`, for the
core's SDF), a Python with KLayout's `klayout` module (`$PYTHON_EXE`, for the
layout) and the sign-off command `signoff`, which are installed on the design
machines and are not installed by this project. Python packages come from
`requirements.txt`.

    make layout     # draws the FVC pair into build/layout/fvc_pair.gds
    make logic      # synthesis, the transistor and co-simulated views, the core's events and SDFs
    make lock       # builds logic and layout and runs the lock bench at the typical corner
    make lock-transistor  # the lock bench at the three corners with the whole logic as transistors
    make check      # pytest, then signoff run on signoff/fll.toml and signoff/fvc_pair.toml
    make lock-duty  # the lock bench at tt with REF at 30% and 70% duty
    make loop-gain  # factors of the integral gain at the corners and crossings
    make crossings  # each block's shortest bench at the crossings, outside CI, into doc/crossings.rst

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
| layout/ | The drawing script of the FVC pair |
| benches/ | ngspice decks, one for each transistor row of the specification |
| fll/ | The lock and locked-drift commands, and measurement code for the lock run, the phases and the VCO's drift |
| signoff/ | The sign-off configurations, the locked limits and the open items |
| crossings/ | Configurations of the make targets outside CI: the crossings, the loop gain and the all-transistor lock run |
| scripts/ | Logic netlists and events, lock plot, crossings report and loop-gain table |
| doc/ | Design review, design notes, crossings and plots |
| tests/ | pytest cases of the measurement code, and the planted faults |
