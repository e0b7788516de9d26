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

A later reading of the plan raised one case that is open here because the model
is not built yet.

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
     - not built yet; listed in signoff/pending
