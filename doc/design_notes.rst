Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures
are schematic-level from hand runs of the block's own decks unless a bench is
named.

Buffer
------

Positive feedback in the first netlist
   OUT was tied to the input on the mirror's output side, so the loop was
   positive and the output ran to VSS. The feedback now goes to the diode side.

Phase margin of -21 degrees in the first cut
   L = 5 um PMOS loads and a large second-stage device put about 0.6 pF on the
   first-stage output, which pulled the second pole down to the crossover. The
   loads went to L = 2 um, the output device to four times the load at four
   times its current, the tail to 2.5 uA, and Cc to 2 pF with a 15 kohm nulling
   resistor.

Input pair out of saturation at 0.8 V input and 1.08 V supply
   Seen at slow_cold and at fast and hot with 1.08 V. A longer input device
   (higher VGS) and wider loads (lower VSG) fixed it.

Offset sigma of 1.4 mV
   A 60 um2 pair with 16 um2 loads missed the 1.2 mV budget. Doubling both areas
   gave 0.67 mV over 16 samples at tt. The price is about 160 fF of input
   capacitance, which adds to the FVC hold capacitor C2. Both FVCs carry the same
   amount, so the locked voltage does not move, but each update moves the
   output a little less than three quarters of the way.

Error amplifier
---------------

Offset of 19 mV at fast_hot from leakage into VCTRL
   The reset clamp (2/0.5 um NMOS) leaked 65 nA, and the long slew-boost mirrors
   leaked tens of nA with their gates a few mV off the rail. Long-channel
   thresholds are low at ff and 125 C. The clamp and every boost mirror are now
   stacks of two minimum-length devices, with a 40 nA bleed on the last gate of
   each boost path.

Bottom mirror in triode
   A 2/40 um strong-inversion mirror gave about 10 Mohm of output resistance, and
   the offset moved 5 mV per volt of VCTRL. Moderate-inversion 4/16 um devices
   with L = 2 um cascodes brought that to about 0.5 mV per volt at tt and
   slow_cold. The cascode bias was also retuned, from 0.4 V across the top
   sources and 0.23 V across the bottom mirror to about 0.2 V and 0.15 V.

Built-in offset of 1.1 to 1.2 mV at fast_hot (open)
   Hot and fast, the long-channel NMOS needs only about 0.24 V of gate drive, so
   the wide-swing cascode has no room and the two bottom devices sit 30 mV apart
   in drain voltage. This is about 0.2% of frequency. An active-feedback bottom
   mirror or shorter, higher-threshold bottom devices would remove it.

FVC pair
--------

OTA load too narrow
   A 2/8 um load needed 0.62 V of source-gate voltage at ff, 125 C and 1.08 V,
   which pushed the input pair into triode. The reference node stuck at 0.71 V
   and I_C ran 20% high. An 8/4 um load fixed it.

Switch leakage at fast_hot
   NMOS switches with L of 0.2 um or more leak 5 to 14 nA at ff and 125 C with
   the gate at VSS. On the reference node this raised the locked FVC voltage by
   8.9%. The C_R share switches are now PMOS only, and every NMOS that sits off
   against about 0.6 V is a stack of two minimum-length devices (about 0.5 nA).
   The C2 share switches are stacked as well, because C2 leaking into a C1 under
   reset would scale with the REF duty cycle and show up as VA - VB.

Preset sink with a ratio that changed sign over corners
   The sink that stands in for C_R while RST_N is low was one narrow device, and
   its ratio to IB went from -10% at tt to +35% at fast_hot, so fast_hot took
   3 us to settle after release. It is now three 1 um fingers in series, matched
   to the fingers of the IB diode.

Locked FVC voltage 4.7% high in the first cut
   About 5 fF of switch and wire parasitics on each 150 fF C_R unit, plus the
   sawtooth on the reference node. Smaller C_R switches and a 6 pF filter
   capacitor (from 4.5 pF) brought it to 2.3 to 3.8% high, inside the 5% budget.

Compensation of the reference OTA
   The mirror-bus gates, about 5 pF, ruled out a resistor-capacitor zero at the
   OTA output. The OTA now drives only the reference device, and the bus sits
   behind a 180 kohm resistor, so the gates act as the compensation capacitor
   and as the ripple filter.

REF duty in the reference (found by analysis)
   With a single C_R the sampled voltage depends on the REF duty cycle, which
   would move the locked FVC voltage by about 3%. C_R is two units that take
   turns, one sharing while REF is high and one while it is low.

Bias reference
--------------

Start-up kept the bias above 100 uA
   The start-up pull-down was weaker than its pull-up, so the kick transistor
   never turned off. The sense device is now a copy of the core diode, and the
   pull-up is weak.

VX could not reach 0.6 V from a PMOS diode and a PTAT resistor
   Under PTAT bias that combination is flat with temperature only near 0.50 V.
   VX is now an NMOS VGS multiplier (x2.3) plus a PTAT resistor drop.

Slow settling of VREF2 and the bias current (9 us)
   The start-up acted only after the supply ramp, the core overshot, and the
   large core gates slowed the recovery. A stronger start-up pull-up and core
   NMOS at L = 2 um bring the startup bench to 2.1 us at tt.

VX 8% low at the fast, hot, 1.08 V crossing (open)
   VX is 0.552 V (bcs) and 0.527 V (wcs) at ff, 125 C and 1.08 V, outside the
   5% budget, while the three corners stay within 0.581 to 0.606 V. Only part
   of it is supply. VX carries about 2.3 times the NMOS threshold shift (0.559,
   0.606 and 0.651 V at ff, tt and ss, 27 C, 1.2 V), and bcs to wcs passives
   move it by another 26 mV at ff and 125 C. The supply part is mostly DIBL of
   xmn2, whose drain follows VDD. A cascode on xmn2 with a retuned multiplier
   cut the VX change from 1.08 to 1.32 V from 30 to 6 mV at ff and 125 C and
   kept tt and the slope of VREF2 - VREF1, but it lowered fast_hot to 0.564 V
   (below the budget), because that corner had been held up by its 1.32 V
   supply, and it left the crossings at 0.520 to 0.558 V. The change was not
   kept. Meeting the budget there needs a VX generator that is less tied to
   the NMOS threshold.

Start-up transistor half on at ss, -40 C and 1.32 V
   The start-up sense device xmsu2 was a copy of xmn1 and sank I0 against the
   0.4 uA pull-up. At ss, -40 C and 1.32 V with wcs passives that was not
   enough: the start-up node sat at 0.28 V, xmsu3 was half on and pulled on
   the core, and VX read 0.638 V (operating points of fll_ref alone, hand
   deck). xmsu2 is now twice xmn1 (16/2 um, two fingers): the node sits at
   25 mV there (19 mV with bcs passives), 8 to 22 mV at tt and at ss and ff
   with 1.08 and 1.32 V and typical passives, VX is 0.627 V, and the startup
   bench still settles in 2.19 us at slow_cold (signoff sim, schematic).

VCO
---

Threshold difference with curvature of opposite sign at the two ends
   VREF1 and VREF2 first came from unlike diode stacks, and the free-running
   frequency moved -4.8% and -4.4% at the two temperature extremes. The
   difference is now a VX/R current through a resistor, so it follows VX.

