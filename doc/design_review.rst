Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification, the locked limits and the plan. They worked concrete cases by
hand and with a small difference-equation model of the loop; nothing was
simulated at that stage, so the loop figures in the failing cases are estimates.
The plan was changed for every finding, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Integral loop gain grew 3.2 to 3.4 times from slow_cold to fast_hot, and a
       weak-inversion input pair saturated near 10% frequency error, so the climb
       from the floor was slew-limited. Gain set for 15% overshoot hot locked in 9
       to 14.5 us cold.
     - blocks lock_time, step_overshoot
     - I_C from a REF-clocked switched-capacitor reference, so the FVC gain is flat.
       The error amplifier's tail comes from the same current and gets a slew
       boost up to a 25% frequency error.
     - lock bench at every corner (lock_time, step_overshoot)
   * - R2
     - After RST_N the loop idled until FVC B's first share (2.5 to 3.9 us), with
       VCTRL pushed into VSS.
     - costs 25 to 40% of the lock time
     - Both hold capacitors are preset to VDD while RST_N is low, so the first
       error reads "too slow".
     - lock bench, which prints the time at which VCTRL first passes 0.1 V
   * - R3
     - A fast VCO discharge undershot VREF1 by 75 mV and weighted the lower
       comparator's delay 15 times, so its drift moved f by +-6%.
     - blocks vco_temperature_drift
     - Discharge by a mirrored k times the charge current, k = 1 to 2.
     - vco_temp bench, which prints the undershoot below VREF1
   * - R4
     - I_FLOOR from the self-biased reference drifted against the 1/R main path,
       +9.8% at 125 C and -6.7% at -40 C.
     - blocks vco_temperature_drift
     - I_FLOOR = VX/R_F on rppd, so both current paths follow 1/R.
     - vco_temp bench, which prints the floor frequency at each temperature
   * - R5
     - A loop still 0.3% low and rising at 10 to 11 us read 15% overshoot against
       a baseline of 1.02 times the 10 to 11 us mean, and lock_time passed a loop
       that was still moving.
     - false fail and false pass
     - Overshoot is taken against the mean of the last two reference periods, and
       the spread of the two baseline periods is printed.
     - pytest cases of the lock measurement (rising baseline, underdamped and
       clean step, swapped edge, missing input)
   * - R6
     - Two 40 um2 I_C mirror outputs gave 0.50% sigma, twice the budgeted share.
     - costs margin
     - 160 um2 or more per I_C output at gm/I near 10.
     - mismatch bench, which prints the FVC pair's share beside the total
   * - R7
     - A self-biased reference whose start-up acts only on a supply ramp has a
       zero-current solution in the operating point that every bench starts from.
     - would void every loop bench
     - The start-up acts in DC too.
     - startup bench (vref2_startup) and the lock bench's start-up figures

Second review
-------------

A later reading of the plan raised one case about the model's agreement row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model-agreement run starts the transistor loop at the model's own
       VCTRL and runs for a short time. With a loop time constant near 1.5 us, a
       2 us run covers only 63% of a real 0.75% disagreement and reads 0.47%,
       which passes the 0.5% row. The error always favours the model.
     - false pass of model_agreement
     - The model is compared with the settled 10 to 11 us frequency of the full
       lock run at the same corner.
     - lock command (lock.model_error_pct, model_agreement) at every corner

Review of the first landing
---------------------------

