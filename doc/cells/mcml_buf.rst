========
mcml_buf
========

mcml_buf is the library's buffer (Y = A). One switching pair of sg13_lv_nmos steers a 30 uA
tail, three unit tails of four 0.90/2.0 um fingers with their gates on VBN, to one of two
linear loads. Each load is one straight rppd of 21.67 kOhm (0.5 by 42.39 um), which carries four
fifths of the tail at the 0.52 V design swing, beside three sg13_lv_pmos fingers of 0.50/1.00 um
whose gate is VBP. mcml_bias sets VBN so that every unit tail carries 10 uA and VBP so that the
loads drop the design swing. The rppd tracks the swing reference of mcml_bias, which is an rppd
too, so VBP only trims the rest (load study, section 3). The figures below are
from ``make char`` and ``make datasheet`` on the netlist that ``signoff extract`` writes from the
layout.


1 Function
==========

Every signal is a differential pair. The P side carries the name and the N side adds ``_N``. A
logic 1 is P high and N low, where high is VDD and low is VDD minus the swing. The cell computes
Y = A and Y_N = !A. The inputs accept VDD - 0.40 V and VDD, and the outputs settle at VDD and
about 0.52 V below it (Table 2), so an output can drive any MCML input of the library.


2 Pins
======

The pins are given in Table 1. Every pin lies on the library's template (section 3 of yomdel
architecture).

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - A, A_N
     - input
     - data pair, P and N side
   * - Y, Y_N
     - output
     - Y = A, Y_N = !A
   * - VBN
     - bias
     - tail gate bias from mcml_bias on its Metal3 track, no signal
   * - VBP
     - bias
     - load gate bias from mcml_bias on its Metal3 track, no signal
   * - VDD
     - supply
     - 1.08 to 1.32 V, carries the tail current in every state
   * - VSS
     - supply
     - ground


3 Characterisation
==================

``make char CORNERS="tt ss"`` runs ngspice on the extracted cell inside the same fixture as the
cell's sign-off entry, and writes build/lib/yomdel_tt.lib and build/lib/yomdel_ss.lib (tt is
1.20 V, 25 C, res typ; ss is 1.08 V, 125 C, res bcs, cap wcs). The ss corner takes res bcs
because it gives the least swing. With res wcs the swing is larger and the cell slower, so
yomdel_ss.lib does not bound the delay. The files under lib/ are copies that sign-off compares
with the rebuilt ones.

The fixture is the extracted mcml_bias on its own copy of VDD, with its ground 0.7 mV below VSS
and 10 uA into IREF. ``python -m yomdel.fixture`` joins the parallel fingers that Magic extracts
one by one into a device each, with their widths, junction areas and perimeters summed, because
the 857 fingers of the bias made every run about thirteen times slower (1903 against 134
core-seconds for tt). The joined bias gives the same operating point within 0.1 mV, and its
delay and slew tables agree with those of the bias with every finger apart within 0.8 ps (tt).
At ss the bias lets the swing fall to 0.482 V, below the 0.52 V design value at tt, because the
rppd swing reference falls with res bcs.

The inputs are straight ramps between VDD - 0.40 V and VDD, with A_N moving the other way at the
same time, so the input pair crosses at 50% of its swing. The grid holds five input slews
(50 ps to 3 ns, 20% to 80%) by five loads (2 fF to 60 fF on each output). One ngspice process
runs one row of the grid, and the library uses these conventions:

- The P side of each pair is the timed pin. The output thresholds are the share of the swing at
  which Y and Y_N cross, the median over the grid at that corner, for rising and for falling
  outputs. Slews run from 20% to 80% of the settled swing.
- Y_N carries the same arcs as Y with the opposite sense, because sign-off requires them. It is
  timed at the same thresholds.
- VBN and VBP are input pins without arcs, with their small-signal capacitance at the bias point.
  VDD and VSS are pg pins.
- Leakage is the cell's own supply power in each state (``A&!A_N`` and ``!A&A_N``), which is VDD
  times the tail current.
- The energy of an edge is the supply charge beyond the static current, times VDD. Each output
  pin carries its own load's charge, positive where it rises and negative where it falls, and
  half of the rest, so the pins of an edge add up to the supply's energy at any two loads.

