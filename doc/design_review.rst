=============
Design review
=============

Before design began, the plan (yomdel architecture) was reviewed by reviewers who saw only the
requirements and the plan, worked concrete cases with ngspice on plain kit devices at the
plan's starting sizes, and reported only faults they could show. The plan was then changed,
and the tables below take every finding from the review of the plan (yomdel design review),
with its fix and the test or run that covers it. The changed plan, the changes that the design
work made to it, the redesigned bias and the linear load each went to one more reviewer who saw
only the requirements and the plan (sections 4 to 7). The resizing of the bias driver and servo
after its first extraction (E4) was found and fixed in sign-off, and F1 to F3 were found by
running the landed project; none of these went to a reviewer. Only
mcml_buf and mcml_bias are drawn so far, so most covering tests have not run yet and stand in
the pending list of the sign-off configuration.


1 Serious findings
==================

Table 1 lists the findings that the review classed as serious. Section numbers in the fix
column refer to yomdel architecture.

.. list-table:: Table 1. Serious findings
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At ss, 1.08 V, 125 C with 4 um pairs, the lower (CLK or A) pair at its own crossing has
       a Vds of 0.186 V against a vdss of 0.166 V. The margin of 20 to 39 mV is under the
       50 mV row, and a wider lower pair makes it worse.
     - serious
     - Upper pairs are wider than the lower pair (16 um upper pairs give 78 mV at ss 125 C),
       and the design swing is raised to 0.52 V (sections 2.2 and 2.5).
     - The headroom study (the buf_stack bench) has a unit case at 49 mV that must fail, and
       ``buf_margin`` passes on the extracted mcml_buf in the fixture with 190 mV at ss 125 C
       (``signoff run``). Not run yet: the margin rows of the two-level cells
       (``latch_margin``, ``celem_margin``, ``detff_margin``, ``mux2_margin``,
       ``pdly4_margin``), which are not drawn. Listed in the pending list.
   * - R2
     - A C-element whose keeper is steered from an A-over-B stack holds through A, B and the
       keeper in series, which is three levels. The margin is -3 mV at ss 125 C and the hold
       swing is 0.344 V at ss -40 C.
     - serious
     - mcml_celem is a 2:1 mux whose select is its own output, built from three stacks of
       two levels (section 2.4).
     - Not run yet: ``celem_margin``, ``celem_tail`` and ``celem_cold_swing``, and signoff
       logic on the hold states of mcml_celem at ss. mcml_celem is not drawn. Listed in the
       pending list of the sign-off configuration.
   * - R3
     - A swing reference of IREF through rppd sized for 0.45 V at tt gives 0.396 V at ss,
       res bcs, 125 C and 0.383 V at -40 C. The losses are the sheet resistance (-10%), tc1
       (170 ppm/K) and a copy ratio that moves 4.4% because the mirror drain sits at
       VDD - VSW.
     - serious
     - The copy of IREF is cascoded, and the 0.52 V design swing follows from a written
       budget of every loss (section 2.2).
     - ``bias_replica_swing`` on the extracted mcml_bias (``signoff run``, bias bench): 0.467,
       0.472 and 0.482 V at ss, -40, 25 and 125 C, and 0.517 to 0.535 V at tt.
   * - R4
     - VBP is set by a one-level replica, but two-level cells sink 2 to 4% less tail current
       and the PMOS triode load sits near saturation. At ss the latch, mux2 and DETFF swing
       0.364 to 0.393 V, so the output level of VDD - 0.40 V in signoff logic fails.
     - serious
     - The replica copies the deepest stack, the loads are symmetric, and tails are built
       from 1 um unit fingers (section 2.2).
     - mcml_buf passes signoff logic at ss with the extracted mcml_bias as its fixture, and
       ``buf_cold_swing`` gives 0.466 V at ss -40 C with the fixture's 0.7 mV drop
       (``signoff run``). Not run yet: the same on every two-level cell (``latch_cold_swing``,
       ``celem_cold_swing``, ``detff_cold_swing``, ``mux2_cold_swing``,
       ``pdly4_cold_swing``), which are not drawn. Listed in the pending list.
   * - R5
     - mcml_dly1h at 10 uA with a three times longer load, biased at the replica's VBP,
       swings 0.15 to 0.38 V. A cell built with ``--swing 0.4`` swings 0.30 to 0.35 V,
       because a resized load does not track the replica.
     - serious
     - Every tail and load is a count of the unit finger and the unit load, and ``--itail``
       takes whole 10 uA units. ``--swing`` names the least swing of the bias slice, and a
       cell built for a swing other than its bias is refused (sections 2.1 and 2.6).
     - The sizing unit test refuses 25u and checks that tails and loads are unit counts, as
       part of ``make test``, and ``python -m yomdel.units`` holds the unit devices of the
       mcml_bias schematic to yomdel.sizing in a test. Not run yet: ``dly1h_cold_swing`` at ss
       -40 C (mcml_dly1h is not drawn), and the celem ``--swing 0.4`` call built with its
       matching bias and run through signoff logic (mcml_celem is not drawn, and mcml_bias is
       drawn for 0.44 V only). Listed in the pending list.
   * - R6
     - On mcml_buf at 10 fF, the 50% point of the P side misses the true differential
       crossing by -20 to -38 ps on rise and +25 to +134 ps on fall. The triode load gives
       the two edges unlike shapes.
     - serious
     - Loads are symmetric. Where a corner shows another crossing share, the Liberty output
       thresholds of that corner are set to it, and a second simulation at three grid points
       per cell must agree within 2 ps (section 2.1).
     - Open. ``buf_crossing`` on mcml_buf misses by 103 ps at tt and 66 ps at ss
       (``signoff run``, buf_cross bench), because the chosen resistor and PMOS load does not
       give the two edges alike shapes and the crossing share moves from 0.545 to 0.669 over
       the grid at tt. Listed in the pending list, with the crossing rows of the later cells.
   * - R7
     - The fixture's mcml_bias shares the supply of the cell under test and draws at least
       52 uA, so signoff sees 2.7 times the leakage of a 30 uA cell against a bar of 1.35.
       The energy of a constant-current cell is about 0 fJ, which may not suit signoff's
       target.
     - serious
     - mcml_bias runs from its own copy of the supply in every fixture. Energy is compared
       with signoff's measurement in the first arcs run, and a 'tool:' entry with a bench of
       the project stands in if that measurement cannot serve (sections 2.2 and 6).
     - ``signoff run`` arcs on mcml_buf at tt and ss: leakage, capacitance, delay and slew
       pass with the bias on its own supply copy. The energy items fail for the reason that
       the pending list gives under 'tool:', and the buf_energy bench stands in (ratio 1.01 at
       tt and ss).
   * - R8
     - On 2 cores, 2,000 runs at 2.9 core-seconds take 48 minutes of characterisation and
       77 minutes in all, above the 60 minutes allowed for CI. Constraint tables of 5 x 5
       would raise the count to about 10,000.
     - serious
     - Constraints are scalar, each ngspice process takes one grid row, every step has a
       budget for 2 and 8 cores, and CI prints the core-seconds of each step (section 9.1).
     - The characteriser takes 18 ngspice runs and about 275 core-seconds for tt and ss
       (``make char``), once the fixture's bias has its extracted fingers joined. Not run yet:
       a whole CI run on two cores (``taskset -c 0,1``).
   * - R9
     - mcml2cmos built as a five-transistor mirror amplifier lets its tail drop to 21 to
       24 uA at ss with the input low, a margin of -51 to -60 mV.
     - serious
     - Each input device feeds its own PMOS diode, and both are mirrored into a push-pull
       stage (section 2.4).
     - Not run yet: ``mcml2cmos_margin`` and ``mcml2cmos_tail`` in both input states at ss
       -40 C and 125 C. mcml2cmos is not drawn. Listed in the pending list of the sign-off
       configuration.
   * - R10
     - The FIFO has no reset. When it is empty every C-element holds at the metastable
       zero-differential point, and 15 of 16 power-up states hold phantom tokens that send a
       Req before any input.
     - serious
     - mcml_celem has an RST input, and the macro takes a CMOS RST through cmos2mcml
       (sections 2.4 and 8.2).
     - Not run yet: the fifo bench from reset and from .ic starts with every C-element at 0
       and at 1 (``fifo_order``, ``fifo_data``). The FIFO macro is not built. Listed in the
       pending list of the sign-off configuration.
   * - R11
     - The cells draw only Metal1 to Metal3, so run_drc.py with density fails Mn.j (35% on
       Metal1 to Metal5) and TM2.c on the FIFO macro. Fill added after klayout-pex would leave
       the fifo bench on a netlist without fill coupling.
     - serious
     - ``make fifo`` adds fill before extraction and keeps it out of the differential pairs
       (section 8.2).
     - Not run yet: ``make shuttle-check`` in CI on the same filled GDS that klayout-pex
       reads. The FIFO macro and the shuttle check are not built. Listed in the pending list
       of the sign-off configuration.


