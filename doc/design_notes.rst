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
   VX falls by 29 mV from 1.32 to 1.08 V at ff and 125 C, because the core and
   its mirrors have no cascodes. It is 0.552 V there, outside the 5% budget,
   while the three corners stay within 0.581 to 0.606 V.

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
   method failed. The state is held on a capacitor node with a small leak, so
   the operating point has one solution and the ramp starts within a few
   periods.

VX/R loops oscillating
   Bursts on VREF2 late in the startup run came from the right-half-plane zero
   of a plain Miller capacitor in the VX/R loops of the reference and the VCO.
   Each now has 0.5 pF with a 20 kohm series resistor.

16 MHz out of reach at the slow corner (open)
   At ss and 1.08 V the VCTRL pair saturates and the gain flattens to about
   13 MHz/V, so 16 MHz needs VCTRL = 0.82 V, above the 0.73 V budget and just
   inside the amplifier's swing. A larger sink on the VX side and less
   degeneration brought it from out of reach to 0.82 V.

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

Lock run CPU time (open)
   With the step limit, one lock run takes 25 min at tt and fast_hot and 45 min
   at slow_cold on one thread, against the plan's 15 min. The logic alone, run
   by itself with its clocks from sources, took about 8 ms a time step against
   about 19 ms for the whole loop; the rest was not broken down further.

Mismatch bench
--------------

Offsets lost between analyses
   The first deck computed the amplifier and buffer offsets with ``let`` in the
   DC and operating-point analyses and used them after the transient, where
   ngspice had moved to a new plot and the vectors were gone, so the total
   printed empty. The offsets are now kept as control-language variables with
   ``set`` and read back after the transient.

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
