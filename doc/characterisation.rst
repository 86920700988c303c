Characterisation
================

``ombra char`` characterises the netlists that ``signoff extract`` writes for the logic
cells, so that its tables describe the very netlists that signoff simulates again. Each table
point is an ngspice transient with the kit's models, run to the step rule below, in batches of
up to 40 in one ngspice process, one thread, on as many workers as there are cores. The tables
are NLDM on the kit's own 7 × 7 grid, which ``ombra/char/grid.py`` holds for the whole package:
input transition 0.0186 to 2.5074 ns, load 1 to 300 fF. The corners are those of the locked
limits file, typ_1p20V_25C (tt, 1.2 V, 25 °C) and slow_1p08V_125C (ss, 1.08 V, 125 °C), at
zero bias (VNW at VDD, VPW at 0 V).

Benches
-------

The switching input is a straight ramp from rail to rail whose 20% to 80% time is the grid's
input transition, so the ramp lasts that transition over 0.6. It starts 0.05 ns into the run
and is drawn as 40 straight pieces, so that its source carries a breakpoint at every fortieth
of the ramp. After the ramp's end the source carries twelve more breakpoints at doubling
spaces, a fortieth of the ramp, two, four and so on. The side inputs sit at the levels of
their side state, and the load is a capacitor from Y to ground. The window ends where the
step rule sets it. The transient integrates by the trapezoidal rule, reltol 1e-4, abstol
1e-13.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - unit in Liberty
   * - delay
     - input at 50% of VDD to output at 50%
     - ns
   * - transition
     - output from 20% to 80% of VDD, or 80% to 20%
     - ns
   * - pin capacitance
     - the charge that the input source delivers over the booked interval (below), over
       VDD, at 0.0966 ns and 23.4 fF; the largest over the arc's side states, for each
       input edge
     - pF
   * - leakage
     - the static power of every source in each input state, the gate leakage drawn
       through a high input included; the cell's figure is the mean over the states
     - pW
   * - internal energy
     - see below
     - pJ

Side states
-----------

An arc's delay is that of its slowest side-input state, as signoff's arcs check expects.
Every side state of an arc with more than one is first run at the four corners of the grid
and at the capacitance point. The full tables are run only for the states that are the
slowest at one or more grid corners, and each table point takes the slowest of those states
at that point. Pin capacitance is the largest over every state that was run at the
capacitance point, whether or not its delay was the slowest.

Views
-----

The Liberty files, one for each corner, are written with liberty-parser's ``liberty.types``
groups and read back with its parser. The Verilog views take their specify delays from the
typical Liberty at an input transition of 0.0966 ns and a load of 23.4 fF.

Internal energy
---------------

Each output edge is booked with what the supplies deliver over a stated interval, less the
DC supply current of the input states; the rising edge also less the charge that the load
takes::

    E_rise = VDD · (Q_VDD − C_L · ΔV_out)
    E_fall = VDD · Q_VDD

The interval runs from the ramp's start to the booked end, the later of the ramp's end and the
output's 50% crossing plus five output edges, an edge being the measured 20% to 80%
transition over 0.6. Q_VDD is the charge that the VDD and VNW sources deliver over the
interval, less the DC current of VDD and VNW in the state before the edge up to the input's
50% crossing and in the state after it from there on. The DC currents come from the leakage
runs, one operating point for every input state. ΔV_out is the output's change over the
interval in the same transient. signoff judges only the sum of the two edges.

A stacked cell does not settle within any window: after the ramp its stack nodes creep up
through NMOS in subthreshold. OAI211_X1 at slow_1p08V_125C, (2.5074 ns, 1 fF), arc C with A1,
A2 and B high, drew 87.9 nA 0.5 ns after the ramp and 1.90 nA at 64 ns against 0.087 nA at DC
in the long run of tests/test_booking.py. Booking less an
average of the window's tail, as the characteriser did before, made the figure move with the
window and counted the creep as leakage; the booked end keeps the figure a property of the
cell and the point.

The falling output edge of INV_X1 reads below zero at fast inputs, because as A rises the
PMOS gate and the A wiring return charge to VDD and VNW, and the output's rise above VDD by
the Miller coupling drives current back through the PMOS that is still on. With slower inputs
the short-circuit charge grows and the figure turns positive. The kit's Liberty splits its
internal energy about evenly between the edges, so the two libraries compare by the sum of
the edges and not edge by edge; a tool that clips negative energies is not suited to either.