2 Minor findings
================

Table 2 lists the findings that the review classed as minor.

.. list-table:: Table 2. Minor findings
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - At ss -40 C with a tail length of 0.5 um, the tail current at the crossing falls to
       82% of design while Vds - vdss still reads 116 mV, so a margin row alone passes it.
     - minor
     - A tail current of at least 95% in every settled state is a row of its own
       (section 2.5).
     - ``buf_tail`` on mcml_buf in the fixture: 105% at ss and 110% at tt, least over -40, 25
       and 125 C (``signoff run``), and a unit case of the headroom study at 94% that must
       fail. Not run yet: ``latch_tail``, ``celem_tail`` and the other tail rows, whose cells
       are not drawn. Listed in the pending list.
   * - M2
     - While one upper pair of the DETFF crosses, its three 30 uA parts are unequal (7.4 uA
       against 41 uA), so the held Q swing rises to 0.62 V and the setup window widens.
       signoff does not simulate constraints given with clocked_on_also.
     - minor
     - The claim of equal thirds is dropped. The detff_timing bench checks setup and hold on
       both edges, with a planted edge swap (sections 2.4 and 7.4).
     - Not run yet: ``detff_timing`` at ss 125 C and the fault that writes the DETFF setup
       under the wrong edge. mcml_detff is not drawn. Listed in the pending list of the
       sign-off configuration.
   * - M3
     - The C-element, described as a latch enabled by A XNOR B, has no setup or hold boundary
       to find.
     - minor
     - The C-element has no constraints in Liberty, and an ordering bench covers it
       (section 6).
     - Not run yet: ``celem_order``. mcml_celem is not drawn. Listed in the pending list of
       the sign-off configuration.
   * - M4
     - A pdly4 order check written with min() or a pairwise ``any`` passes
       [100, nan, 140, 160] ps and a table of three entries.
     - minor
     - The check demands exactly four finite entries that rise strictly (section 7.3).
     - Not run yet: unit cases with nan in each position, three entries, a missing file and
       an equal pair in both orders, and the planted fault with two equal taps. The check is
       not written. Listed in the pending list of the sign-off configuration.
   * - M5
     - Cells in a one-row NMOS band come out at 3.5 to 9 times the area of the nearest kit
       cell, above the plan's goal of 3 times.
     - minor
     - Each cell has its own area goal (section 9.2), and loads and capacitors are placed in
       the PMOS band (section 3).
     - Not run yet: the area that signoff records for each cell, compared with the kit cell
       in its datasheet. No datasheet is generated yet. Listed in the pending list of the
       sign-off configuration.
   * - M6
     - A tail of 4 fingers for 30 uA cannot give the 10 uA of the bias diode or of
       mcml_dly1h in whole fingers.
     - minor
     - The unit finger carries 10 uA (section 2.2).
     - The sizing unit test for 10, 30 and 90 uA, as part of ``make test``.


