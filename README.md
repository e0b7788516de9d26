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
SystemVerilog, synthesized onto sg13g2_stdcell and simulated in the loop as the
kit's transistor netlists.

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

All figures below come from the schematic (no block is drawn yet), with estimated
wire loads, in one run of `make check` on a clean clone (the CI job), whose
`signoff run signoff/fll.toml` ended SIGNOFF OPEN with every transistor row met.
The lock figures are measured from the lock bench's waveforms by `fll/lock.py`.

| Row (limit) | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| locked_frequency (15.76 to 16.24 MHz) | 15.998 MHz | 16.042 MHz | 15.999 MHz | lock bench |
| lock_time (at most 10 us) | 5.5 us | 7.0 us | 6.0 us | lock bench |
| step_overshoot (at most 15%) | 3.2% | 2.9% | 11.4% | lock bench |
| supply_current (at most 600 uA, tt) | 167 uA | | | lock bench, mean 10 to 11 us |
| buffer_phase_margin (at least 60 deg) | 81.4 deg | 89.1 deg | 74.3 deg | buffer_loop bench |
| vref2_startup (at most 5 us) | 2.12 us | 2.19 us | 2.27 us | startup bench |
| mismatch_error (3 sigma within 3%) | -0.72 to +0.94% | | | mismatch bench, 30 samples |
| vco_temperature_drift (within 4%, tt) | -0.25% | | | vco_temp bench |
| model_agreement (within 0.5%) | not built | | | |
| locked_drift (stretch, within 1%) | not built | | | |
| frequency_noise (stretch) | not built | | | |

At slow_cold the loop has not fully settled 5 us after the reference step (it
has moved 1.18% of the 2% by 16 us), so its overshoot figure is taken against
a final value that is still rising, and the locked VCTRL there is 0.78 V,
close to the amplifier's upper swing limit of 0.83 V. The fast_hot overshoot
read 13.8% in a hand run of the same deck with a 0.1 ns step limit and a
1 Tohm node shunt, so that figure depends on the solver's settings by about
2 points.

![Lock run at tt](doc/lock_tt.png)

A complete lock run took 25 minutes on one thread at tt and at fast_hot and
45 minutes at slow_cold, against a budget of 15 minutes,
and the whole CI job took 46 minutes on 8 cores. What is not met or not built
yet is listed in `signoff/pending`.

## Setting up and running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, a
Python with KLayout's `klayout` module (`$PYTHON_EXE`, for the layout) and the
sign-off command `signoff`, which are installed on the design machines and are
not installed by this project. Python packages come from `requirements.txt`.

    make layout     # draws the FVC pair into build/layout/fvc_pair.gds
    make lock       # builds logic and layout and runs the lock bench at the typical corner
    make check      # pytest, then signoff run on signoff/fll.toml and signoff/fvc_pair.toml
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
| rtl/ | The logic and its synthesis script |
| layout/ | The drawing script of the FVC pair |
| benches/ | ngspice decks, one for each transistor row of the specification |
| fll/ | Measurement code for the lock run |
| signoff/ | The sign-off configurations, the locked limits and the open items |
| crossings/ | The configuration that adds the crossings to the three corners |
| scripts/ | Logic netlist, lock plot and crossings report |
| doc/ | Design review, design notes, crossings and plots |
| tests/ | pytest cases of the measurement code, and the planted faults |
