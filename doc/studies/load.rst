==========
Load study
==========

The unit load of an MCML cell sets its swing, its delay, how fast the output settles at its low
level, and how much swing a cell loses when its tail carries less current than the bias replica.
That last figure, the swing gain, multiplies every current error in the swing budget: random
mismatch of tail against replica, and the VSS drop between mcml_bias and a cell. The study draws
mcml_buf (30 uA, three units) with every candidate unit load and unit tail, extracts each with
``signoff extract``, and simulates the extracted netlists. Every figure below comes from
``make study-load`` (``python -m yomdel.study.load``) unless a section names another run.


1 Candidates
============

Each candidate is one unit load and one unit tail finger set. Table 1 lists the unit loads, one
unit per 10 uA of tail on each output side.

.. list-table:: Table 1. Unit loads
   :header-rows: 1
   :widths: 22 18 60

   * - Load
     - Kind
     - Contents of one unit on one side
   * - sym091x050
     - symmetric
     - sg13_lv_pmos 0.91/0.50 um at VBP and a diode-connected one of the same size (the first
       drawn cell)
   * - sym050x100
     - symmetric
     - the same with 0.50/1.00 um devices
   * - pmos030x030
     - PMOS
     - one sg13_lv_pmos 0.30/0.30 um at VBP
   * - pmos050x100
     - PMOS
     - one sg13_lv_pmos 0.50/1.00 um at VBP
   * - res104p030x050
     - resistor
     - rhigh of 104 kOhm in parallel with sg13_lv_pmos 0.30/0.50 um at VBP
   * - res096p050x100
     - resistor
     - rhigh of 96 kOhm in parallel with sg13_lv_pmos 0.50/1.00 um at VBP
   * - res087p050x100
     - resistor
     - rhigh of 87 kOhm in parallel with sg13_lv_pmos 0.50/1.00 um at VBP

Every resistor is a kit rhigh of w = 0.5 um with three bends, sized by the model's own length
and its effective width of 0.42 um. Each unit resistor is drawn alike, the three of Y left of
the devices and the three of Y_N right of them, so that the two outputs never run side by side.

Table 2 lists the unit tails. Each unit carries 10 uA with its gate on VBN.

.. list-table:: Table 2. Unit tails
   :header-rows: 1
   :widths: 15 25 20 40

   * - Tail
     - Finger
     - Fingers per unit
     - Gate area per unit
   * - t1
     - 0.90/1.0 um
     - 2
     - 1.8 um2 (the first drawn cell)
   * - t2
     - 0.90/2.0 um
     - 2
     - 3.6 um2
   * - t3
     - 0.90/2.0 um
     - 4
     - 7.2 um2


2 Method
========

VBN comes from 10 uA into one unit tail (an ideal source and a 5 pF capacitor). VBP is found by
bisection on a replica, three copies of the cell with their inputs fully switched and their
outputs joined, until the replica's low output sits the target swing below VDD. A candidate
whose replica cannot reach the target with VBP between 0 V and VDD at some corner is unusable
and is not ranked.

The corners are tt (1.20 V, 25 C, res typ) and ss at 1.08 V, -40 C and 125 C (res bcs). At each
corner the study runs these benches on the extracted netlist:

- delay: a chain of three candidates, the middle one loaded by 10 fF on each output and by the
  third, VBP set for the 0.52 V design swing. The delay runs from the input's differential
  crossing to the output's, and the worse edge is reported.
- settle: in the same run, the time from the input's crossing until the falling output stays
  within 5% of the swing of its settled low level.
- swing gain: at VBP for the least swing of the corner (0.44 V at ss, 0.52 V at tt), the
  relative swing loss of a cell whose VBN comes from 1% less reference current, over its
  relative loss of tail current.
- mismatch, at ss -40 C only: 30 samples of the kit's mismatch models (seeds 1 to 30), with
  VBP searched per sample on the three-copy replica (nine units, as large as the largest tail)
  for the 0.44 V least swing. The figure is the least settled swing of both input states, as
  mean, sigma and mean minus 3 sigma.

The delay measurement was compared once with a hand calculation. With VBP at VDD the PMOS halves
are off, and an ideal input step leaves each output of study_res096p050x100_t2 with a resistor
and a capacitor, whose exponentials cross at 0.69 R C. With a tail of 10 uA and 100 fF on each
output, R = 32.0 kOhm (three unit resistors) and C = 105.7 fF (the load plus the extracted
wiring, the part to the other output counted twice), the hand value is 2.33 ns and the bench
gives 2.59 ns, 11% more, because the device capacitances are left out of C. The test
``test_resistor_delay_matches_rc`` holds the two within 25%.


3 Results
=========