The landed design was read as netlists, benches and the tt lock waveform, and
its lock deck was run again at tt with other REF duty cycles and at crossings
beyond the three corners. A later reading of the changed plan added F1 to F5.
The status column says what has been built against each finding so far.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The VCO's state is a 37 fF node between two devices that are off for most
       of the period, with a 20 nA leak. It is dynamic storage, not the SR latch
       that the specification names.
     - departs from the specification
     - A static latch of two NAND gates, set and reset by the comparators and
       held in the charging state by the VCO's new RST_N pin. Built.
     - lock bench (the VCO starts at RST_N at every corner), vco_temp and
       bias_loops, which release or hold RST_N
   * - V2
     - At slow_cold the loop locks at VCTRL = 0.78 V and the free-running VCO
       needs 0.82 V, against 0.83 V of amplifier swing and a 0.73 V budget.
     - blocks locked_frequency at crossings and under mismatch
     - The VCTRL follower ran into triode. A wider follower pair, a lower-VSG
       load, R_D of 114 kohm and 9% more I_F put 16 MHz at 0.67 V at
       slow_cold and 0.31 to 0.51 V elsewhere. The lock bench prints the
       headroom VDD - VCTRL, held by the row vctrl_headroom (at least 0.35 V).
     - lock bench at every corner (vctrl_headroom); with ten mismatch samples
       of the VCO alone at slow_cold, mean + 3 sigma is 0.755 V, over the
       budget (signoff/pending, vctrl_headroom_mismatch)
   * - V3
     - The VX/R loops of fll_ref and of the VCO and the sampled reference OTA
       loop had no margin shown. The new bench found 19 deg (tt) and -3.3 deg
       (fast_hot) in fll_ref, which oscillated at 7.5 MHz in a kicked transient,
       and 28 deg at fast_hot in the VCO.
     - the specification asks for every feedback amplifier
     - The 20 kohm nulling resistors were below 1/gm of the output devices,
       which left the Miller zero in the right half plane. Both are 150 kohm now.
     - bias_loops at every corner: ref_loop_phase_margin,
       vco_floor_loop_phase_margin (at least 45 deg), sc_reference_overshoot
       (at most 20%) and sc_reference_alternation
   * - V4
     - vco_temp samples -40, 27 and 125 C only, so a drift with curvature can
       peak unseen in between.
     - false pass of vco_temperature_drift
     - Eight temperatures from -40 to 125 C, the worst taken by fll/vco_temp.py
       from the bench's log. At tt the worst is at 100 C.
     - vco_temp (vco_temperature_drift), pytest cases of fll/vco_temp.py
   * - V5
     - The lock figures move with the solver's step limit, and the lock deck
       stops with 'timestep too small' at tt with REF at 30% or 70% duty and at
       two crossings.
     - voids the lock rows
     - Traced to a NaN from the transistor model in a Newton iteration across
       the VCO's latch flip, after a step that the default charge tolerance let
       stride across the edge (see the design notes). The deck runs with
       chgtol = 1e-15 C and a 0.5 ns step limit, twice the old one, so a step
       limit is still in place.
     - lock bench at the corners, make lock-duty, the step-halving run in the
       design notes; lock_step_limit stays in signoff/pending
   * - V6
     - One lock run takes 25 to 45 min on one thread, against 12 min.
     - CI over its 30 min target
     - Profiled against the solver settings (see the design notes). Most
       points are picosecond steps after each CLK edge, and the logic's kit
       cells are most of the device load. With the logic's core as events a
       run took 30 min, and 12 to 13 min on the present CI machine with the same
       time points, so it meets 20 min through the machine alone.
     - lock.cpu_min of every lock run, CI's time (README)
   * - V7
     - 23.3% overshoot at ss, 1.08 V, -40 C with bcs passives; lock at 8.5 us at
       ff, 1.08 V, 125 C with wcs passives. The integral gain follows
       1/(T*R*C), about 3:1 between those crossings.
     - step_overshoot missed at a crossing
     - Measured with make loop-gain: K_VCO, not the amplifier, carried most of
       the spread, because slow_cold sat on the flat end of the VCO's tuning
       curve. After the re-centring of V2 the integral gain spreads 1.20:1 over
       the corners and 2.54:1 over the crossings, within the 2:1 and 3:1
       budget, and the amplifier's tail was cut to a fifth of IB_EA to bring
       the typical gain back. The lock deck then gave 11.9% overshoot at
       slow_cold_bcs and locked at 8.5 us at fast_hot_low_wcs. When I_C was
       raised by 8% for the FVC level, the tail went to a sixth of IB_EA so
       that Gm times the level stayed put (1.17:1 and 2.34:1); the lock deck
       gave 8.6% at slow_cold_bcs and locked at 9.0 us at fast_hot_low_wcs.
       With R_Z doubled (S2) it gives 4.9% and 7.0 us there, inside the
       plan's 12% and 8 us at every corner and crossing.
     - make loop-gain, and the lock deck at the crossings (doc/crossings.rst)
   * - F1
     - The SC reference passes no charge in .op, .dc and .ac, so IB_EA is zero
       there.
     - DC and AC benches would judge a dead amplifier
     - DC and AC benches feed IB_EA from a source at 3 uA; the lock bench prints
       the clocked value (ib_ea_ua) for comparison.
     - lock bench (ib_ea_ua), buffer_loop and mismatch
   * - F2
     - An AC analysis can't show the margin of the reference OTA loop, which is
       sampled once per REF period.
     - bias_loops could pass falsely
     - A clocked transient with a 10% current step into the reference node.
     - bias_loops (sc_reference_overshoot, sc_reference_alternation)
   * - F3
     - A pre-charged VCTRL contradicts RST_N, which clamps VCTRL to VSS.
     - locked_drift would be an artefact
     - The drift bench runs the unchanged lock deck at three temperatures.
     - lock_drift (locked_drift), pytest cases of fll/lock_drift.py
   * - F4
     - The plan's CI adds up to about 216 CPU-min on 8 cores.
     - misses the 30 min target
     - At most 200 CPU-min, no job over 15 min, mismatch samples of at most
       0.5 min.
     - mismatch at 22 s a sample; lock runs listed in signoff/pending
   * - F5
     - The model's final value compared with a 10 to 11 us window that may still
       be moving.
     - false fail of model_agreement at slow_cold
     - The model runs the same 16 us case and takes its own 10 to 11 us mean.
     - fll/model.py takes its figures with lock.period_figures; model bench and lock command