3 Cases from the second review of the plan
==========================================

Table 3 lists four cases that were filed against the plan after the first review. Each held for
the plan as it then stood, and each led to the fix given here.

.. list-table:: Table 3. Cases from the second review
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - A C-element built as a latch enabled by A XNOR B, with A as its data: from
       A = B = Y = 1, A falls. The data pair moves at once and the enable closes one gate
       delay later, so Y starts to follow A alone, and at a light load the keeper stores 0.
       Y clocks the DETFF, so unread data can be overwritten.
     - serious
     - mcml_celem is a 2:1 mux whose select is its own output,
       Y = Y ? (A OR B) : (A AND B), from three stacks of two levels. The selected input never
       moves while one input alone changes (section 2.4).
     - Not run yet: ``celem_order``, which also requires Y to move by less than 10% of the
       swing after one input edge alone at 2 fF and at 60 fF, and signoff logic on the hold
       states. mcml_celem is not drawn. Listed in the pending list.
   * - S2
     - A reset in two levels cannot work: RST OR (A XNOR B) needs RST, A and B pairs in
       series, which is three levels, and an RST device in parallel with a pair device only
       shares the current with whichever gate is also high.
     - serious
     - RST is a CMOS pin that switches a 60 uA sink onto Y, so that the keeper selects the
       AND and holds 0 after RST falls (section 2.4).
     - Not run yet: signoff logic with RST at rail levels, ``celem_order`` during and after
       reset, and the fifo bench from reset and from .ic starts. mcml_celem is not drawn.
       Listed in the pending list.
   * - S3
     - The swing budget took the load as a resistor. At ss, 1.08 V, -40 C the diode half of a
       symmetric load is off near the low level, so a 1% loss of tail current costs several
       per cent of swing, and a few millivolts of VSS drop take the swing under 0.40 V.
     - serious
     - The load study measures the swing gain of each candidate load at the least swing of
       each corner. The VSS drop limit and the strap pitch follow from the largest measured
       gain, and every fixture puts the bias ground 0.7 mV below the cell's VSS
       (sections 2.2, 2.6 and 9.3).
     - The load study (``make study-load``) measured the swing gain at ss, 1.08 V, -40 C:
       4.3 for the symmetric loads and 1.76 for the chosen resistor load, so the 0.7 mV drop
       costs 1.2% of swing and the plan's 50.4 um VSS strap pitch keeps the budget.
       ``buf_cold_swing`` runs in the fixture with the drop between the extracted mcml_bias
       and the cell: 0.466 V at ss -40 C, and 0.464 V at mean minus 3 sigma of 30 samples at
       tt -40 C (``signoff run``). The routed block places its VSS straps 50.4 um apart.
   * - S4
     - CMOS pins judged at MCML levels: an mcml2cmos output that only falls to 0.60 V passes
       as low against VDD - 0.40 V, and cmos2mcml is driven with 0.68 V as its low.
     - serious
     - CMOS pins get rail levels in their signoff entries, and two locked rows bound the
       settled mcml2cmos output at -40 C (sections 2.1, 7.1 and 7.2).
     - Not run yet: signoff logic of cmos2mcml and mcml2cmos with their own pin levels, and
       the rows ``mcml2cmos_low`` and ``mcml2cmos_high``. Neither cell is drawn. Listed in the
       pending list.