Comparator delays of 1.5 to 2 ns
   The first stage swung rail to rail, and a short output device made it switch
   early and with a temperature-dependent offset. A 25 kohm resistor between the
   first-stage outputs limits the swing, and the output device is matched to
   the mirror.

Undershoot of 40 to 60 mV at 125 C
   Comparator kickback moved the high-impedance VREF nodes. VREF1, VREF2 and VX
   each carry 1 pF.

Operating point that would not converge at -40 and 125 C
   A cross-coupled latch made the DC problem bistable, and every stepping
   method failed. The state was then held on a capacitor node with a small
   leak, so that the operating point had one solution. The latch with a reset
   input below replaces it.

VX/R loops oscillating
   Bursts on VREF2 late in the startup run came from the right-half-plane zero
   of a plain Miller capacitor in the VX/R loops of the reference and the VCO.
   Each now has 0.5 pF with a 20 kohm series resistor.

VX/R loops short of margin with 20 kohm
   The bias_loops bench read 19 deg at tt and -3.3 deg at fast_hot for the
   VX/R_Q loop of fll_ref, and a transient kicked with 100 nA for 10 ns grew
   into a 93 mV limit cycle at 7.5 MHz on nq. The VCO's I_F loop had 28 deg
   at fast_hot. The 20 kohm nulling resistors were below 1/gm of the output
   devices (about 58 kohm at 2 uA), so the Miller zero stayed in the right half
   plane near crossover. Both are 150 kohm now, which gives 60 to 67 deg and
   70 to 92 deg at the three corners (bias_loops, schematic).

Secant search divided by zero
   The vco_temp search stopped with a divide error once it had landed exactly
   on 16 MHz, because two successive steps then gave the same frequency. A step
   whose slope is zero now keeps its control voltage.

16 MHz out of reach at the slow corner
   At ss, 1.08 V and -40 C the VCO needed VCTRL = 0.82 V for 16 MHz, above the
   VDD - 0.35 V = 0.73 V budget. The gain flattened to about 12 MHz/V there
   because the VCTRL follower xmpa ran into triode (30 mV across it at
   VCTRL = 0.8 V) under the 0.65 V drop of its diode load. A wider, shorter
   follower pair (16/1 um), a diode load and its copies at 8/2 um, R_D cut
   from 160 to 114 kohm and 9% more I_F bring the 16 MHz point to 0.67 V
   there, 0.51 V at tt and 0.31 to 0.35 V at the fast corners (VCO alone with
   its reference, six corners and crossings). K_VCO rose from 17 to 23 MHz/V at
   tt, so the error amplifier's tail went from a quarter to a fifth of IB_EA.

State latch and reset
   The state is now a latch of two NAND gates, set by the upper comparator and
   reset by the lower one, as the specification has it. The cross-coupled
   latch of the first design had made the DC problem bistable. RST_N now holds
   the set input and the latch's second gate high, so the operating point has
   one solution with C_OSC charging, and the ramp starts when RST_N is
   released. The gate count from each comparator to the switches is the same
   as before, so the delays that the temperature compensation relies on are
   unchanged.

Worst drift lost between transients
   The first eight-temperature deck kept its worst drift in a vector made
   with ``let``, and every transient opened a new plot, so the figure printed
   empty. The deck now prints one line for each temperature, and
   fll/vco_temp.py takes the worst from the log, with its own pytest cases.

vco_temp stopped at fast_hot after the start-up change
   With the larger start-up sink in fll_ref, vco_temp stopped with 'timestep
   too small' at fast_hot, at 1.15 and 2.20 us of three of its transients,
   and at the fast_hot_low_bcs crossing. The deck still ran on ngspice's
   default charge tolerance of 10 fC, which the lock deck had left for the
   reason in 'Cause of timestep too small' below. With chgtol = 1e-15 C it
   runs at the three corners and gives the same drift as before at tt
   (+1.405% against +1.40497%) and slow_cold (+1.804% against +1.811%), and
   -2.67% at fast_hot (signoff sim, schematic).

Drift with curvature
   With eight temperatures in vco_temp the drift at tt peaks at 100 C
   (+1.38%) and is smaller at both ends of the range, so three temperatures
   would have missed the worst case.

Lock bench
----------

Lock run stopped with "timestep too small"
   The first tt run stopped at 13.9 us and the fast_hot run at 1.4 us, each
   time with 0.5 ns steps in the middle of a VCO transition, after which no
   smaller step converged. ngspice named the RST_N pin in most runs, the REF
   pin in runs with reltol=1e-3, and a node of the reference once the pins had
   more capacitance, so the named node was only where the failure showed. Looser tolerances, a node shunt, more
   Newton iterations and a lower integration order did not cure it reliably.
   A 0.25 ns step limit in the bench's transient did, at all three corners.
   RST_N is also buffered in the logic now, so the pin drives one gate instead
   of nine flip-flop resets.

Step limit halved at fast_hot
   With the deck's settings (chgtol = 1e-15 C, 0.5 ns limit) the fast_hot run
   locked at 16.0059 MHz with 0.3626% overshoot. A copy of the same run with a
   0.25 ns limit gave 16.0058 MHz and 0.3624%, so the figures move by 0.0006%
   and 0.0003 points (hand runs of the generated deck, extracted pair).

REF duty cycle moves the locked frequency (open, cause found)
   At tt the lock deck ran through with REF at 30% and 70% duty (make
   lock-duty settings, extracted pair) and locked at 16.072 and 15.922 MHz,
   against 15.994 MHz at 50%, with 6.0 us lock time and 0.57% and 1.48%
   overshoot. The share of about +-0.5% is inside the locked_frequency row,
   but it is an error that the plan's budget does not list.

   The fvc bench with REF at 30%, 50% and 70% duty (hand copies of the deck
   with a duty parameter, signoff sim at tt) finds it in the drawn pair: on
   the extracted pair VA - VB is -3.3 mV at 30% and +2.9 mV at 70%, about
   +-0.5% of the 0.61 V level, and on the schematic it stays within 0.2 mV.
   The cause is coupling in the drawn pair. While C1a shares with the hold
   node during REF high, C1b charges, and its ramp couples through the 37 fF
   between C1a and C1b (extracted) into the shared node for the length of the
   share window. The charge left on the hold node therefore grows with REF's
   duty, while B's sequencer runs on the divided VCO clock at 50%. The hold
   node's own 9 and 10 fF to C1a and C1b add the rest. The schematic with the
   same capacitors added by hand gives the split: 36 fF between C1a and C1b
   gives -2.5 and +2.0 mV, and 10 fF from the hold node to each C1 gives -0.6
   and +1.0 mV.

   Attempt 1, a VSS track on each side of every hold-node trunk and channel
   track in the layout script (hand copy): DRC and LVS clean and the planted
   layout fault still caught, 21,068 um2 against 20,532, and the hold node's
   coupling to its C1s fell from 19 to 6 fF. VA - VB became -2.7 and +2.2 mV,
   since the C1a to C1b coupling was untouched. It was not kept, because the
   larger share needs a new track order and array pattern for C1a and C1b
   (their units sit edge to edge in the checkerboard, and their trunks and
   tracks run side by side), and the hold-node shields belong in that
   redraw.