A characterisation of both corners, with the static figures of mcml_bias for its own Liberty
cell, takes 18 ngspice runs and about 240 core-seconds on an eight-core machine, about one minute
(``make char``). The Verilog model verilog/mcml_buf.v takes
its delays from the typical Liberty at 200 ps input slew and 10 fF
(``python -m yomdel.char.verilog``).


4 Measured figures
==================

Table 2 sets the cell beside sg13g2_buf_1, taken from the kit's Liberty at the same corner and
interpolated at the same input slew and load. The kit's buffer swings from rail to rail, and its
Liberty times it at half the supply.

.. include:: mcml_buf_table.rst

The maximum toggle rate is the highest frequency of a square wave at A (200 ps edges) at which
both outputs, with 10 fF each, still reach the library's output levels (low at most
VDD - 0.40 V, high at least VDD - 0.02 V) in every cycle. It is found by two sweeps of the half
period, the second in steps of 2.3%.


5 Crossing and thresholds
=========================

The output crosses at 57.3% (rise) and 59.2% (fall) of the swing at tt and at 55.8% and 57.5% at
ss in the median, but the share moves over the grid: 0.536 to 0.639 at tt and 0.523 to 0.608 at
ss (``make char``). With a slow input the pair passes through its balanced state slowly, the tail
node dips while both devices conduct, and the outputs' common mode follows it, so the outputs
cross high. The PMOS trim, which carries a fifth of the current and is not linear, adds to that.
With a fast input and a heavy load the load capacitance sets both edges and the crossing moves
towards the middle.

One output threshold per corner therefore cannot time the P side at the differential crossing
everywhere. The bench buf_cross (``python -m yomdel.char.cross``) measures the crossing at three
grid points (50 ps and 2 fF, 500 ps and 10 fF, 3 ns and 60 fF) and compares it with the Liberty
delay of Y. Against the specification's 2 ps it misses by 15.0, 8.0 and 33.3 ps at tt and by
15.8, 7.6 and 30.3 ps at ss at those points (``signoff run``). With the rhigh load of the first
drawn cell the misses were up to 103 ps at tt and 66 ps at ss. The row buf_crossing stays open in
signoff/pending with these figures. The arcs check of sign-off, which times the P side at the
library's thresholds, simulates the tables again at the points it picks, and every delay and
slew item passes at both corners.


6 Energy
========

An MCML output moves by its swing only, and the charge of a falling output's load flows into the
tail, so the supply draws less by the same amount. With equal loads on Y and Y_N the supply
energy of an edge is nearly zero beyond the static part. The energy item of sign-off takes a
rail-to-rail CV2 of the load out of each pin's energy, as for a CMOS output, and so finds
-5.6 fJ at tt and 2 fF where the Liberty gives 0.08 fJ. That item stands in signoff/pending with
this reason, and the bench buf_energy (``python -m yomdel.char.energy``) stands in for it. It
drives Y and Y_N with 60 fF and 2 fF and the other way round, and compares the supply energy of
each edge with the sum of both pins' Liberty energies. They agree within 1% at tt and ss, against the factor of 1.35 that
sign-off allows. A hand check holds the Liberty to VDD x VSW x (60 fF - 2 fF), about 36 fJ at
tt.

Beyond the loads' charge an edge draws about 1 fJ at the lightest load and fastest input, and
that rest moves by as much with the simulator's tolerances. Only the load terms of the smallest
table entries are therefore firm.


7 Pictures
==========

``make datasheet`` builds both pictures under build/doc. They are not committed.

.. figure:: ../../build/doc/mcml_buf_layout.png
   :width: 100%

   Figure 1. Layout of mcml_buf, 77.76 by 3.78 um (make datasheet, build/doc/mcml_buf_layout.png)

.. figure:: ../../build/doc/mcml_buf_wave.png
   :width: 100%

   Figure 2. The buf_cross bench at tt with 500 ps input slew and 10 fF per output. The grey line
   marks the differential crossing (make datasheet, corner tt, build/doc/mcml_buf_wave.png).