4 Review of the changed plan
============================

Table 4 lists the findings of the review of the plan after the cases of Table 3 were taken in.

.. list-table:: Table 4. Review of the changed plan
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - Mismatch at ss, 1.08 V, -40 C over 40 seeds: a 30 uA buffer of the first drawn sizes
       swings 0.46 V mean with 53 mV sigma, so mean minus 3 sigma is 0.30 V and 5 of 40
       samples fall below 0.40 V. Tail mismatch is the larger part.
     - serious
     - A 3-sigma mismatch term of 5% in the swing budget with a 0.52 V design swing, a
       replica as large as the largest tail, a load ranked on its spread, and more tail area
       and overdrive. Nine locked rows judge the swing at mean minus 3 sigma of 30 samples
       at -40 C (sections 2.2, 2.5 and 2.6).
     - The load study's spread column (30 samples at ss, 1.08 V, -40 C, fixed seeds) for
       every candidate load and unit tail. ``buf_mismatch_swing`` is pending until mcml_bias
       and the headroom study exist. The other eight mismatch rows belong to cells that are
       not drawn and are listed in the pending list.
   * - T2
     - VSS drop: flipped rows share a rail that then carries 6 uA per um, so at the 75.6 um
       strap pitch the drop is 1.33 mV at 25 C and about 1.0 mV at -40 C, against 0.7 mV.
     - serious
     - VSS straps at most 50.4 um apart in the routed block and the FIFO macro
       (section 9.3).
     - Not run yet: the pdn settings of the routed block and the macro, and the drop read
       from the FIFO's klayout-pex netlist. Neither is built. Listed in the pending list.
   * - T3
     - The swing gain and the tail's loss per millivolt were taken from a central difference
       and a hand value. One-sided at the least swing, a 1% current loss costs 4.5% of swing
       at ss -40 C, and the tail falls 0.98% per mV of VSS rise.
     - minor
     - swing_gain is defined one-sided at the least swing of the corner, and the measured
       loss per millivolt is used (section 2.2).
     - The load study measures swing_gain one-sided (1% less tail current at the least
       swing of the corner), and its test checks the figure against a hand value.
   * - T4
     - The reset state of mcml_celem fails the 95% tail rule: with RST high, Y sits at 0.23
       to 0.34 V and the sink and the mux tail carry 81 to 94% of their current.
     - minor
     - The reset state is left out of tail_pct and margin with that reason, and celem_order
       checks that Y stays below Y_N while RST is high and recovers within 10 ns after RST
       falls (sections 2.4 and 7.2).
     - Not run yet: ``celem_order`` at 60 fF, ss -40 C. mcml_celem is not drawn. Listed in
       the pending list.


