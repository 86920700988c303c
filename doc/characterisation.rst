Characterisation
================

``ombra char`` characterises the netlists that ``signoff extract`` writes for the logic
cells, so that its tables describe the very netlists that signoff simulates again. Each table
point is one ngspice transient with the kit's models, run in batches of 25 in one ngspice
process, one thread, on as many workers as there are cores. The tables are NLDM on the kit's
own 7 × 7 grid, which ``ombra/char/grid.py`` holds for the whole package: input transition
0.0186 to 2.5074 ns, load 1 to 300 fF. The corners are those of the locked limits file,
typ_1p20V_25C (tt, 1.2 V, 25 °C) and slow_1p08V_125C (ss, 1.08 V, 125 °C), at zero bias
(VNW at VDD, VPW at 0 V).

Benches
-------

The switching input is a straight ramp from rail to rail whose 20% to 80% time is the grid's
input transition, so the ramp lasts that transition over 0.6. The side inputs sit at the
levels of their side state, and the load is a capacitor from Y to ground. The window runs
from 0.05 ns before the ramp to long enough after it for the slowest output edge of the
heaviest load; a crossing outside it is an error.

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
     - the charge that the input source delivers over the window, over VDD, at 0.0966 ns
       and 23.4 fF; the largest over the arc's side states, for each input edge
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

Internal energy
---------------

Each output edge is booked with what the supplies deliver during it, less leakage; the
rising edge also less the charge that the load takes::

    E_rise = VDD · (Q_VDD − C_L · ΔV_out)
    E_fall = VDD · Q_VDD

Q_VDD is the charge that the VDD and VNW sources deliver over the window, less the settled
current of both before the input's 50% crossing and after it, and ΔV_out is the output's
measured swing in the same transient. signoff judges only the sum of the two edges.

The falling output edge of INV_X1 reads below zero at fast inputs, because as A rises the
PMOS gate and the A wiring return charge to VDD and VNW, and the output's rise above VDD by
the Miller coupling drives current back through the PMOS that is still on. With slower inputs
the short-circuit charge grows and the figure turns positive. The kit's Liberty splits its
internal energy about evenly between the edges, so the two libraries compare by the sum of
the edges and not edge by edge; a tool that clips negative energies is not suited to either.

The convention is held by ``tests/test_energy.py``. It runs a deck of its own on the
extracted INV_X1 at typ_1p20V_25C: one input pulse at 0.0966 ns into 23.4 fF with a 0.1 ps
step, the supply currents written out and integrated by the trapezoid rule in the test. It
requires ``ombra char``'s figures at the same grid point to lie within 0.15 fJ of that hand
calculation on each edge and in the sum. On the commit "Step check also at (0.6408 ns, 1 fF),
where halving the step moves the transition most", ``pytest -s tests/test_energy.py`` printed:

.. list-table::
   :header-rows: 1

   * - INV_X1, typ_1p20V_25C, 0.0966 ns, 23.4 fF
     - rise, fJ
     - fall, fJ
     - sum, fJ
   * - hand calculation, 0.1 ps step, 65,053 points
     - 5.6351
     - −0.4509
     - 5.1842
   * - ``ombra char``, its own step of 8.05 ps at this ramp
     - 5.5460
     - −0.4519
     - 5.0941

The difference, 0.089 fJ on the rising edge, is the step's: in a scratch study for this page,
which was not kept, ``ombra char``'s deck at a 1 ps step came within 0.002 fJ of the hand
figure. The [[fault]] energy_edges_swapped books the
load's charge on the falling edge, which leaves the sum and so signoff unmoved; the test fails
on it by 33.6 fJ on each edge.

Time step
---------

The largest time step of a transient is a twentieth of its input ramp, and at most the
corner's largest step, ``LARGEST_STEP`` in ``ombra/char/characteriser.py``. The limit for a
characterised figure is that halving the step moves no delay or transition by more than 0.5%
or 0.5 ps, whichever is larger, and no internal energy by more than 0.05 fJ. Energy takes an
absolute floor because it is a small remainder of the charge that the supplies deliver.

The study points are the four grid corners, the slowest input transition at the second
lightest load (2.5074 ns, 23.4 fF) and the lightest load after the second slowest input
(0.6408 ns, 1 fF), where halving the step moves an output transition most. They are run for
every arc and edge of INV_X1 and OAI211_X1, in every state that their full tables were run in;
AOI221_X1, the widest cell of the plan, is not drawn yet. ``python3 -m ombra.char.step --study
20,10 --jobs 6``, on the commit "Step check also at (0.6408 ns, 1 fF), where halving the step
moves the transition most", ran each candidate step and its half at those points, 576
transients in all, and printed for 180 figures a corner:

.. list-table::
   :header-rows: 1

   * - corner
     - largest step, ps
     - largest delay change, ps (limit)
     - largest transition change, ps (limit)
     - largest energy change, fJ
     - figures past their limit
     - largest share of a limit
   * - typ_1p20V_25C
     - 20
     - −0.45 (1.11), OAI211_X1 C rise at (5, 0)
     - +1.22 (0.80), INV_X1 A rise at (5, 0)
     - −0.015
     - 3
     - 1.53
   * - typ_1p20V_25C
     - 10
     - −0.10 (1.04), OAI211_X1 B rise at (5, 0)
     - +0.31 (0.77), INV_X1 A fall at (5, 0)
     - −0.015
     - 0
     - 0.40
   * - slow_1p08V_125C
     - 20
     - −0.25 (0.96), INV_X1 A rise at (5, 0)
     - +0.97 (0.97), INV_X1 A fall at (5, 0)
     - −0.009
     - 0
     - 1.00
   * - slow_1p08V_125C
     - 10
     - −0.05 (0.50), OAI211_X1 C rise at (0, 0)
     - +0.30 (1.10), OAI211_X1 C fall at (5, 0)
     - −0.008
     - 0
     - 0.27

The largest step is therefore 10 ps at both corners: 20 ps fails at typ_1p20V_25C and reaches
the limit at slow_1p08V_125C. At 10 ps the largest energy change, 0.015 fJ, is less than a
third of the floor. The premise that the 10 ps step made fast output edges after slow inputs
3 to 4.6% slower than a finer step was not borne out: no delay moved by more than 0.1 ps and no
transition by more than 0.31 ps when the step was halved. The run took 973 core-seconds of
ngspice.

``make char`` ends with ``python3 -m ombra.char.step``, which runs the study points of
INV_X1 and OAI211_X1 again at half the step, in every state that their full tables were run
in, takes the slowest state at each point as the tables do, and compares them with the built
tables. It fails on any figure past its limit, as the study run above did on the 20 ps row
with exit status 1, and on any point, arc or state that it cannot find.