Table 3 gives every candidate. Candidates whose swing gain at ss -40 C is at most 4.5 (the
plan's budget) and whose least swing at mean minus 3 sigma is at least 0.40 V come first. Then
come those whose 3-sigma spread is within the plan's 5%, and then the order is by the worst
delay, the worst settling time and the area.

.. include:: load_table.rst

Only the two resistor loads of 96 kOhm with the longer tails meet the least swing. The symmetric
loads lose 4.3 times the relative current loss in swing at ss -40 C, where the diode half is off
near the low level, and their spread is 21% to 44%. The PMOS loads spread 31% to 49%, because the
small PMOS carries the whole current with its own mismatch. The resistor loads keep the swing
gain between 1.3 and 1.9 at every corner. At 87 kOhm the resistor alone carries more than the tail at
ss 125 C, where rhigh is 40% under its typical value (res bcs and its temperature coefficient of
-2300 ppm/K), so the swing cannot be reached at all.

No candidate meets the plan's 5% spread. The chosen load with tail t3 spreads 6.8%, which leaves
0.407 V at mean minus 3 sigma from a 0.44 V least swing.


4 Choice
========

The library's unit load is res096p050x100 and its unit tail is t3. Table 4 sets the re-sized
mcml_buf beside the first drawn one and beside the kit's sg13g2_buf_1 (its Liberty, tt, at
10 fF).

.. list-table:: Table 4. Re-sized mcml_buf against the first drawn one
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - res096p050x100, t3
     - sym091x050, t1
     - sg13g2_buf_1
   * - delay at tt, ps
     - 338
     - 341
     - 76
   * - delay at ss -40 C, ps
     - 347
     - 357
     -
   * - settling at tt, ns
     - 2.47
     - 1.76
     -
   * - swing gain at ss -40 C
     - 1.76
     - 4.30
     -
   * - least swing at mean minus 3 sigma, V
     - 0.407
     - 0.232
     -
   * - area, um2
     - 330.2
     - 50.8
     - 7.26

The resistor keeps the swing gain near 1.8, and it is the only load that meets the locked least
swing under mismatch. The tail t3 is 1% to 4% faster than t2 with the same load, partly because it
carries 2.6% more current from the same unit diode at tt, and it cuts the spread from 8.3% to
6.8%, so it was taken in spite of 54 um2 more area and twice the gate capacitance on VBN for
each unit. The RC limit of
the cell, 0.69 VSW C / Itail with C = 10 fF, is 120 ps at tt. The delay is three times that,
because each output also carries the next buffer's input, its own drains and its wiring, in all
about 29 fF (from the delay, with R = VSW / Itail = 16.7 kOhm).


5 Settling
==========

No candidate settles within 0.95 ns, half of the first drawn cell's 1.9 ns. Near its low level an
output settles with the small-signal resistance of its load, which is the swing gain times
VSW / Itail. From the input's crossing, settling to 5% takes about the delay plus
ln 10 x gain x R x C. Table 5 gives this estimate beside the measured time at tt for the t3
candidates, and the bound for a load of gain 1 with each candidate's own capacitance.

.. list-table:: Table 5. Settling at tt against the RC estimate
   :header-rows: 1
   :widths: 28 12 12 16 16 16

   * - Candidate
     - C, fF
     - gain
     - estimate, ns
     - measured, ns
     - gain 1, ns
   * - study_sym091x050_t3
     - 32.3
     - 0.80
     - 1.36
     - 1.98
     - 1.61
   * - study_pmos030x030_t3
     - 18.3
     - 7.51
     - 5.50
     - 4.48
     - 0.92
   * - study_res104p030x050_t3
     - 26.8
     - 1.93
     - 2.29
     - 2.50
     - 1.34
   * - study_res096p050x100_t3
     - 29.4
     - 1.82
     - 2.39
     - 2.47
     - 1.47

Only the bare PMOS load has little enough capacitance for 0.95 ns, and only at a gain of 1, while
its real gain is 7.5. A load that is linear enough to settle fast adds the capacitance that its
linear part brings (resistor or diode), so the fastest settling that a load meeting the least
swing could reach at 30 uA and 0.52 V is about 1.3 ns.


6 VSS drop and strap pitch
==========================

The swing budget of the plan allows 3.1% of swing for the VSS drop between mcml_bias and a cell,
which at a swing gain of 4.5 and a tail loss of 0.98% per mV is 0.7 mV. The chosen load's gain at
ss -40 C is 1.76, and the t3 unit tail loses 1.32% of its current per mV of VSS rise there (from
the mcml_bias schematic runs of its datasheet), so the same 0.7 mV now costs
0.7 x 1.32 %/mV x 1.76 = 1.6%. VSS straps stay at most 50.4 um apart, as the plan sets, which
keeps the drop at 0.7 mV with margin.