Lock run CPU time, first profile
   With the step limit, one lock run takes 25 min at tt and fast_hot and 45 min
   at slow_cold on one thread, against the plan's 12 min. The logic alone, run
   by itself with its clocks from sources, took about 8 ms a time step against
   about 19 ms for the whole loop. A 3 us hand run of the lock deck at tt with a
   0.5 ns step limit took 12,568 steps, 3,517 rejected steps and 61,752 Newton
   iterations in 177 s, of which 161 s was device evaluation. The logic's kit
   cells hold 450 of the loop's about 620 transistors, and the steps crowd at the
   VCO's edges (10 to 15 ps for 1 to 3 ns at each edge).

Cause of 'timestep too small'
   The failure reproduces in a few seconds with the VCO alone and its
   reference. With ``set ngdebug`` the failing step reports NaN on every node,
   so the transistor model (PSP, loaded through OSDI) returned NaN in a Newton
   iteration, and every retry from there, down to steps of 1e-21 s, gave NaN
   again. It happens where the solver takes a 1 to 2 ns step while a
   comparator output rises slowly into the threshold of the inverter behind
   it, so that the inverter and the latch flip inside one step. ngspice's
   default charge tolerance, chgtol = 1e-14 C, is larger than the charge on
   any switching node of the VCO (a few fF at 1 V), so the truncation-error
   control never sees those nodes and strides across the edge. With the latch
   VCO, 2 of 24 runs of 6 us (six corners and crossings, four control
   voltages) stopped with the default settings and steps of up to 0.5 ns
   (the print step), and none with chgtol = 1e-15 C. The whole loop at
   slow_cold with chgtol = 1e-15 C and steps of up to 2 ns still stopped at
   0.33 us, on the lower comparator's
   output rising at 0.3 V/ns. With a 0.5 or 1 ns step limit, or with
   chgtol = 1e-16 C, its first 2 us ran through. The lock deck now runs with
   chgtol = 1e-15 C and a 0.5 ns step limit, twice the old limit, and it ran
   through at the three corners, at tt with REF at 30% and 70% duty, and at
   slow_cold_bcs, fast_hot_low_bcs and fast_hot_low_wcs. The cause is found
   but not removed in the circuit. A faster comparator output stage, which
   would make the flip a sharper event that the step control sees early, was
   tried on the VCO alone (24 runs of 6 us, six corners and crossings, four
   control voltages, reltol = 1e-3 and 0.5 ns steps, where the committed VCO
   stopped in 3 runs): four times the output current stopped in 1 run and
   lowered the frequency by 14%, and 10 fF on each comparator output still
   stopped. Neither was kept. Backward Euler (maxord = 1) stopped in none of
   the 24, but it was no faster in the whole loop (next entry).

Lock run CPU time against the solver settings (open)
   Three-microsecond hand runs of the lock deck at tt (one thread, while
   other runs shared the cores) show where the time goes. With the old 0.25 ns
   limit the run took 17,229 time points in 289 s. chgtol = 1e-15 C with a
   5 ns limit took 16,031 points in 337 s, and with a 0.5 ns limit 18,851 in
   330 s, so the step limit is not what costs the time. chgtol = 1e-16 C took
   26,504 points in 523 s with a 5 ns limit. A reltol of 1e-3 or 3e-4 in place of 1e-4 stopped
   with 'timestep too small' at 0.39 to 0.43 us. Of the points between 2.5
   and 3 us, 58% are steps of 1 to 10 ps within a few ns after each CLK edge,
   while the edge runs through the VCO's latch and buffers and the divider's
   flip-flops. Each time point costs 16 to 21 ms, nearly all of it in the
   evaluation of the loop's about 620 transistors, 450 of them in the logic's
   kit cells. The full lock runs of the deck as committed took 42 to 44 min
   (tt, fast_hot) and 70 min (slow_cold) of CPU with eight runs sharing the
   cores.

   A second set of 2 us hand runs of the generated tt deck (one thread, six
   runs side by side) compared the integration settings against the deck as
   committed, which took 11,034 accepted and 3,669 rejected points, 49,341
   iterations and 167 s:

   - default chgtol (10 fC): 7,154 and 1,649 points, 125 s;
   - trtol = 20: 8,561 and 2,464 points, 140 s;
   - trapezoidal integration: 8,818 and 2,493 points, 135 s;
   - itl4 = 40: the same points as committed, so no step is rejected for the
     Newton limit; every rejection is a truncation-error rejection;
   - reltol = 1e-3: stopped with 'timestep too small' at 1.58 us;
   - reltol = 1e-3 with backward Euler (maxord = 1): 7,985 and 2,910 points,
     176 s, and with 5 ns steps it stopped at 1.18 us;
   - reltol = 3e-4 with backward Euler: 240 s.

   None is more than a quarter faster, and the faster ones are those that
   the VCO-alone runs showed to stop at some corners. In the full tt run
   between 10 and 11 us there are 7,616 points: each CLK edge brings about
   100 steps of 3 to 10 ps within 0.7 ns, each REF edge about 176, and the
   0.5 ns limit fills the rest. For each step under 20 ps between 1.3 and
   1.5 us, the node that moved most was spread over the VCO's latch and
   buffers, CLK and the logic's flip-flops, so no single node sets the step.
   The lock run is long because about 620 transistors are evaluated at every
   iteration while an edge runs through some fifteen stages, and solver
   settings do not change that.

CLK duty and edges
   The lock command measures the CLK output's duty cycle and its slowest 10
   to 90% rise and fall over the locked window (10 to 11 us) on the lock
   table's own time points, since the deck prints no .meas for them. Its first
   cut read the fall times with the wrong sign, which its known-answer tests
   caught before any run used it. ngspice places its points 2 to 27 ps apart
   across a CLK edge, so every edge holds at least 9 of them between 10 and
   90%. With every second point dropped the rise reads 3.5 to 4.5% longer and
   the fall 1.2 to 1.7% longer, and the duty does not move, so an edge with
   fewer than 4 points now fails the run rather than reading the points'
   spacing as an edge.

Loop gain
---------

Integral-gain spread carried by the VCO
   make loop-gain measures Gm of the amplifier with the clocked IB_EA, C_INT,
   R_Z, K_VCO at the 16 MHz point and the FVC level at each corner and
   crossing, and forms w_I = Gm/C_INT * K_VCO * V/f. Before the VCO was
   re-centred, w_I spread 1.78:1 over the corners and 2.77:1 over the
   crossings, and K_VCO alone 2.4:1 (9.1 MHz/V at slow_cold, where VCTRL sat
   on the flat end of the tuning curve, against 21.9 MHz/V at slow_cold_bcs).
   By an estimate from the measured factors, a tail current that follows C*T
   would have made Gm/C_INT flat and removed the cold boost that partly
   offset slow_cold, so it was not pursued. A tail that follows C*C*R was
   tried in fvc_reference and its second reference loop rang and collapsed
   at the bcs corners, so it was not kept either. After
   the re-centring and the smaller tail, w_I is 0.746 per us at tt and spreads
   1.18:1 over the corners and 2.39:1 over the crossings (schematic blocks).
   fast_hot_low_wcs has the lowest gain (0.405 per us), and its lock deck
   still takes 8.5 us to lock there, because the linear tail after the slew
   boost dominates.

