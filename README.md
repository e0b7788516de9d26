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

RESULTS_TABLE

## Setting up and running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys and the
sign-off command `signoff`, which are installed on the design machines and are
not installed by this project. Python packages come from `requirements.txt`.

    make lock     # builds the logic netlist and runs the lock bench at the typical corner
    make check    # pytest, then signoff run signoff/fll.toml over every corner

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
| benches/ | ngspice decks, one for each transistor row of the specification |
| fll/ | Measurement code for the lock run |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| doc/ | Design review and design notes |
| tests/ | pytest cases of the measurement code |