The convention is held by ``tests/test_energy.py``. It runs a deck of its own on the
extracted INV_X1 at typ_1p20V_25C: one input pulse at 0.0966 ns into 23.4 fF with a 0.1 ps
step, the supply currents written out and integrated by the trapezoid rule in the test over
the same interval, less the settled currents of the pulse's flat parts. It requires
``ombra char``'s figures at the same grid point to lie within 0.15 fJ of that hand
calculation on each edge and in the sum. On the commit "Booking tests' long runs at a tenth
of the fiftieth-of-an-edge step" (c44cbb3), ``pytest -s tests/test_energy.py`` printed:

.. list-table::
   :header-rows: 1

   * - INV_X1, typ_1p20V_25C, 0.0966 ns, 23.4 fF
     - rise, fJ
     - fall, fJ
     - sum, fJ
   * - hand calculation, 0.1 ps step, 65,050 points
     - 4.4444
     - −0.3087
     - 4.1357
   * - ``ombra char`` to its step rule
     - 4.4413
     - −0.3091
     - 4.1322

The [[fault]] energy_edges_swapped books the load's charge on the falling edge, which leaves
the sum and so signoff unmoved. On a copy of c44cbb3 with the patch applied, the test failed
on both edges, by +33.6929 fJ on the rising edge and −33.6964 fJ on the falling one, and
passed on the sum.

tests/test_booking.py holds two more such comparisons, each against a run of a deck of its own
at a tenth of the characteriser's step, with the DC currents from its own operating points; the
stacked case runs ten times the characteriser's window, the slow-ramp cases twice it. OAI211_X1 at slow_1p08V_125C,
(2.5074 ns, 1 fF), arc C with A1, A2 and B high, is the stacked case above. The kit's
sg13g2_buf_2 and sg13g2_inv_2 schematics at typ_1p20V_25C, (2.5074 ns, 1 fF), are a slow ramp
into a fast output, where the output's crossing plus five edges comes before the ramp's end
and the booked end is the ramp's. In the working copy of the commit that carries this page, ``pytest -s tests/test_booking.py``
printed:

.. list-table::
   :header-rows: 1

   * - case
     - edge
     - ``ombra char``, fJ
     - long run, fJ
     - long run's step and window
   * - OAI211_X1, C, slow_1p08V_125C
     - rise
     - 10.9265
     - 10.9263
     - 1 ps, 80 ns
   * -
     - fall
     - 1.6060
     - 1.6059
     - 1 ps, 80 ns
   * - sg13g2_buf_2, typ_1p20V_25C
     - rise
     - 16.3673
     - 16.3672
     - 0.25 ps, 10 ns
   * -
     - fall
     - 20.9422
     - 20.9422
     - 0.25 ps, 10 ns
   * - sg13g2_inv_2, typ_1p20V_25C
     - rise
     - 27.9393
     - 27.9391
     - 0.6 ps, 10 ns
   * -
     - fall
     - 17.5102
     - 17.5099
     - 0.6 ps, 10 ns

Booked instead to the crossing plus five edges, the long runs gave buf_2 16.5695 fJ on the
rise (+1.24%) and 20.1571 fJ on the fall (−3.75%), and inv_2 27.4720 fJ (−1.67%) and
17.6460 fJ (+0.78%). The same file run on 3019e61 failed the stacked rise on its figure,
10.7205 fJ against 10.9263 fJ, and passed the stacked fall and the four slow-ramp energies, as
the earlier window ran 1.5 ns past the ramp; its other tests failed there on figures that the
earlier characteriser did not report. With the ramp's end taken out of the booked end, a copy
of the new code failed all eight slow-ramp tests.

Time step
---------

The rule
~~~~~~~~

Each point runs at a largest step of a fiftieth of its output edge, with the input's
breakpoints holding a fortieth of the ramp while it lasts, and a window to the booked end
plus half an edge. As the output edge and crossing are not known before the run, the point
is first set from an estimate and then judged by what it measured: it runs again when its
step was longer than its measured edge over 49, or its window ended before its booked end,
or a crossing fell outside the window, which runs it again at four times the window. After
three runs a point fails with a message that names it. ``rule``, ``judge`` and ``estimate``
in ``ombra/char/characteriser.py`` are the rule; the characteriser, the step check and the
kit-schematic bench all run through them.