Overshoot at slow_cold_bcs after the FVC level was raised
   Raising I_C by 8% for the FVC level (FVC pair layout, below) raised IB_EA
   and with it Gm, and the FVC gain, which follows the level, by as much
   again. make loop-gain gave 0.877 per us at tt, 1.149 per us at
   slow_cold_bcs and a spread of 2.45:1 over the crossings, and the lock
   deck at slow_cold_bcs (make crossings) overshot by 19.9% against the
   15% row, where it had been 11.9%. At fast_hot a hand lock run took 5.5 us
   with 2.0% overshoot, against 4.0 us and 0.4%. The amplifier's tail is now
   2.7 um wide instead of 3.2 um, a sixth of IB_EA instead of a fifth, so
   that Gm times the level is back where it was: make loop-gain gives
   0.720 per us at tt, spreads of 1.17:1 over the corners and 2.34:1 over the
   crossings, 0.918 per us at slow_cold_bcs and 0.393 per us at
   fast_hot_low_wcs (schematic blocks). make crossings on the committed
   circuits then gave 8.6% overshoot and 6.5 us at slow_cold_bcs, and
   9.0 us with 2.6% overshoot at fast_hot_low_wcs, where the loop had still
   not settled by 10 to 11 us (16.055 MHz).

Step overshoot at the top of the supply
   At ff, 1.32 V, -40 C with bcs passives the lock deck overshot by 16.11%
   after the +2% step, against the 15% row (lock command, core as events,
   extracted pair), and locked at 15.9988 MHz in 5.0 us. The integral gain
   peaks there. make loop-gain gives Gm 8.97 uS, C_INT 9.14 pF, K_VCO
   31.2 MHz/V at the 16 MHz point and an FVC level of 0.572 V, so w_I is
   1.094 per us, 1.52 times tt, and 2.79 times fast_hot_low_wcs. Cold raises
   Gm through 1/UT and the bcs passives raise K_VCO and lower C_INT, so all
   three factors peak at this crossing. The zero of R_Z and C_INT sat near
   1 MHz, about six times the loop's crossover there, and the proportional
   path added little damping. Per REF period the transistors' error and
   VCTRL after the step followed the model's within about 1 mV of VCTRL, but
   1 mV is 31 kHz there, ten points of overshoot on a 2% step, so the model
   read only 6.7%.

   R_Z was lengthened and the lock command run at both ends of the gain
   range (hand copies of the circuits, one thread a run). fast_hot_low_wcs
   has the lowest gain, where the loop had locked at 9.0 us and still read
   16.055 MHz at 10 to 11 us (make crossings on commit 7f3883c):

   - 1.5 times R_Z: 13.13% overshoot at the top, lock at 8.0 us at the low
     end (16.014 MHz);
   - 2 times: 10.57% and 7.0 us (15.988 MHz);
   - 2.5 times: 8.33% and 4.0 us (15.960 MHz);
   - 3 times: 6.89% and 5.0 us (15.933 MHz, reached from below).

   A longer R_Z moves the zero towards the slow pole of the integrator, so
   the pull-in overshoot shrinks, but what is left of the error decays more
   slowly at the low-gain end. From 2.5 times on the 10 to 11 us mean there
   sits 0.25% or more below 16 MHz and still moving. R_Z is now twice as
   long (about 38 kohm at tt). At the three corners and the other crossings
   the loop then locked in 4.0 to 6.5 us with 0.27 to 4.9% overshoot, so the
   plan's loop budget (8 us, 12%) holds at every corner and crossing. The
   noise estimate rose from 5.1 to 5.5 kHz rms at tt, because the
   proportional path carries more of the input noise to VCTRL.

Search for 16 MHz stopped at the top of the supply
   make loop-gain at ff, 1.32 V, -40 C with bcs passives stopped with
   'timestep too small' in loop_gain_vco's first transient, and the secant
   search then went on from stale values and took K_VCO at 0.6 V, where the
   VCO runs at 23.4 MHz, instead of at 16 MHz. The bench had the default charge tolerance, which the
   VCO's other benches had already left for the NaN across the latch flip
   (Lock bench, above). With chgtol = 1e-15 C it finds 16 MHz at 0.369 V and
   31.2 MHz/V there, and the other corners' figures did not move.

Lock runs of make crossings read as failures
   Since the lock command also runs the model, it prints more figures than
   signoff sim puts on its summary line, which then ends in "and 6 more".
   scripts/crossings.py took that line for a garbled one and listed every
   lock run as failed, although each had met its rows. The script now reads
   the figures that were left out from the command's own log in the run
   folder, and fails the run unless it finds exactly as many.

VCTRL headroom under mismatch (open)
   Ten mismatch samples of the VCO alone at slow_cold (ss, 1.08 V, -40 C, wcs)
   put the 16 MHz point at 0.675 V mean with a 27 mV sigma, so mean + 3 sigma is
   0.755 V, above the 0.73 V budget. The same ten seeds with mismatch turned
   off (mm_ok = 0) in parts of the circuit separate the shares: 18.5 mV sigma
   with the comparators free of mismatch, 27.6 mV with fll_ref free of it,
   and 16.6 mV with mismatch in the comparators alone (hand runs, VCO and
   fll_ref alone at slow_cold). The comparators' 6/0.35 um input pairs and
   the rest of the VCO (follower pair, mirrors, resistors) carry about equal
   shares, and the reference little. Halving the comparators' offset alone
   would leave mean + 3 sigma near 0.736 V, so the fix needs larger input
   pairs and larger V-to-I devices together, and a re-centring after it,
   which is not done yet.

Mismatch bench
--------------

Five minutes a sample
   The first bench ran the pair for 6 us with the logic as transistors and a
   0.5 ns step limit. The phases now come from bench sources with the edges of
   the synthesized logic measured once at tt, and the step limit is 2 ns, so a
   sample takes 22 s (the nominal error moves by 0.0001% between the two
   limits).

One ping-pong state read as the share
   Averaging over one REF period caught whichever of C1a and C1b had shared
   last, and the held share alternated between 0.251% and 0.162% in one
   sample. The bench takes the mean of two held readings in consecutive
   periods.

Offsets lost between analyses
   The first deck computed the amplifier and buffer offsets with ``let`` in the
   DC and operating-point analyses and used them after the transient, where
   ngspice had moved to a new plot and the vectors were gone, so the total
   printed empty. The offsets are now kept as control-language variables with
   ``set`` and read back after the transient.

Phase sources shared with the fvc bench
   The mismatch bench's phase sources now sit in benches/sequencer.inc with
   REF's duty as a parameter. Two samples at tt gave the same figures to every
   printed digit before and after the move (signoff sim, 62 s a sample). The
   pair's own fvc bench (configuration fvc_pair) takes the same sources in
   place of the logic as transistors, because the logic's 450 transistors at
   16 MHz took nearly all of its 17 CPU-minutes a corner in CI. It now takes
   81 s at tt and gives 0.6097 and 0.6098 V (signoff sim, extracted pair).

FVC pair layout
---------------