5 Review of the changes made in design
=======================================

The load study and the schematic of mcml_bias changed the plan in six places: the unit load
became an rhigh resistor in parallel with a PMOS at VBP, the unit tail finger became 2 um long,
the cells grew by the resistor row, mcml_bias gained a cascoded diode stack, a symmetric OTA and
capacitors with a zero, the slice was to be limited by tail units, and the swing budget was
recomputed with these parts. The changes went to one fresh reviewer with the requirements and
the plan, who rebuilt the bias from the stated sizes on plain kit devices and ran it. Table 5
lists the findings.

.. list-table:: Table 5. Review of the changes made in design
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - The bias misses the 500 ns settling limit at ss, 1.08 V, 125 C (res bcs) for any slice
       size. From a zero state with IREF ramped with VDD, VBP takes 523 ns with no load and
       948 ns with 160 tail units. The servo's unity gain frequency is 1.0 to 1.6 MHz there,
       because the replica's PMOS carries only a tenth of its current at that corner, and VBN
       is charged by IREF alone (0.55 V x 6.4 pF / 10 uA is 350 ns).
     - serious
     - The servo is set for its bandwidth at ss 125 C with the largest load counted, and VBN
       and VBP are charged at start-up by a branch that turns off near their final values.
       A slice limit alone cannot help.
     - The bias bench at ss 125 C, res bcs, with the largest load and with none, from a zero
       state with IREF ramped with VDD, VBN and VBP reported apart (``bias_settle``).
   * - B2
     - mcml_dly1h (one tail unit and one unit load per side) at ss, 1.08 V, -40 C: mean minus
       3 sigma is 0.39 to 0.40 V over four sets of 30 seeds, two of which fail the locked
       0.40 V row. Its spread is about 1.7 times that of the 30 uA buffer, and the budget
       covered only the buffer.
     - serious
     - The mismatch term is budgeted for each tail size, with the one-unit cell as the worst
       case. mcml_dly1h draws its one unit of tail and load as an array of unit devices in
       series and parallel, as the bias diode does, so that it keeps the unit's W/L and
       resistance with more area.
     - Not run yet: ``dly1h_mismatch_swing`` with 30 seeds, and once with 120 seeds to show
       that the fixed set is not a lucky one. mcml_dly1h is not drawn. Listed in the pending
       list.
   * - B3
     - The unit resistor stated as 87 kOhm is 104 kOhm in the kit's model straight and
       111 kOhm bent three times, because the model narrows the resistor by a further 0.04 um
       (0.42 um effective for w = 0.5 um). The resistor then carries about half of the current,
       not 60%, and the quoted swing gains (1.75 and 1.99) belong to different resistors.
     - minor
     - Resistors are sized with the model's effective width, and the load study records the
       resistance that the extracted resistor has in the model.
     - The sizing test compares the model's resistance of the drawn geometry with the sizing
       value, and the load study's delay test compares the resistor candidate with
       0.69 R C.
   * - B4
     - The budget's VSS term used 0.84 %/mV, while the unit tail loses 1.00 %/mV at ss -40 C.
       The listed terms multiply to 0.458 V, not 0.465 V, and a two-level stack in a settled
       state sits 4 mV below the buffer.
     - minor
     - The VSS term is taken with the measured %/mV at ss -40 C, and the least nominal swing
       with the two-level stacks.
     - The swing budget in the mcml_bias datasheet, and swing_min_v of the two-level cells at
       ss -40 C when they are drawn.
   * - B5
     - A settling bench whose first operating point has IREF already on starts VBN at its
       final value and reads too fast (720 ns against 948 ns for VBP at 160 units,
       ss 125 C).
     - minor
     - The bench starts from a zero state with IREF ramped together with VDD.
     - The bias bench (``bias_settle``).