.. list-table::
   :header-rows: 1

   * - name
     - value
     - meaning
   * - RAMP_PIECES
     - 40
     - breakpoints of the input ramp
   * - AFTER_RAMP
     - 12
     - breakpoints after the ramp, at doubling spaces from a fortieth of the ramp
   * - STEPS_AN_EDGE
     - 50
     - largest step, as a share of the output edge
   * - EDGES_AFTER
     - 5
     - output edges after the output's crossing to the booked end
   * - MARGIN
     - 0.5
     - output edges of window after the booked end
   * - RUNS
     - 3
     - runs of one point at most
   * - CLOSE
     - 3
     - an estimated edge more than this many times the nearest measured one is not used
   * - PROBE_STEPS
     - 200
     - steps of a probe run's window

Estimates
~~~~~~~~~

Points of one arc, output edge and side state run as a chain: a point runs after its lighter
neighbour at the same input transition and its faster neighbour at the same load, so the full
tables run in thirteen waves from (0, 0). A point with a lighter neighbour estimates its edge
as that neighbour's scaled by the ratio of the loads, with the cell's own output capacitance
added to both; the own capacitance is the extracted wiring on Y alone, so the ratio errs long.
Where the faster neighbour and the point at the faster transition and the lighter load are both
measured, the table's shape from them, the lighter neighbour's edge times the ratio of the
faster neighbour's edge to that point's, is taken where it gives less. A point with only a faster neighbour, at the lightest load, takes that neighbour's edge
times the ratio of the input transitions, since at a light load the output edge grows no
faster than the ramp. The estimate is never less than the longest neighbour edge, and the step
comes from that longest neighbour edge, which errs short. The crossing is estimated as the
longest neighbour delay plus the growth of the edge.

A point with no neighbour, or one whose estimated edge is more than three times the longest
neighbour edge, is first run as a probe: the estimated window or, if shorter, one long enough
for the slowest edge of an X1 cell (1.5 ns plus 60 ns a picofarad after the ramp, at 1.2 V),
at 200 steps. The probe's measured edge and crossing set its second run. In the full tables
that is (0, 0), (1, 0) and (0, 1) of each chain, and each point of the side-state trial at
the grid corners.

Share of an edge
~~~~~~~~~~~~~~~~

The limit for a characterised figure is that a finer step moves no delay or transition by more
than 0.5% or 0.5 ps, whichever is larger, and no internal energy by more than 0.05 fJ. Energy
takes an absolute floor because it is a small remainder of the charge that the supplies
deliver.

The share was first set at the earlier rule, which ran each point at a fortieth of its input
ramp, and again at a fortieth of its output edge where that was shorter, with that step held
through the whole window. The study points are every input transition at the two lightest
loads, 1 and 23.4 fF, and the four grid corners, run for every arc and edge of INV_X1 and
OAI211_X1 in every state that their full tables were run in; AOI221_X1, the widest cell of
the plan, is not drawn yet. ``python3 -m ombra.char.step --shares 20,30,40 --jobs 6``, on the
commit "Merge branch 'tapbench' into step" (ef50753), ran each share and twice as many steps
at those points and printed for 480 figures a corner:

.. list-table::
   :header-rows: 1

   * - corner
     - steps an edge
     - largest delay change, ps (limit)
     - largest transition change, ps (limit)
     - largest energy change, fJ
     - figures past their limit
     - largest share of a limit
   * - typ_1p20V_25C
     - 20
     - −0.37 (1.40), OAI211_X1 C rise at (6, 0)
     - +1.32 (1.95), OAI211_X1 A2 rise at (5, 1)
     - −0.162, OAI211_X1 B rise at (6, 6)
     - 5
     - 3.24
   * - typ_1p20V_25C
     - 30
     - −0.16 (1.40), OAI211_X1 C rise at (6, 0)
     - +0.16 (0.54), OAI211_X1 A2 fall at (3, 0)
     - −0.068, OAI211_X1 A1 rise at (6, 6)
     - 4
     - 1.36
   * - typ_1p20V_25C
     - 40
     - −0.09 (1.27), OAI211_X1 B rise at (6, 0)
     - +0.09 (0.54), OAI211_X1 A2 fall at (3, 0)
     - −0.039, OAI211_X1 C rise at (6, 6)
     - 0
     - 0.78
   * - slow_1p08V_125C
     - 20
     - −0.51 (2.13), OAI211_X1 C rise at (6, 0)
     - +2.16 (3.50), OAI211_X1 A2 rise at (6, 1)
     - −0.160, OAI211_X1 B rise at (6, 6)
     - 4
     - 3.19
   * - slow_1p08V_125C
     - 30
     - −0.21 (2.13), OAI211_X1 C rise at (6, 0)
     - +0.60 (2.09), OAI211_X1 B rise at (5, 1)
     - −0.068, INV_X1 A rise at (6, 6)
     - 3
     - 1.35
   * - slow_1p08V_125C
     - 40
     - −0.13 (4.21), OAI211_X1 B rise at (6, 1)
     - +0.12 (0.67), OAI211_X1 A1 fall at (3, 0)
     - −0.042, OAI211_X1 C rise at (6, 6)
     - 0
     - 0.83