Unequal wiring of A and B
   The first array gave B's C1 nodes 8 to 14 fF more wiring than A's (about
   0.9% of C1), because each B group needed three channel tracks against A's
   two. B is now the mirror image of A with equal tracks, and the difference is
   about 0.25 fF.

Coupling between A and B on a checkerboard
   The mirrored checkerboard coupled A's and B's C1 nodes by 16 to 31 fF, and
   the fvc bench gave VA - VB = 4.7 mV at tt with both FVCs in phase. At an
   arbitrary phase between REF and the divided clock this moves VA or VB by up
   to Cc/C1, about 2%. Quadrants for A and B and grounded shields between them
   cut the coupling to 0.9 fF, and VA - VB is at most 0.1 mV at every corner.

Period-to-period alternation
   The charge track ran beside C1b in the switch rows (11.5 fF), which counts on
   one capacitor only and gave a 5.7 mV alternation at tt. The tracks were
   reordered so that each C1 track has only VSS or a share_n line beside it,
   which leaves 1.5 to 1.9 mV.

FVC level below its budget
   The extracted C1 carries about 11% more capacitance than its units (106 to
   111 fF of wiring, of which 36 fF of C1a to C1b coupling counts twice), so the
   pair sat at 0.542 to 0.565 V instead of 0.60 V +- 5%. The reference device
   in fvc_reference is now 2.3 um wide instead of a quarter (2.5 um) of each
   I_C output, so I_C and the level rise by 8%. The fvc bench on the extracted
   pair (signoff sim signoff/fvc_pair.toml fvc) gives 0.610 V at tt, 0.591 V at
   slow_cold and 0.584 V at fast_hot for both FVCs. The level now follows the
   ratio of two device widths as well as C_R/C1; the two share their 16 um
   length, and the ratio is common to both FVCs, so it moves only the level
   and not VA - VB. The width ratio stands in for the cause, which is in the
   layout: C_R drawn in the same surroundings as C1 would carry the same
   wiring share and make the level a ratio of like capacitors again. It is
   not drawn yet, and the ratio would go back to a quarter with it.

DRC slips
   Metal2 end caps at the device Via1s (104 errors) and Via2s beyond the end of
   the VSS shield trunk were fixed in the script.

Logic and netlists
------------------

Inline comments in SPICE
   ngspice treats ``*`` as a comment only at the start of a line, so a size note
   after a device became a parameter. Side comments use ``$``.

Yosys and the kit's Verilog models
   Yosys can't parse the specify blocks of the kit's Verilog models, so the port
   order for ``write_spice`` comes from blackbox stubs that
   ``scripts/logic_spice.py`` writes from the module headers. The same script
   adds VDD and VSS to every instance, merges the zero-volt jumpers that Yosys
   writes for aliased nets, and fails the build if a cell's SPICE pins differ
   from its Verilog order.

Co-simulated logic
------------------

In the lock run the logic's core (the divider, both sequencers and their
delay cells) runs as events in Icarus through ngspice's d_cosim, while its
18 pin cells stay the kit's transistor netlists: the REF, RST_N and CLK_VCO
input buffers, the CLK output buffer and one driver on each of the 14 phase
lines. ``make logic`` writes both views from one synthesis, and the
all-transistor view stays as ``make lock-transistor``.

Where the delays come from
   The zero-delay Verilog models would let share and reset of one capacitor
   meet at one instant, so the delays that order them must come from the
   corner. Keeping the delay cells and the share and reset gates as
   transistors adds 98 transistors of the core (four delay cells, six NOR2,
   four A21OI, two NAND3 and an AND2) to the 58 of the pin cells. A 0.8 us
   window of the lock deck at tt costs 10.4 ms a Newton iteration with the
   whole logic as transistors (488) and 4.35 ms with the pin cells alone, or
   about 14 us per logic transistor, so the gates would add about a third to
   every iteration of a run that already exceeds 20 CPU-minutes (see the run
   times below). The core therefore runs as events with an SDF from OpenSTA
   at the nearest Liberty corner (typ at tt, slow at ss, fast at ff, chosen
   by process), and the phases bench shows the gaps on transistors at every
   corner. The slow Liberty corner is at 125 C while slow_cold is at -40 C,
   so the events at slow_cold are later than the transistors would be.
   Nothing in the loop depends on their absolute size, only on their order.

Icarus and the SDF
   Icarus ignores specify paths unless compiled with ``-gspecify``, and then
   reads OpenSTA's SDF only after some changes. It takes the typical value of
   each triple, which OpenSTA leaves out unless asked with ``-include_typ``.
   It stops at the empty top cell and the header triples, and it can't read
   the interconnect entries or the timing checks.
   ``scripts/logic_events.py`` keeps only the cells' IOPATH delays. Icarus
   also reads an escaped dot in an instance name (``sequencer_a.delay_first``
   after flattening) as a level of hierarchy, so the synthesis script renames
   those instances with underscores. The Icarus top stops the run if the
   corner's SDF is not in the run folder.

Port and net names that differ only in case
   The first split named the core's outputs in the top like the phase pins
   in lower case (a_share1 against A_SHARE1). SPICE folds case, so each
   buffered line was joined to its own driver's input and the driver
   fought the core's flip-flop. The metered logic drew 600 uA at tt instead
   of about 4 uA, and the first all-transistor lock run at tt read 747 uA
   and a lock time of 0.5 us. The nets are now named core_*, and
   ``scripts/logic_spice.py`` fails the build on two nets of one
   subcircuit that differ only in case.

XSPICE lowers trtol
   With any XSPICE device in the circuit ngspice sets trtol to 1 in place of
   7. The same 0.8 us window took 7,298 time points (1,768 rejected) that way
   against 4,477 (958) with ``set xtrtol=7``, which gives both views of the
   logic the same step control. The lock deck sets it.

Time reversal in the Icarus shim
   d_cosim can't abandon a time step. When the analog solver rejects a step
   that Icarus has already run through, the shim prints "time reversal",
   d_cosim reports "XSPICE time is behind vtime", and Icarus waits for the
   analog time to catch up, so an input that arrives in between reaches it up
   to 0.13 ns late. The first version of the lock command failed the run on
   these lines, and all three lock runs failed although their figures were
   sound. A 1.6 us run at fast_hot with every phase line saved showed four
   reversals, and every edge of every line was where the logic's function
   puts it. A lost edge would leave a line wrong for a whole phase, so the
   lock command now checks every line in the middle of every half period of
   its sequencer's clock against the logic's function (``fll/sequence.py``)
   and prints the count of mismatches as lock.phase_errors, held at zero by
   its own row, beside the number of those messages (lock.event_reversals).
   The full runs had 128 (tt), 156 (slow_cold) and 64 (fast_hot) of them and
   no phase error.

