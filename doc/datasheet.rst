FLL datasheet
=============

The FLL is an on-chip frequency-locked loop for SG13G2. It multiplies a 2 MHz
reference (REF) by 8 and delivers 16 MHz on CLK, held within 1.5% from 1.08 to
1.32 V and -40 to 125 C, with no off-chip loop filter and no trim.

Design
------

The loop compares frequencies, not phases. Two copies of one switched-capacitor
frequency-to-voltage converter (FVC) sit side by side in one matched layout.
FVC A runs on REF and FVC B on the VCO's output divided by 8. Each charges a
sampling capacitor C1 with a current I_C for exactly one period of its input
clock and shares the charge with a hold capacitor C2, so its output falls as
its input frequency rises (V = I_C / (C1 f)). I_C comes from a
switched-capacitor reference clocked by REF, so at lock both FVCs sit at
VX C_R / C1, about 0.6 V, whatever the passive corner. Two unity-gain buffers
pass the FVC outputs to a folded-cascode error amplifier, which integrates
their difference on C_INT (with R_Z in series) and drives the control node
VCTRL. A slow VCO reads as VM2 > VM1 and VCTRL rises.

The VCO is a relaxation oscillator. A current set by VCTRL and a floor
current charge a cap_cmim capacitor between VREF1 and VREF2, two comparators
detect the thresholds and an SR latch turns the ramp round. The bias circuit
pulls VREF2 down with temperature by as much as R C rises and the comparator
delays grow, so the free-running frequency stays flat and VCTRL stays near the
middle of its range at every temperature. The loop then removes only what is
left. The divider and the two FVC sequencers are SystemVerilog on
sg13g2_stdcell.

::

   REF ──► seq A ──► FVC A ──► buffer A ──► VM1 ─┐(−)
             │          ▲ I_C                     error amp ──► VCTRL ──► VCO ──► CLK (16 MHz)
             └─► SC current reference                                             │
                        ▼ I_C                     ┌(+)                            │
   RST_N ─► logic    FVC B ──► buffer B ──► VM2 ──┘                               │
             seq B ◄── ÷8 ◄──────────────────────────────────────────────────────┘

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Contents
   * - fll_ref
     - Self-biased rppd reference with start-up. Bias currents, VX, VREF1 and VREF2
   * - fvc_reference
     - Switched-capacitor current reference that sets I_C, and the error amplifier's tail current
   * - fvc_pair
     - The two FVCs with their capacitors, switches and RST_N preset. Drawn in layout
   * - buffer
     - Miller two-stage unity-gain buffer, two instances
   * - error_amp
     - Folded-cascode integrator with slew boost, C_INT and R_Z, RST_N clamp on VCTRL
   * - vco
     - Relaxation VCO with its V-to-I, floor current, comparators, latch and output buffer
   * - fll_logic
     - Divide-by-8, the two FVC sequencers, pin buffers and the CLK output buffer

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - One domain for the analog blocks and the logic
   * - REF
     - in
     - 2 MHz CMOS reference
   * - RST_N
     - in
     - Active low. Resets the logic, clamps VCTRL to VSS, presets both FVC hold capacitors to VDD and holds the VCO's latch in its charging state
   * - CLK
     - out
     - 16 MHz from a kit buffer

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - VDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 125
   * - REF frequency (MHz)
     -
     - 2
     -
   * - REF duty cycle (%)
     - 30
     - 50
     - 70
   * - CLK load (fF)
     -
     - 50
     -

Every bench drives REF and RST_N through 50 ohm with 200 ps edges and loads
CLK with 50 fF. The three sign-off corners are tt (1.2 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs
passives).

Reset and start-up
~~~~~~~~~~~~~~~~~~

