Characterisation
================

``ombra char`` characterises the netlists that ``signoff extract`` writes for the logic
cells, so that its tables describe the very netlists that signoff simulates again. Each table
point is an ngspice transient with the kit's models, run again at a shorter step where its
output edge asks for one (see Time step), in batches of 25 in one ngspice process, one thread,
on as many workers as there are cores. The tables are NLDM on the kit's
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
heaviest load; a crossing outside it is an error. The transient integrates by the trapezoidal
rule. The settled supply currents and output levels before and after the edge are averaged
over the first 90% of the time before the ramp and over the last 5% of the window; a
breakpoint at the start of the last 5% keeps time points in it however long the step.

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
calculation on each edge and in the sum. On the commit "Step study prints every row of the
fixed-step comparison" (5ef5a44), ``pytest -s tests/test_energy.py`` printed:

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
   * - ``ombra char`` at its own step
     - 5.6298
     - −0.4508
     - 5.1790

The step study's run of the same point at a fixed 0.25 ps step (below) gave 5.6351 and
−0.4509 fJ, the hand figures. The [[fault]] energy_edges_swapped books the load's charge on
the falling edge, which leaves the sum and so signoff unmoved. On a copy of 5ef5a44 with the
patch applied, the test failed on both edges: char 39.3258 fJ on the rising edge and
−34.1468 fJ on the falling one, 33.6907 and −33.6958 fJ from the hand calculation.

Time step
---------

Each point takes its largest time step from its own edges. It is first run at a fortieth of
its input ramp. Where its output edge, rail to rail (the measured 20% to 80% transition over
0.6), is shorter than 39 of those steps, the point is run again at a fortieth of that edge,
and once more if the edge of the second run is still that short; a point whose step is still
too long after three runs is an error. There is no cap, so slow points take long steps: at
2.5074 ns the first run's step is 104 ps. ``STEPS_AN_EDGE`` in
``ombra/char/characteriser.py`` holds the share.

The limit for a characterised figure is that halving the step moves no delay or transition by
more than 0.5% or 0.5 ps, whichever is larger, and no internal energy by more than 0.05 fJ.
Energy takes an absolute floor because it is a small remainder of the charge that the
supplies deliver.

The study points are every input transition at the two lightest loads, 1 and 23.4 fF, and the
four grid corners: a long ramp before a fast output edge is where the step matters most. They
are run for every arc and edge of INV_X1 and OAI211_X1, in every state that their full tables
were run in; AOI221_X1, the widest cell of the plan, is not drawn yet.
``python3 -m ombra.char.step --shares 20,30,40 --jobs 6``, on the commit "Merge branch
'tapbench' into step" (ef50753), ran each share of an edge and twice as many steps at those
points, 4,036 transients and 2,771.6 core-seconds of ngspice in all, and printed for 480
figures a corner:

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

Every figure past its limit at 20 and 30 steps an edge is the rising edge's energy at the
heaviest load after the slowest input, (2.5074 ns, 300 fF); delays and transitions met their
limits at 20 already. The share is therefore 40. The transients integrate by the
trapezoidal rule because its steps conserve the charge that the trapezoid sum of the supply
current counts, which Gear's method, used before, does not.

``python3 -m ombra.char.step --study --jobs 6``, on the commit "Design review: R-8 to R-16,
and R-1, R-3 and R-7 without the figures that no run printed" (50ba708), compared the
committed tables with half the step at the study points, 0 of 480 figures past their limit at
either corner (largest share 0.78 at typ_1p20V_25C and 0.83 at slow_1p08V_125C), and INV_X1 at
(0.0966 ns, 1 fF) and (0.0966 ns, 23.4 fF) with a fixed step of 0.25 ps:

.. list-table::
   :header-rows: 1

   * - INV_X1, typ_1p20V_25C
     - first release's tables
     - committed tables
     - 0.25 ps step
   * - rise transition at (0.0966 ns, 1 fF), ps
     - 33.543
     - 31.997
     - 31.972
   * - fall transition at (0.0966 ns, 1 fF), ps
     - 29.400
     - 28.154
     - 28.135
   * - rise delay at (0.0966 ns, 23.4 fF), ps
     - 119.127
     - 119.327
     - 119.336
   * - rise energy at (0.0966 ns, 23.4 fF), fJ
     - 5.5460
     - 5.6298
     - 5.6351

No figure of the two points moved by more than 0.061 ps or 0.0053 fJ at either corner. The
study ran 646 transients for 384 points, 793.5 core-seconds of ngspice.

``make char`` ends with ``python3 -m ombra.char.step``, which runs INV_X1's light-load points
(every input transition at 1 and 23.4 fF, both edges) again at half the step and compares them
with the built tables. It fails on any figure past its limit, and on any point, arc or state
that it cannot find. On 4344fd1 it ran 103 transients in 15.8 core-seconds and found no figure
past its limit, the largest share 0.15 at typ_1p20V_25C and 0.13 at slow_1p08V_125C.