Lock run time with the core as events
   The co-simulated lock runs at the three corners took 31.0 (tt), 31.1
   (slow_cold) and 29.5 (fast_hot) minutes of ngspice CPU in CI on commit
   f6efe17, with 150,576, 148,909 and 143,506 time points, of which 40,416,
   39,204 and 36,994 were rejected, and 502,663, 495,477 and 480,534 Newton
   iterations. Hand runs of the same decks (signoff sim, nine runs sharing
   the eight cores) gave the same counts in 2,086, 2,055 and 2,001 s. The
   all-transistor runs of the same commit (next entry) took 177,429 (tt) and
   166,595 (fast_hot) time points and 77.5 and 74.1 CPU-minutes on a loaded
   machine, so the events save about 15% of the time points and about 60% of
   the CPU time. What is left is about 4.2 ms an iteration, nearly all of it
   the evaluation of the analog blocks' 218 transistors and the 58 of the pin
   cells. The scratch runs that bounded the gain had neither the pin
   cells nor a loaded machine. A run stays above the 20 CPU-minutes of the
   plan, which is listed in signoff/pending (lock_cpu_time). The whole of CI
   took 44.8 min wall and 213 CPU-min, against 150. Besides the lock commands
   (about 100 min with their logic-current runs), the pair's fvc bench, whose
   logic is still all transistors, took 50 min and the 30 mismatch samples
   48 min (97 s a sample against 22 s on a quiet machine). Running the fvc
   bench with the core as events, as the lock bench does, is the next step.

   Since then the fvc bench runs on phase sources (its own entry), and the
   design moved to another machine of the same kind. CI on commit 3163e2e ran
   the same lock decks through exactly the same time points and Newton
   iterations in 10.3 (tt), 10.4 (slow_cold) and 9.9 (fast_hot) minutes of
   ngspice CPU, about 1.2 ms an iteration, and took 20.0 min wall and 106
   CPU-min in all, with the model and locked-drift commands added. Nothing in
   the circuit or the solver changed, so the run time met the plan's 20 min
   through the machine alone, and a slower machine would miss it again.

All-transistor logic against the core as events
   ``make lock-transistor`` settings (crossings/lock_transistor.toml with
   -D logic=transistor, commit f6efe17, three runs side by side beside CI)
   against the co-simulated runs of CI on the same commit:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Locked frequency (MHz), transistors / events
        - Lock time (us)
        - Overshoot (%)
        - Supply current (uA)
      * - tt
        - 15.9921 / 15.9920 (-0.0006%)
        - 6.0 / 6.0
        - 0.909 / 0.905
        - 168.98 / 168.69 (-0.17%)
      * - slow_cold
        - 15.9954 / 15.9954 (within the printed digits)
        - 7.0 / 7.0
        - 0.325 / 0.316
        - 130.63 / 130.38 (-0.19%)
      * - fast_hot
        - 16.0066 / 16.0066 (within the printed digits)
        - 5.5 / 5.5
        - 0.454 / 0.448
        - 236.75 / 236.44 (-0.13%)

   Both are inside the plan's 0.05%, one reference period, one point and
   2%. The all-transistor lines also pass the phase-line check with no
   error. The all-transistor slow_cold run took 175,398 time points and 109.4
   CPU-minutes.

Step limit halved with the core as events
   The co-simulated fast_hot run with a 0.25 ns limit in place of 0.5 ns
   (hand copy of the generated deck) locked at 16.006547 MHz against
   16.006574 MHz, with 0.4431% overshoot against 0.4476% and the same lock
   time, so the figures move by -0.0002% and -0.005 points. It took 165,120
   time points (34,067 rejected) and 2,192 s.