6 Review of the redesigned bias
===============================

The fixes for B1 to B5 changed mcml_bias again: a VBN driver (a cascoded six-unit copy of the
reference into a PMOS mirror and a second six-unit diode whose gate is VBN), a servo with a
four-unit tail and an output mirror of two, a servo tail trim (MSX and MSL), larger capacitors,
the unit devices of the load study, and a slice rule of 240 tail units and 7.2 mm of Metal3 per
bias net. These went to one more fresh reviewer with the requirements and the plan, who rebuilt
the bias and reproduced its swing and settling figures within 1 mV and 15 ns. Table 6 lists the
findings.

.. list-table:: Table 6. Review of the redesigned bias
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - E1
     - The slice rule bounds the bias nets by length, and admits 240 units lumped behind
       7.2 mm of Metal3. At ss, 1.08 V, 125 C (res bcs) VBP then settles in 549 ns with
       buffers and 592 ns with 16 C-elements, whose reset sinks load VBN with 77 fF per unit
       while RST is low.
     - serious
     - The slice rule bounds each bias net by its RC: at most 240 tail units and at most
       3.6 mm of Metal3 between mcml_bias and the farthest tail (7.2 mm only where the load is
       spread along the line), with a reset sink unit counted as 1.35 tail units.
     - The bias bench with the largest load lumped behind the longest line that the rule
       allows, at ss 125 C (``bias_settle``).
   * - E2
     - Phase margin at ff, 1.32 V, -40 C, res wcs with 240 units lumped at the bias is 57.9
       degrees (59.2 at 1.20 V), against the claimed least of 69.6. The servo tail trim
       carries 10 uA where 23 uA was meant, and its cap never acts, so it hardly narrows the
       loop gain over corners. The locked corners keep 78 degrees or more.
     - minor
     - The trim must copy four ninths of the replica PMOS current at the replica's drain
       voltage; then the loop is re-run over loads at every corner.
     - Open on the extracted cell. With the rhigh load the bias study (``make study-bias``) on
       the schematic gave 56.7 degrees at ff -40 C res wcs with no load and 53.6 with 16 units,
       and 60.4 and 57.7 (32 units) at ss -40 C res wcs. With the linear load, whose replica PMOS
       carries 22 to 33% of the current at every corner, the same study gives 83.4, 80.2, 84.6
       and 81.5 degrees, and at least 78.3 over every load. Neither corner is locked, and the
       extracted cell has been run only at the locked corners (82.6 and 83.5 degrees). Listed in
       the pending list.
   * - E4
     - Found in sign-off, not by the reviewer. The first extracted mcml_bias settled in
       541 ns at ss, 1.08 V, 125 C with the largest slice (schematic 471 ns). The reference
       gate, charged by IREF alone, took 175 ns, VBN then waited on a 60 uA driver, and VBP
       slewed from VDD with a 40 uA servo. Wiring coupling into IREF and vbn_ref added 70 ns.
     - serious
     - The VBN driver and the servo, with its trim, are doubled (120 uA per driver branch, an
       eight-unit servo tail). In the layout vbn_ref runs on Metal2 and a VDD line shields
       IREF from VBP.
     - ``bias_settle`` on the extracted cell: 379 ns at ss 125 C and 282 ns at tt
       (``signoff run``). The bias study gives 335 ns on the schematic.
   * - E3
     - Sixteen C-elements leaving reset together pull VBN down by 20 to 33 mV, because each
       reset sink drops from saturation to no drain voltage and takes gate charge from VBN.
       A buffer on the slice is then still 12 to 24% short of its swing 10 ns after RST
       falls. A bench with one C-element sees a 6 mV dip and passes.
     - minor
     - The reset sink keeps its gate charge (its current is steered to VDD while RST is low),
       or the slice rule limits reset sinks to about 24 units per mcml_bias.
     - Not run yet: a slice bench with the largest number of C-elements leaving reset
       together. mcml_celem is not drawn. Listed in the pending list.