Review of the co-simulated logic
--------------------------------

A lock run took 43 to 78 CPU-minutes with the logic as transistors, so the
plan moved the logic's core into Icarus through d_cosim. One reviewer who had
the specification, the plan and the project read the change, and two scratch
runs of 3 us (zero-delay gates, ideal bridges, no pin cells) bounded what it
can gain.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Bridges between the VCO, the logic and the FVCs would be ideal sources
       and delays facing analog blocks, and the flip-flops' clock-to-output
       delay one number at every corner.
     - breaks the rule that nothing ideal stands between the analog blocks
     - Every pin of fll_logic keeps its kit cell as transistors (three input
       buffers, the CLK buffer, a driver on each of the 14 phase lines), so
       each analog block sees a transistor driver and load. The core's delays
       come from an SDF at the nearest Liberty corner (design notes).
     - phases bench at every corner (phases_share_to_reset_gap,
       phases_reset_to_share_gap); all-transistor lock runs at the three
       corners against the co-simulated ones (design notes)
   * - C2
     - The CPU budget was a guess: with only the flip-flops removed a run
       would still take 31 to 54 min.
     - blocks the 2-core CI
     - Measured: 351 and 521 s (tt, slow_cold) for 3 us with the logic as
       transistors, 126 and 99 s with the whole gate netlist in Icarus. Budget
       of 20 min a run and 150 CPU-min for CI, faults only on short benches.
     - lock.cpu_min of every lock run, CI's time (README): 9.9 to 10.4 min a
       run and 106 CPU-min for CI on the present machine
   * - C3
     - model_agreement read model.f_error_pct, which a model bench without its
       own transistor lock run can't print.
     - voids the row, or adds three lock runs
     - The locked row reads lock.model_error_pct from the lock command, which
       runs the model beside the transistor lock at the same corner.
     - lock command at every corner (model_agreement)
   * - C4
     - d_cosim holds every output at 0 through the operating point, while the
       logic in reset has seven lines high. At slow_cold the operating point
       failed, and at tt the loop drifted 51 mV and 1.3 MHz from the
       transistor run by 3 us.
     - voids the lock runs
     - Every output of the core is low in reset: a line that is high in reset
       leaves the core inverted and its pin driver is an inverter, so the
       operating point sees the reset state with the core's outputs at 0.
     - lock runs at the three corners, compared with the all-transistor runs
   * - C5
     - The kit's Verilog models have zero delays, so share falls and reset
       rises at one instant, and B_SHARE1 has a zero-width pulse at each rise
       of the divided clock.
     - the events alone would show no non-overlap
     - The SDF puts the delay cells and gates at their corner's delays, and
       the phases bench judges the gaps on transistors.
     - phases bench; lock.phase_errors, which checks every phase line against
       the logic's function in each half period of the loop run
   * - C6
     - The events draw no supply current.
     - supply_current would read low by the core's share
     - The lock command runs the phases deck with the core on a supply of its
       own (fll_logic_metered) at the same corner and adds its current.
     - lock.idd_ua, printed with lock.idd_loop_ua and lock.idd_events_ua

Review of the signed-off design
-------------------------------

The signed-off design was run again beyond CI's corners, at fast transistors,
1.32 V and -40 C with bcs passives, which the specification's ranges allow and
which neither CI nor the first crossings reached.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The VCO's floor read 12.1300 then 12.1283 MHz, so the model refused its curve.
     - no lock figure there
     - The floor is taken as flat within 0.5%.
     - make crossings, pytest
   * - S2
     - Step overshoot was 16.1% there, where the integral gain peaks.
     - step_overshoot missed
     - R_Z doubled, zero nearer crossover: 10.6%.
     - make crossings, make loop-gain