An operating point before the transient
   A deck with ``op`` ahead of ``tran`` stops the co-simulation ('This VVP
   simulation has already run and can not be reused'), since one Icarus
   process serves one analysis. The lock deck runs the transient alone,
   whose own operating point sees the logic in reset (every core output low,
   and the seven lines that are high in reset driven by inverters).

Logic bench
-----------

The logic bench (``python3 -m fll.logic_bench``, the command bench ``logic``)
runs a self-checking testbench in Icarus on the RTL and on the cell netlist
from ``make logic``. Its model of the divider and the two sequencers is the
bench's own code, written from the function as counts of clock rises since
the last release. Each run drives REF at 2 MHz with 30, 50 or 70% duty, or at
2.04 MHz (the lock case's +2%), CLK_VCO near 16 MHz and four resets, and
checks the divide ratio, share and reset of one capacitor never high
together, exactly one charging capacitor in each FVC, a share only after a
whole period of charge, and all 15 outputs against the model. The kit's
Verilog models have zero delays, so the lines are judged as they stand at
the end of each time step, and the gaps between them are left to the phases
bench on transistors. A reset test on the netlist counts the outputs that
are x or z once RST_N has been low, during reset and after the release.
Under ``signoff sim signoff/fll.toml logic`` the clean logic gives 0 failed
checks and 0 unknown outputs, and the whole command takes 1.3 s of wall
time.

Checks shown firing
   Each check was made to fire on a broken copy of rtl/ (the patches in
   tests/cases/logic, run by tests/test_logic_bench.py), on the RTL and on
   the netlist synthesized from the copy with rtl/synth.tcl. The counts are
   failures summed over the four REF cases and are the same on the RTL and
   on the netlist.

   ====================  =================================================  =====  ==========================================
   Check                 Broken copy                                        Count  Other checks that fired
   ====================  =================================================  =====  ==========================================
   divide_ratio          divide_by_seven: the divider wraps from 6 to 0     193    early_share 193, model_mismatch 1001
   share_reset_overlap   reset_in_share_window: reset1 in the share window  176    early_share 176, model_mismatch 176
   charging_capacitors   charge2_buffer: a buffer drives A_CHARGE2          4      early_share 80, model_mismatch 4
   early_share           share_after_start: share2 enabled by started       32     model_mismatch 32
   model_mismatch        reference_from_b: R_SHARE and R_RESET from B       788    none
   unknown_outputs       toggle_without_reset: toggle flip-flops, no reset  12     bench: divide_ratio 153,
                                                                                   charging_capacitors 8, model_mismatch 1396
   ====================  =================================================  =====  ==========================================

   The count of unknown outputs is from the reset test on the netlist (12
   of the 15 outputs). A failure is counted once each time a check goes from
   met to failed, so a line that stays wrong counts once.

A flip-flop without reset that the clock defines
   The first broken copy for the reset test took the reset away from the
   valid flip-flop. Two REF edges before the reset set it, so no output was
   ever x and the reset test counted 0. The copy shares while the capacitor
   is reset when a reset falls in REF high. The bench saw that in three of
   its four cases but not at 30% duty, where both resets after the first
   fell in REF low. A fourth reset, early in REF high at every duty, now
   finds it in every case (valid_without_reset, kept as a miss of the reset
   test that the bench catches). The toggle flip-flop without reset stays x
   and is the reset test's case.

The bench reads the loop's netlist
   signoff voids a command bench with a cell that never reads
   $SIGNOFF_NETLIST. The bench therefore checks that fll_logic in that
   netlist was made from the cell netlist that it simulates: the 18 pin
   cells must match instance for instance and net for net, and the core must
   be the same subcircuit instance (``-D logic=transistor``) or one d_cosim
   instance (the default). Both views gave 19 matching instances. The flow
   bench runs the same check (``fll/netlists.py``); it first had a reader of
   its own that compared the pin cells alone, which was folded into this one.

The logic's planted fault
   tests/faults/divider_bit_one.patch clocks sequencer B from bit 1 of the
   divider, so FVC B runs on CLK_VCO / 4. On a patched copy of the project
   rebuilt with ``make -B logic``, ``signoff sim signoff/fll.toml logic``
   gives logic.failures = 4006 against the row's 0 (2003 each on the RTL and
   on the netlist, 354 of them divide_ratio), and no unknown output.

Patches against the moved RTL
   The buffer after the divider and the one on its reset (Logic flow, below)
   changed the lines that the planted fault (divider_bit_one) and the
   divide_by_seven case patch, so neither applied any longer, and signoff
   would have reported the fault as one that can't run. Both were written
   again against the new RTL. A patch's context follows the RTL: pytest
   applies every case on each run, and signoff's fault check reports a fault
   whose patch no longer applies.

Logic flow
----------

``python3 -m fll.flow`` takes the cell netlist of ``make logic``
(build/logic/fll_logic.v) through the kit's ORFS flow for ihp-sg13g2, with
flow/config.mk and flow/constraint.sdc, in the flow bench's run folder or, for
``make flow``, in build/flow. ORFS skips its own synthesis (SYNTH_NETLIST_FILES)
and every cell is dont_touch, so the flow places and routes exactly the netlist
that the loop simulates. The script fails if a synthesized cell is missing from
the routed netlist or has another master there, and it prints the count of cells
that the layout adds (added_cells). Before ORFS starts, it also checks the view that
the loop simulates ($SIGNOFF_NETLIST, or build/logic/fll_logic_cosim.sp by
hand) against the netlist with the logic bench's own check (``fll/netlists.py``). ``make logic-layout-png`` runs the flow and draws doc/logic_layout.png
from its GDS with klayout.

The bench prints the worst setup and hold slack over both Liberty corners and
detailed route's final violation count. ORFS's own final report gives only the
worst over all corners, so a hook (flow/final_reports.tcl) writes each path
group's slack at each corner after extraction. The script needs both corners
and both checks in that report, and their worst must equal ORFS's own figure.
The violation count is the last one in the detailed route log, and its metric
and the DRC report must agree with it. A supply pin without a net fails the run
too.

The flow bench under ``signoff sim signoff/fll.toml flow``, routed layout with
OpenRCX parasitics, 47.8 s wall and 53.8 s CPU on two cores:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - Setup slack (ns)
     - 28.600 (clk_vco)
     - 29.087 (clk_vco)
   * - Hold slack (ns)
     - 0.317 (clk_divided)
     - 0.133 (clk_divided)

Detailed route ended with 0 violations and the layout added no cell. Two more
runs of the same netlist and settings gave the same figures.

Clocks
   Every register takes the rising edge of its clock, and no path crosses
   between the reference's domain and the VCO's.

   .. list-table::
      :header-rows: 1

      * - Clock
        - Defined on
        - Period
      * - ref
        - port REF
        - 490.196 ns (2.04 MHz, the lock case's +2% step), high for 30%
      * - clk_vco
        - port CLK_VCO
        - 29.412 ns (34 MHz)
      * - clk_divided
        - core/divider_buffer/X
        - CLK_VCO divided by 8

   RST_N is a false path, and every delay carries a 5% derate (early 0.95,
   late 1.05).

VCO's highest frequency
   CLK_VCO's constraint is the free-running VCO with VCTRL held at VDD through
   10 kohm, ten periods from 500 ns (benches/vco_max.sp, schematic fll_ref and
   vco). ``make vco-max`` runs ``signoff sim crossings/vco_max.toml vco_max
   --corner C`` at each corner in turn:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Frequency (MHz)
      * - tt
        - 26.306
      * - slow_cold
        - 19.962
      * - fast_hot
        - 33.848

   The SDC takes 34 MHz. A first deck that counted twenty periods found too
   few edges at slow_cold and failed its measure.

Settings that differ from the stock flow
   .. list-table::
      :header-rows: 1

      * - Setting
        - Value
        - Why
      * - SYNTH_NETLIST_FILES
        - build/logic/fll_logic.v
        - the routed cells are the simulated ones
      * - SLOW_LIB_FILES, FAST_LIB_FILES
        - the kit's libs.ref views
        - the loop's SDF comes from the same Liberty. The platform's copies
          are an older revision (0.1.3 against 0.1.4) whose tables differ a
          little
      * - CORNERS
        - slow fast
        - repair and reports see both corners
      * - POST_SYNTH_TCL, PRE_PDN_TCL, POST_PDN_TCL
        - dont_touch on every cell, lifted for the grid
        - no repair may resize or remove a simulated cell
      * - DONT_BUFFER_PORTS
        - 1
        - the pin cells already buffer the ports
      * - HOLD_SLACK_MARGIN
        - 0.05 ns
        - repair can add nothing here, so a hold miss within the margin
          stops the flow (RSZ-3009 in CTS with a 0.5 ns margin)
      * - DIE_AREA, CORE_AREA
        - 140 um square, 100 um core
        - the power ring needs a core of 100 um
      * - PRE_CTS_TCL
        - the tree builder skips every clock's root
        - see the clock tree entry below
      * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
        - 8, 100 um
        - Liberty's fanout limit of 8, should a tree be built
      * - MAKE_TRACKS, FASTROUTE_TCL
        - pitches 0.48 by 0.42 um on Metal1 to Metal5, adjustment 0.3
        - the platform's tracks miss the cells' grid
      * - FILL_CELLS
        - sg13g2_fill_1 sg13g2_fill_2
        - no decap cells
      * - NUM_CORES
        - nproc, at most 2
        - the machine is shared
      * - POST_FINAL_REPORT_TCL
        - slack at each corner, open supply pins
        - read by fll.flow

Divided clock on a buffer
   A generated clock on the divider's own flip-flop output crashes the clock
   tree builder, so the core now has a kit buffer (divider_buffer, buf_1)
   after the divider's last stage, and sequencer B runs from its output.

Reset net over the fanout limit
   rst_n_buffered drove all nine flip-flops, one more than Liberty's limit of
   8. With the cells dont_touch, timing-driven global placement and
   repair_design stopped with RSZ-3006, since they could not buffer the net.
   The divider now takes its reset through a buf_1 of its own
   (divider_reset_buffer), which leaves seven loads. A first try put the
   buffer inside fvc_sequencer, once for each sequencer. ABC then mapped
   sequencer B's share gates as two AND4 cells, while A kept its NAND3 and
   two NOR2, so the two FVCs no longer saw the same gates. With the buffer in
   the divider both map alike again. Nothing in synthesis holds the two
   sequencers to one mapping, so a change near either can split them again.
   The phases bench on the new netlist (``signoff sim signoff/fll.toml phases``)
   gave share-to-reset and reset-to-share gaps of 0.79 and 0.75 ns (tt), 1.04
   and 0.96 ns (slow_cold) and 0.71 and 0.69 ns (fast_hot).

Supplies left open under dont_touch
   global_connect passes over dont_touch cells with a warning (ODB-0383), and
   the flow connects the supplies only in its grid step, after the cells are
   marked. PRE_PDN_TCL lifts dont_touch for that step and POST_PDN_TCL sets it
   again. The final hook counts
   supply pins without a net. A run without PRE_PDN_TCL finished in ORFS with
   114 of 4,872 supply pins open, and the script failed on it.

No clock tree
   The clocks also drive the share and reset gates, and the tree builder
   follows them through those gates. It tried to split the reference's net
   into a register tree and a tree for the gates, and to buffer the gates'
   outputs, which stopped on the dont_touch cells (ODB-0370). A tree would
   also delay the flip-flops against the gates, which is not the timing that
   the loop simulates. Each clock net keeps the RTL's own kit buffer, with at
   most seven loads, and the tree builder skips the three roots
   (set_cts_config -skip_nets). The timing is then that of the nets as
   routed, with propagated clocks.

Loop model
----------

fll/model.py is the loop of the architecture's equations, stepped through the
lock bench's case (grounded VCTRL, RST_N released at 100 ns, REF from 0.5 us
and +2% at 11 us). Each FVC samples V = level (f0 T)^n at the end of its
charge period T and moves its hold node by the update fraction towards it, A
at every REF edge and B at every eighth VCO cycle. The buffers add their
offsets, the amplifier's current is its measured curve against the input
difference (slew boost and offset included) less its output conductance, and
C_INT with R_Z integrates it within the measured output range. The VCO is its
measured curve against VCTRL, with the floor taken as flat. Between REF edges
we take 64 steps. The model's per-period means go through the lock bench's
own measurement code (``lock.period_figures``), so its 10 to 11 us mean, lock
time and overshoot are taken exactly as the transistors' are.

Every parameter comes from block runs at the same corner, through signoff's
header and netlist (extracted pair, the other blocks schematic): model_fvc.sp
(level, pair offset, gain from B at 2 and 2.08 MHz, update fraction, droop,
clocked IB_EA, and A's hold after every share), model_amp.sp (buffer offsets,
the amplifier's offset, Gm, C_INT, R_Z, output resistance, range and its curve
from -300 to +300 mV), model_vco.sp (a VCTRL staircase), model_vco_hold.sp
(the 16 MHz point at -40, 27 and 125 C) and model_noise.sp. They take 3.5 to
4 min of CPU a corner, and the lock command runs them beside its lock deck.

Amplifier offset counted twice
   The first model added the amplifier's measured offset to an input
   difference that it then looked up on the measured curve, which holds the
   same offset. At fast_hot, where the offset at the held output is 2.66 mV,
   the model locked 0.63% below the transistors. The model now takes the curve
   as it is and keeps the offset for the error budget only (fast_hot model
   15.979 MHz against 16.007 MHz in the lock run of CI on f6efe17).

Update fraction swamped by the reference's start-up
   Read from the first shares after reset, the update fraction came out 0.73
   at tt, 1.04 at slow_cold and 0.33 at fast_hot, because I_C is still
   settling there (about 35% low at the first share at slow_cold and 70% high
   at fast_hot). The model takes the fraction from B's settled response to its
   frequency step (0.72 to 0.74 at the three corners), and I_C's start-up as a
   scale over time, worked back from A's holds in the same run.

Hold-node droop is coupling
   The hold node moves by about 15 kV/s between shares on the extracted pair
   at every corner, and by 0.55 kV/s on the schematic, so it is the charging
   ramp coupling through the drawn pair's wiring rather than leakage. It is
   alike in both FVCs, and the budget's leakage line gives its size before
   the two cancel.

REF duty in the block run
   The FVC block run with REF at 30% and 70% duty gives a pair offset of
   -2.64 and +2.46 mV at tt, against -3.3 and +2.9 mV in the earlier hand runs
   of the fvc bench with the logic as transistors and a different read window.
   The difference has not been narrowed down.

VCO steps settle slowly
   After a VCTRL step of 0.12 V at tt the first whole period read 2% off and
   the second 0.1%. Each step of the staircase therefore dwells 100 ns before
   its periods count, and falling edges count as well as rising ones. At the
   knee, where the VCTRL path starts to conduct, the points are good to about
   2%, elsewhere to 0.1%.

Floating C1 failed the operating point
   The capacitance instances of model_noise.sp first left C1a of one instance
   floating. At slow_cold every operating-point method failed and ngspice
   fell back to a transient, which it reports only in a note. That C1a is now
   held under reset, and the block runs fail on the note.

Noise estimate
   ngspice's devices are silent in transient and it has no periodic noise
   analysis, so the frequency noise is an estimate. The amplifier's
   input-referred noise, both buffers' output noise and both FVCs' sampled
   noise (the I_C device's .noise density integrated over a charge period, and
   kT/C of reset and share, held for a period and so white up to f_REF/2) add
   at the amplifier's input, and the model's linearised loop takes them to the
   output frequency, integrated from 1 kHz to 1 MHz. The copy of the reference
   device that biases I_C in the noise deck puts four times the output
   device's own noise into I_C, and its share is taken out by name, because
   noise on MIRROR reaches both FVCs alike and cancels at lock. One rppd
   resistor (50.9 kohm, ``crossings/rppd_noise.toml`` at tt, outside CI) gave
   29.040 uV from 1 kHz to 1 MHz against 29.038 uV for sqrt(4kTR bandwidth),
   so the kit's rppd makes its thermal noise in .noise.

The model's circuit fault
   tests/faults/c_int_side.patch draws C_INT with half its side, a quarter of
   its area. In CI on commit 04e1f28 the patched model bench reads 36.2 to
   57.7% overshoot over the three corners against the own row's 15%, while
   the nominal model gives 0.55 to 0.97%.

REF duty against the model
   The model's FVC figures come from block runs at 50% REF duty. In the lock
   deck at tt with REF at 30% and 70% duty (make lock-duty on commit 04e1f28)
   the transistors locked at 16.071 and 15.921 MHz while the model stayed at
   15.994 MHz, so lock.model_error_pct read -0.48% and +0.46%, close to the
   0.5% of model_agreement, which binds at 50% duty only. The duty error
   itself is the drawn pair's (lock_duty_error in signoff/pending). Not
   fixed: an FVC block run at the lock run's own duty would carry it into the
   model.

Flat VCO floor refused
   At ff, 1.32 V, -40 C with bcs passives the VCO staircase read 12.1300 MHz
   at VCTRL 0 and 12.1283 MHz at 0.13 V, then 12.590 and 16.670 MHz. The
   floor is flat by design (only I_FLOOR flows there), and the two readings
   differ by 0.014%, the staircase's own scatter. The model's parameters
   refused every step that did not rise, so the lock command stopped with
   "vco_curve: the frequency must rise with VCTRL" and printed no figure,
   although the transistor loop had locked at 15.9988 MHz with VCTRL at
   0.369 V. At slow_cold the floor had passed only because its third step
   happened to read 0.008% above its second, and its first step reads 0.27%
   low because the VCO is still settling after RST_N. The model now takes
   the leading points within 0.5% of the first as one floor at their mean
   and asks the curve to rise at every step from there. A curve that falls above its floor, dips
   below it or stays flat throughout is still refused. The lock command at
   that crossing then gave 15.9985 MHz from the model against 15.9988 MHz on
   transistors (model_error_pct -0.002%).

FVC curve from two points
   The model bench's FVC block run takes FVC B at 2 and 2.08 MHz only, so the
   datasheet's transfer curve was first the model's a/f + b through those two
   points. ``make fvc-curve`` now runs the pair's fvc bench with FVC B's
   period swept from 400 to 560 ns (2.5 to 1.79 MHz) at the three corners,
   and the model's curve lies within 4 mV of every swept point.