Every figure past its limit at 20 and 30 steps an edge was the rising edge's energy at the
heaviest load after the slowest input, (2.5074 ns, 300 fF). The transients integrate by the
trapezoidal rule because its steps conserve the charge that the trapezoid sum of the supply
current counts, which Gear's method does not.

At the breakpoint rule a fortieth of the edge was not enough once the study also compared each
table with a tenth of its step. ``python3 -m ombra.char.step --study --jobs 3`` on the commit
"Characteriser at the breakpoint step..." (b0b00e4), with a fortieth of the edge and the ramp's
breakpoints alone, found 3 figures past their limit at typ_1p20V_25C and 6 at
slow_1p08V_125C, every one an energy at 300 fF: at (2.5074 ns, 300 fF) the rising edges of
INV_X1 and of OAI211_X1 B and C, each 0.050 fJ below the tenth-step figure, and at
(0.0186 ns, 300 fF) OAI211_X1 energies up to 0.088 fJ from half the step and 0.093 fJ from a
tenth of it. Single points run at several steps in decks of the characteriser's own showed two
causes. After a fast ramp the step grew to its largest within a few points and left the
settling of OAI211_X1's stack nodes unresolved: B fall at (0.0186 ns, 300 fF),
slow_1p08V_125C, read 1.1510 fJ at the rule's 108.6 ps and 1.2483 fJ at a tenth of it, and
1.2481 fJ at the rule's step with the twelve breakpoints after the ramp. After a slow ramp into
the heaviest load the energy converges as the square of the step: INV_X1 A rise at
(2.5074 ns, 300 fF), typ_1p20V_25C, read 6.1499, 6.1810, 6.1906 and 6.1918 fJ at 1, 1/2,
1/10 and 1/33 of a fortieth of its edge, and 6.1678 fJ at a fiftieth, where the breakpoints
after the ramp moved it by no more than 0.006 fJ. The rule therefore has the breakpoints after
the ramp and a fiftieth of the edge as its largest step.

Study
~~~~~

``python3 -m ombra.char.step --study --jobs 6``, in the working copy of the commit "Window
stretch kept on reruns..." (b391059), compared the tables that e43c7ca commits with three
reruns: every study point at half the step, INV_X1 at
(0.0966 ns, 1 fF) and (0.0966 ns, 23.4 fF) at a fixed step of 0.25 ps, and the three grid
corners (0.0186 ns, 300 fF), (2.5074 ns, 1 fF) and (2.5074 ns, 300 fF) at a tenth of the step
and ten times the window, for INV_X1 and OAI211_X1:

.. list-table::
   :header-rows: 1

   * - corner
     - comparison
     - figures
     - past their limit
     - largest share of a limit
     - largest energy change, fJ
   * - typ_1p20V_25C
     - half the step
     - 480
     - 0
     - 0.50
     - −0.0250, OAI211_X1 A2 rise at (6, 6)
   * - typ_1p20V_25C
     - 0.25 ps
     - 12
     - 0
     - 0.06
     - −0.0031, INV_X1 A rise at (1, 1)
   * - typ_1p20V_25C
     - a tenth of the step, ten times the window
     - 90
     - 0
     - 0.69
     - −0.0346, OAI211_X1 A2 rise at (6, 6)
   * - slow_1p08V_125C
     - half the step
     - 480
     - 0
     - 0.45
     - −0.0226, OAI211_X1 C rise at (6, 6)
   * - slow_1p08V_125C
     - 0.25 ps
     - 12
     - 0
     - 0.04
     - −0.0020, INV_X1 A rise at (1, 1)
   * - slow_1p08V_125C
     - a tenth of the step, ten times the window
     - 90
     - 0
     - 0.61
     - −0.0303, OAI211_X1 C rise at (6, 6)