RST_N must be held low while the supply comes up and until the bias has
settled. After a 1 us supply ramp VREF2 and the bias current settle within
2.2 us at the three corners (CI, startup bench, schematic). While RST_N is low,
VCTRL sits at VSS, so the VCO runs at its floor frequency, and both hold
capacitors sit at VDD. The first error after release therefore reads "too
slow" and VCTRL starts to rise at FVC A's first share. In the lock bench RST_N
is released at 100 ns with the supply already up and REF starts at 0.5 us.
From 4.0 to 5.0 us on, depending on the corner, every REF period's mean stays
within 1% of the locked frequency. A power-up
with RST_N tied high has not been simulated, and nothing defines the logic's
state in that case.

Results
-------

The figures below come from the runs in this table. Every loop bench
simulates the extracted FVC pair (capacitance only) beside the schematics of
the other blocks, which carry estimated wire loads. In the lock runs the
logic's pin cells and the CLK buffer are the kit's transistor netlists and the
logic's core runs as events with the corner's gate delays.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` on a clean clone of commit 04e1f28, which runs ``signoff run`` on both configurations
   * - CLK
     - The lock command's own CLK figures in the CI run, measured on the lock table (lock.csv)
   * - crossings
     - ``make crossings`` on commit 04e1f28, whose circuits are those of the CI run, with the
       logic's core as events as in CI (Crossings page)
   * - lock-duty
     - ``make lock-duty`` on commit 04e1f28
   * - fvc-curve
     - ``make fvc-curve`` on commit 04e1f28: the fvc bench with FVC B's period swept at the
       three corners

Both configurations ended SIGNOFF PASS in the CI run, with every row met and
every planted fault caught.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

Min, typ and max are taken over the three corners, and typ is tt. The
crossings column gives the range over the five crossings (slow_cold_bcs,
slow_cold_wcs, fast_hot_low_bcs, fast_hot_low_wcs and fast_cold_high_bcs).
Rows marked tt bind at the typical corner only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Crossings
     - Run, netlist
   * - Locked frequency, mean from 10 to 11 us (MHz)
     - 15.990
     - 15.990
     - 16.006
     - 15.76 to 16.24
     - 15.988 to 16.023
     - CI, extracted pair
   * - Lock time from a grounded VCTRL to within 1% (us)
     - 4.0
     - 5.0
     - 5.0
     - 10
     - 4.0 to 7.0
     - CI, extracted pair
   * - Overshoot after a +2% REF step (%)
     - 0.27
     - 1.95
     - 1.95
     - 15
     - 0.03 to 10.57
     - CI, extracted pair
   * - Supply current while locked (uA)
     - 130.4
     - 168.7
     - 236.5
     - 600, tt
     - 130.4 to 217.4
     - CI, extracted pair
   * - VDD minus locked VCTRL (V)
     - 0.41
     - 0.69
     - 0.97
     - 0.35 (own row)
     - 0.41 to 0.95
     - CI, extracted pair
   * - Locked FVC output VA (V)
     - 0.582
     - 0.608
     - 0.608
     - 0.4 to 0.7
     - 0.530 to 0.594
     - CI, extracted pair
   * - Buffer phase margin (deg)
     - 74.4
     - 81.6
     - 89.2
     - 60
     - 74.1 to 89.2
     - CI, schematic
   * - VREF2 and bias settled after a 1 us supply ramp (us)
     - 2.16
     - 2.16
     - 2.19
     - 5
     - 1.69 to 2.77
     - CI, schematic
   * - Mismatch error, mean +-3 sigma of 30 samples (%)
     -
     - -1.27 to +1.24
     -
     - +-3, tt
     - three samples a crossing
     - CI, extracted pair
   * - Free-running VCO drift against 27 C, worst (%)
     -
     - +1.41 at 100 C
     -
     - +-4, tt
     - -8.58 to +1.80
     - CI, schematic
   * - Locked drift against 27 C, worst of -40 and 125 C (%)
     -
     - +0.055 at -40 C
     -
     - +-1, tt, stretch
     - not run
     - CI, extracted pair
   * - Model against transistors, locked frequency (%)
     - -0.161
     - +0.024
     - +0.024
     - +-0.5
     - -0.284 to +0.023
     - CI, model against extracted pair
   * - Frequency noise from 1 kHz to 1 MHz, estimate (Hz rms)
     - 4,552
     - 5,510
     - 6,051
     - stretch, printed
     - not run
     - CI, model

The supply current includes 2.3 to 4.6 uA for the logic's core, which the
events do not draw, taken from the phases bench on transistors, at the
crossings as at the corners. The crossings' mismatch bench ran
three samples only, which shows that the bench works there and gives no
spread. Two crossings miss the free-running drift row, which binds at tt only
(-8.58% at slow_cold_bcs and -4.13% at fast_hot_low_bcs). The loop removes
that drift when locked, and every crossing locked within the row.

The local bias loops are stable at the three corners (CI, bias_loops bench
with the extracted pair as the reference's load). fll_ref's VX/R_Q loop has
60.2 to 66.7 deg of phase margin and the VCO's floor loop 72.0 to 93.1 deg.
The sampled reference loop overshoots by 15.1 to 18.6% per REF period after a
10% current step, against 20%, with no period-to-period alternation.

CLK output
~~~~~~~~~~

Duty cycle and edges are measured on CLK into the bench's 50 fF over the
locked window from 10 to 11 us (15 whole periods). Duty is the high time over
the period between 50% crossings, as the mean with the lowest and highest
period. Rise and fall are the slowest 10 to 90% edges in the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty, mean (lowest to highest) (%)
     - Rise, 10 to 90% (ns)
     - Fall, 90 to 10% (ns)
   * - tt
     - 47.36 (47.35 to 47.38)
     - 0.093
     - 0.071
   * - slow_cold
     - 49.38 (49.38 to 49.38)
     - 0.133
     - 0.106
   * - fast_hot
     - 48.50 (48.49 to 48.52)
     - 0.073
     - 0.061

Run CLK, extracted pair, CLK buffer as the kit's transistor netlist. The
measurement reads the lock table's own time points, which ngspice places 2 to
27 ps apart across a CLK edge, so every edge holds at least 9 points between
its 10 and 90% crossings. The measurement fails on an edge with fewer than 4.
With every second point dropped, the rise reads 3.5 to 4.5% longer and the
fall 1.2 to 1.7% longer, and the duty moves by less than 0.001 points, so the
edges above may read a few percent long and the duty is exact to the digits
given.

Logic
~~~~~

The logic's function is checked in Icarus by a self-checking testbench with
its own model of the divider and the two sequencers, on the RTL and on the
cell netlist, with REF at 30, 50 and 70% duty and at 2.04 MHz and four
resets. It found no failed check, and the reset test of the netlist found no
output left unknown after RST_N (CI). The kit's Verilog models have no
delays, so the gaps between share and reset come from the phases bench on
transistors: at least 0.69 ns at every corner (CI, schematic logic with the
extracted pair as load).

The kit's ORFS flow places and routes the same cell netlist, with CLK_VCO
constrained at 34 MHz, the VCO's highest frequency with VCTRL at VDD over the
three corners (33.85 MHz at fast_hot, run ``make vco-max``), and REF at
2.04 MHz with 30% duty. With a 5% derate the worst setup slack is 28.60 ns
(slow corner) and the worst hold slack 0.133 ns (fast corner, divided clock),
and detailed routing ends with no violation (CI).

Error budget
~~~~~~~~~~~~

The model bench takes its parameters from block runs at each corner and turns
every untrimmed offset into an error of the locked frequency. The table gives
its tt budget from the CI run. Each figure is tagged with the netlist of the
block run that it comes from.

.. list-table::
   :header-rows: 1

   * - Error
     - tt (%)
     - Source
   * - FVC pair offset
     - +0.033
     - extracted
   * - Amplifier offset
     - -0.098
     - schematic
   * - Buffer offsets
     - 0.000
     - schematic
   * - Amplifier's finite gain
     - +0.026
     - schematic
   * - Systematic, sum of the four above
     - -0.039
     - model
   * - Mismatch, 3 sigma of three model-bench samples
     - 0.900
     - extracted
   * - Total, systematic plus 3 sigma
     - 0.938
     - model
   * - Hold-node droop over half a period, each FVC
     - +0.622
     - extracted
   * - Free-running drift left by the finite gain
     - +0.003
     - schematic

The droop row is the size of each FVC's own droop, which is coupling of the
charging ramp through the drawn pair's wiring. It is alike in both FVCs and
cancels at lock, so it is not part of the total. At slow_cold the systematic
sum is -0.015% and at fast_hot -0.124%, where the amplifier's 2.7 mV offset
(-0.460%) and its finite gain (+0.302%) largely cancel. The mismatch row of
the CI run's own mismatch bench (30 samples) is the one that binds.

Noise
~~~~~

The frequency noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The model bench takes the
amplifier's input noise, both buffers' noise and both FVCs' sampled noise from
.noise runs at their operating points, adds them at the amplifier's input and
carries them through the model's linearised loop to CLK. Integrated from
1 kHz to 1 MHz this gives 5.5 kHz rms at tt, or 344 ppm of 16 MHz, and 4.6 and
6.1 kHz at slow_cold and fast_hot (CI, model, with the extracted pair).

REF duty cycle
~~~~~~~~~~~~~~

Each FVC charges from one rising edge of its clock to the next, so REF's duty
cycle should not matter. The drawn pair, however, couples C1b's charging ramp
into the node that C1a shares with the hold capacitor while REF is high
(Design notes, Lock bench). The lock deck at tt with REF at 30% and 70% duty
(run lock-duty, extracted pair) locked at 16.071 and 15.921 MHz, +0.51% and
-0.43% from the 50% run, with a lock time of 5.0 us, 0.82% and 2.50% of
overshoot and no phase error. The model bench's FVC block runs at the same
duties put the error at +0.41% and -0.44% (CI, model with the extracted pair).
Both cases sit inside the 1.5% of the locked-frequency row. The model in the
lock command takes its FVC figures at 50% duty, so it reads -0.48% and +0.46%
from the transistors in those two runs, inside the 0.5% of model_agreement,
which binds at 50% duty only.

Curves
~~~~~~

The PNG files are written by ``make datasheet-plots`` from the run folders
that ``signoff run signoff/fll.toml`` leaves. Those here come from the CI run,
and each title names it.

.. figure:: lock_corners.png

   Mean CLK frequency per REF period in the lock bench at the three corners,
   from a grounded VCTRL, with the +2% REF step at 11 us (CI, extracted pair).

.. figure:: vco_tuning.png

   Free-running VCO frequency against VCTRL from the model bench's VCO block
   run, one staircase at each corner (CI, schematic).

.. figure:: vco_temperature.png

   Drift of the free-running VCO against its 27 C frequency at a fixed VCTRL.
   The vco_temp bench runs at tt with VCTRL set for 16 MHz at 27 C. The model
   bench's hold runs keep each corner's process and supply, with VCTRL set for
   16 MHz at that corner's temperature (CI, schematic).

.. figure:: fvc_transfer.png

   FVC B's settled output against its input frequency, with I_C set by REF at
   2 MHz as at lock (run fvc-curve, dots, extracted pair), and the model's
   V = a/f + b from the model bench's two-point FVC block run (CI, lines). The
   two agree within 4 mV over 1.79 to 2.5 MHz.

.. figure:: fvc_pair_layout.png

   Layout of the matched FVC pair, 141.6 by 145.0 um, drawn by the project's
   layout script. It passes DRC and LVS in the CI run.

.. figure:: logic_layout.png

   The logic placed and routed by the kit's ORFS flow from the cell netlist
   that the loop simulates, in a 100 um core (make logic-layout-png).