7 Review of the linear load and of the next three cells
======================================================

After the load study, the characteriser and the routed block had landed, the load of the plan was
changed to an rppd resistor that carries about four fifths of the current beside a PMOS trim at
VBP, one resistor per side. One more fresh reviewer read the requirements and the changed plan
and hunted faults in the load and in mcml_latch, mcml_celem and mcml_detff, on plain kit devices
with an ideal servo. Table 7 lists its findings, two more that came from running the landed
project on a fresh clone (F1 and F2), and one found by simulating a Verilog model (F3).

.. list-table:: Table 7. Review of the linear load and of the next three cells
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - U1
     - Reset of mcml_celem. The sink pulls Y to 0.07 to 0.27 V, the source of the selected AND
       pair follows it, and the pair's other device, whose gate sits at the MCML low level,
       turns on and pulls Y_N down to 0.66 to 0.92 V. With RST high, Y_N is then 0.3 to 0.5 V
       below the VDD - 0.02 V that signoff's logic check needs of a cleared output, at tt and ss
       in every A and B state.
     - serious
     - RST also switches on a PMOS from Y_N to VDD, about 8/0.13 um, gated by the cell's own
       CMOS inverse of RST, which leaves Y_N within 23 mV of VDD (section 2.4).
     - Not run yet: signoff logic on mcml_celem with RST at rail levels, and celem_order at tt
       and ss -40 C with 2 fF and 60 fF. mcml_celem is not drawn. Listed in the pending list.
   * - U2
     - Mismatch of mcml_detff at ss, 1.08 V, -40 C, res bcs, 30 seeds, with the linear load.
       The three-way split of the clock side's current has no servo, so one output spreads
       16.9 mV against 8.3 mV for a buffer. The least of its outputs is 0.403 V at mean minus
       3 sigma, and the budgeted 0.7 mV VSS drop takes it to about 0.398 V, under the locked
       0.40 V.
     - serious
     - The split gets its own 3-sigma term of the swing budget, the upper devices are sized for
       it, and the DETFF schematic runs through 30 mismatch samples before it is drawn
       (sections 2.2 and 2.4).
     - Not run yet: detff_mismatch_swing on the extracted cell, and the schematic run of the
       DETFF's issue. mcml_detff is not drawn. Listed in the pending list.
   * - U3
     - The trim PMOS of the probe (1.0/1.0 um, two fingers per 30 uA side) is no whole number of
       unit fingers, and a third of it lies off the 10 nm grid.
     - minor
     - The unit trim is a whole finger per unit, chosen in the load study (section 2.2).
     - The load study's second round tried trims of one 0.50/1.00 um and one 0.30/2.00 um finger
       per unit and took the first. ``python -m yomdel.units`` holds MLY, MLN, MRP and MSX of
       both schematics to it (``make test``).
   * - U4
     - The generator refuses a cell whose swing differs from its bias but not one whose load
       differs. A cell of the new load on the drawn replica swings 0.424 V at ss -40 C and
       0.540 V at ss 125 C.
     - minor
     - The load is part of the slice, like the swing, and the generator refuses a mismatch
       (section 2.1).
     - ``yomdel.cell`` and the PCell library refuse a unit load other than that of the replica
       in mcml_bias, and only a load study cell takes another. Tests in test_cell_cli.py cover
       the refusal of two other loads and the study cell.
   * - U5
     - CI time. Characterisation costs 15.3 core-seconds per ngspice run (275 s for 18 runs),
       against 2 to 4 s in the plan. At 400 runs that is 51 minutes on two cores.
     - minor
     - The plan's CI budget is rebudgeted from the measured cost, a constraint arc is
       characterised only at the grid points that signoff and the datasheet need, and CI keeps
       printing the core-seconds of each step (section 9.1).
     - CI prints the wall time and core-seconds of each step (``.ci/run``). The first constraint
       arcs come with mcml_latch, which is not drawn.
   * - F1
     - Found by running the landed project. On a fresh clone on a loaded machine, six of eight
       runs of the bias bench stopped at the project's own 600 s ngspice time-out, and
       ``signoff run`` ended SIGNOFF FAIL.
     - serious
     - No project code stops a tool after a number of seconds. Every ngspice run is bounded by
       200000 time points per analysis (ngspice's ``stop after``), ten times the largest run of
       the project, and a run that stops there fails with the count in its message.
     - test_spice.py: a transient that cannot finish within its count fails, and one within it
       passes.
   * - F2
     - Found by running the landed project. One output threshold per corner cannot follow the
       differential crossing within 2 ps. A probe with a pure resistor load missed by 17 to
       19 ps on a three-by-three grid.
     - minor
     - The load is made as linear as the servo allows, and the miss stays listed with its
       figures rather than the thresholds being moved point by point (section 2.1).
     - The load study's crossing columns over the characterisation grid, and ``buf_crossing``
       in ``signoff run``. Still a listed miss in the pending list.
   * - F3
     - In Icarus, Y_N of the mcml_buf model fell 211 ps after A against the Liberty's 161 ps,
       following the delayed Y.
     - minor
     - The Verilog writer takes the N output from the inputs.
     - test_model_delay.py, with a planted model taking Y_N from Y.


8 Findings not taken
====================

Every finding and case was taken into the plan and none was dropped. No requirement was eased,
so the 0.40 V least swing, the 50 mV stack margin, the corners and the 60 minutes of CI stand as
they were.