The largest delay change was 0.24 ps (OAI211_X1 A2 fall at (6, 6) against a tenth of the
step, limit 14.2 ps) and the largest transition change 1.17 ps (OAI211_X1 A1 rise at (6, 6),
limit 18.8 ps). The study ran 634 transients for 464 points, 1,627.6 core-seconds of ngspice,
on cores shared with other work.

Check in CI
~~~~~~~~~~~

``make char`` ends with ``python3 -m ombra.char.step``, which runs INV_X1's light-load points
(every input transition at 1 and 23.4 fF, both edges) again to the rule at half the step and
compares them with the built tables. It fails on any figure past its limit, and on any point,
arc or state that it cannot find. In the two-core CI run of e43c7ca (doc/budget.rst) it ran 68
transients for 56 points in 15.1 core-seconds and found no figure past its limit, the largest
share 0.05 at typ_1p20V_25C and 0.06 at slow_1p08V_125C.

The check is itself tested in tests/test_step_check.py. Tables built under a rule of four steps
an edge must fail it: 29 of 84 figures passed their limit when it was written. A copy of
the code whose check reran the points at the full step instead of half, and so compared a
table with itself, passed those tables and failed the test; so did a copy whose count of
figures past their limit was overwritten by the next corner, given a breach at the first
corner alone. A table built at twice the rule's step was not tried as that test's case.

Against the earlier tables
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables committed with e43c7ca, which signoff's rebuilt check found equal to those that CI
built again, were compared point by point with the tables committed at 3019e61, the last at the
earlier rule, at both corners and for every arc and edge.
No delay or transition moved by more than 0.84 of its limit (0.5% or 0.5 ps, whichever is
larger; the largest, OAI211_X1 C rise at (6, 5) at typ_1p20V_25C, 1,116.75 to 1,121.43 ps),
and no pin capacitance by more than 0.32%. Every energy of INV_X1 stayed within 0.05 fJ, and
every energy of NAND2_X1 at typ_1p20V_25C. Energies that moved by more than 0.05 fJ:

.. list-table::
   :header-rows: 1

   * - cell, edge
     - typ_1p20V_25C, points past 0.05 fJ
     - largest move, fJ
     - slow_1p08V_125C, points past 0.05 fJ
     - largest move, fJ
   * - NAND2_X1 rise
     - 0 of 98
     - +0.050, B at (6, 1)
     - 3 of 98
     - +0.060, B at (6, 1)
   * - AOI21_X1 rise
     - 4 of 147
     - +0.061, A2 at (6, 1)
     - 73 of 147
     - +0.087, B at (0, 6)
   * - AOI21_X1 fall
     - 3 of 147
     - +0.057, B at (6, 1)
     - 6 of 147
     - +0.075, B at (6, 0)
   * - OAI211_X1 rise
     - 45 of 196
     - +0.832, C at (6, 5)
     - 85 of 196
     - +0.209, C at (6, 1)

Every one of them is a stacked cell, and all but one grew. The cause is the booking of
X-4. Four of the largest moves were run again outside the characteriser, each once at a 0.5 ps
step in a deck of its own, and booked both ways from the one waveform: the difference between
the two bookings was +0.2090 fJ at OAI211_X1 C rise (6, 1), slow, against a table move of
+0.2090 fJ; +0.0878 against +0.0875 at AOI21_X1 B rise (0, 6), slow; +0.0602 against +0.0597
at NAND2_X1 B rise (6, 1), slow; and +0.0621 against +0.0612 at AOI21_X1 A2 rise (6, 1),
typ. Nearly all of it is the leakage term: the earlier booking took the average supply
current over the last 5% of its window for leakage, 31.7 nA where the DC current is 0.087 nA
at the first of these points, and charged it over the whole window. The one move of more than
0.21 fJ, OAI211_X1 C rise at (6, 5) at typ_1p20V_25C, is a change of side state and not of
booking: the states A1 = 0 and A1 = 1 (A2 and B high) differ there by 0.02 to 0.09 ps of
delay and by 0.75 fJ of energy, the earlier tables took A1 = 1 and these take A1 = 0, and the
booking moved each state's figure by +0.09 fJ. The figures of this paragraph come from that
separate run, whose decks and scripts were kept outside the repository.
