=============
Design review
=============

Before design began, the plan (yomdel architecture) was reviewed by reviewers who saw only the
requirements and the plan, worked concrete cases with ngspice on plain kit devices at the
plan's starting sizes, and reported only faults they could show. The plan was then changed,
and the tables below take every finding from the review of the plan (yomdel design review),
with its fix and the test or run that covers it. Only mcml_buf is drawn so far and no cell has
been simulated, so most covering tests have not run yet and stand in the pending list of the
sign-off configuration.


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
     - Not run yet: the margin rows of every two-level cell at ss 125 C on the extracted
       netlist (``latch_margin``, ``celem_margin``, ``detff_margin``, ``mux2_margin``,
       ``pdly4_margin``), and a unit case of the headroom study at 49 mV that must fail.
       These cells are not drawn and the headroom study is not written. Listed in the pending
       list of the sign-off configuration.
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
     - Not run yet: ``bias_replica_swing`` at -40, 25 and 125 C on the extracted mcml_bias at
       ss. mcml_bias is not drawn and its bench is not written. Listed in the pending list of
       the sign-off configuration.
   * - R4
     - VBP is set by a one-level replica, but two-level cells sink 2 to 4% less tail current
       and the PMOS triode load sits near saturation. At ss the latch, mux2 and DETFF swing
       0.364 to 0.393 V, so the output level of VDD - 0.40 V in signoff logic fails.
     - serious
     - The replica copies the deepest stack, the loads are symmetric, and tails are built
       from 1 um unit fingers (section 2.2).
     - Not run yet: signoff logic levels at ss on every two-level cell, and the cold swing
       rows at -40 C (``latch_cold_swing``, ``celem_cold_swing``, ``detff_cold_swing``,
       ``mux2_cold_swing``, ``pdly4_cold_swing``). mcml_bias and these cells are not drawn.
       Listed in the pending list of the sign-off configuration.
   * - R5
     - mcml_dly1h at 10 uA with a three times longer load, biased at the replica's VBP,
       swings 0.15 to 0.38 V. A cell built with ``--swing 0.4`` swings 0.30 to 0.35 V,
       because a resized load does not track the replica.
     - serious
     - Every tail and load is a count of the unit finger and the unit load, and ``--itail``
       takes whole 10 uA units. ``--swing`` names the least swing of the bias slice, and a
       cell built for a swing other than its bias is refused (sections 2.1 and 2.6).
     - The sizing unit test refuses 25u and checks that tails and loads are unit counts, as
       part of ``make test``. Not run yet: ``dly1h_cold_swing`` at ss -40 C (mcml_dly1h is
       not drawn), and the celem ``--swing 0.4`` call built with its matching bias and run
       through signoff logic (mcml_celem and mcml_bias are not drawn). Listed in the pending
       list of the sign-off configuration.
   * - R6
     - On mcml_buf at 10 fF, the 50% point of the P side misses the true differential
       crossing by -20 to -38 ps on rise and +25 to +134 ps on fall. The triode load gives
       the two edges unlike shapes.
     - serious
     - Loads are symmetric. Where a corner shows another crossing share, the Liberty output
       thresholds of that corner are set to it, and a second simulation at three grid points
       per cell must agree within 2 ps (section 2.1).
     - Not run yet: ``buf_crossing`` on mcml_buf, then the crossing row of every later cell
       (``latch_crossing``, ``celem_crossing`` and the others). The crossing bench is not
       written. Listed in the pending list of the sign-off configuration, where a miss stays
       listed while it fails.
   * - R7
     - The fixture's mcml_bias shares the supply of the cell under test and draws at least
       52 uA, so signoff sees 2.7 times the leakage of a 30 uA cell against a bar of 1.35.
       The energy of a constant-current cell is about 0 fJ, which may not suit signoff's
       target.
     - serious
     - mcml_bias runs from its own copy of the supply in every fixture. Energy is compared
       with signoff's measurement in the first arcs run, and a 'tool:' entry with a bench of
       the project stands in if that measurement cannot serve (sections 2.2 and 6).
     - Not run yet: ``signoff run --only arcs`` on mcml_buf at tt and ss. There is no
       Liberty because the characteriser is not written. Listed in the pending list of the
       sign-off configuration.
   * - R8
     - On 2 cores, 2,000 runs at 2.9 core-seconds take 48 minutes of characterisation and
       77 minutes in all, above the 60 minutes allowed for CI. Constraint tables of 5 x 5
       would raise the count to about 10,000.
     - serious
     - Constraints are scalar, each ngspice process takes one grid row, every step has a
       budget for 2 and 8 cores, and CI prints the core-seconds of each step (section 9.1).
     - Not run yet: a whole CI run on two cores (``taskset -c 0,1``) at each review. The
       characteriser, which takes most of the time, is not written.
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
     - Not run yet: ``buf_tail`` on mcml_buf, then ``latch_tail``, ``celem_tail`` and the
       other tail rows as their cells are drawn, and a unit case of the headroom study at 94%
       that must fail. The headroom study is not written. Listed in the pending list of the
       sign-off configuration.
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


3 Findings not taken
====================

Every finding was taken into the plan and none was dropped. No requirement was eased, so the
0.40 V least swing, the 50 mV stack margin, the corners and the 60 minutes of CI stand as they
were.
