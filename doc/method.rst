=================================
Egwatt Characterisation Method
=================================

1. Flow
=======

Egwatt characterises one cell at one corner in a fixed order. The netlist is cut from the kit
netlist and prepared for ngspice, the leakage of every when-state is measured, the time step is
fixed by a halving test, the arc bench runs the full header grid for both output edges, and the
capacitance bench measures each input pin. The results are stored as a model in
``build/model/CORNER/CELL.dict``, from which the Liberty writer produces ``build/lib/CORNER/CELL.lib``.

Each bench renders one deck from a template in ``decks/`` and runs it as one ngspice session in
its own run folder ``build/runs/CELL/CORNER/BENCH``. A session is cached under the SHA-256 of its
deck text, the prepared netlist, the model file and any node file it includes.

2. Netlist and Solver
=====================

The prepared netlist changes only what ngspice needs, as listed below.

=======================  =========================================================
Change                   Reason
=======================  =========================================================
``M`` becomes ``N``      ngspice binds OSDI models only to N devices
``W=`` dropped           bsimcmg.osdi has no W parameter; nfin sets the width
``$`` dropped            HSPICE annotations
resistors under 1 mOhm   the kit's 1e-5 Ohm resistors cost the solver the pA
raised to 1 mOhm         currents of a held state (see below)
=======================  =========================================================

Every cell of the first release has three or four resistors of 1e-5 Ohm. With them in place, the
DC operating point of a held DFFHQNx1 state at TT moved from 276.4 pA with KLU to 262.4 pA with the
sparse solver, one state settled in the other stored value, and four states lay 17 to 21 % above a
long transient hold. With the resistors at 1 mOhm, KLU and the sparse solver agree within 0.2 %,
the result does not change between 1 mOhm and 1 Ohm, and every state lies within 0.2 % of its hold.
On a TT rise arc, delay, slew and charge agree within 0.001 % with and without the floor. The floor
moves no node of a held state by more than a nanovolt.

Every deck sets ``.option klu method=gear`` and a fixed maximum time step. The step is set per cell
and corner by a halving test at the fastest slew and the largest load, for both output edges. The
test starts at 2 ps and halves the step until the internal energy moves by less than 0.005 fJ and
the delay by less than 0.1 ps, three halvings at most. A point that fails in a session is run again
on a counted ladder: half the step, then ``vntol=1e-7 chgtol=1e-16``, then a quarter of the step with
those tolerances. The step and options of every value are kept in the model.

3. Internal-Power Convention
============================

All energy is booked on VDD. Tables are written with ``related_pg_pin : VDD`` and no table is
written for VSS. For one event the written internal energy is

.. code-block:: text

   E_int = integral of VDD * i(VDD) over the window
           - leakage energy over the window
           - C_load * VDD^2            (only when the output rises in the window)

The leakage term uses the leakage of the settled state before the event up to the input's 50 %
point, and the leakage of the state after the event from there on. Leakage is the power drawn from
every source (VDD and the input drivers) in that state.

The window opens 10 ps before the input ramp. Its base length is 10 ps plus the input ramp plus
100 ps plus 24 ps for each fF of load. The window closes at the first length for which a window
50 % longer changes the internal energy (after the leakage and the load's C V\ :sup:`2`) by less
than 0.2 % or 0.001 fJ, whichever is larger. The rule is applied to the internal energy because the
load's C V\ :sup:`2` of a rising output (22.6 fJ at 46.08 fF and 0.7 V) would otherwise loosen the
relative bound twentyfold. The first run simulates the base window and one extension. Points whose
window does not close are run again together with all windows, and the window is extended at most
four times. A window that does not close then is an error that names the bench and point, and no
value is written for it. The retry ladder serves aborts only.

The table below gives the events booked by this release.

=============================  ===============================  =========  ======================
Event                          Booked on                        Condition  Table
=============================  ===============================  =========  ======================
Flop clock rise that switches  output pin, ``related_pin CLK``  none       ``rise_power`` or
the output                                                                 ``fall_power`` by
                                                                           output edge, slew x load
=============================  ===============================  =========  ======================

STA books the switching of an input net (0.5 C V\ :sup:`2` per transition) to the driver of that
net, so a cell's tables never hold it. OpenSTA charges 0.5 C V\ :sup:`2` of the output load per
output transition, which together with the rule above accounts for the C V\ :sup:`2` drawn from
VDD on each output rise.

4. Benches
==========

The benches of this release are listed below.

===========  =============================================  =========================================
Bench        Stimulus                                       Measurement
===========  =============================================  =========================================
arc          stored state from a node file, one CLK rise    delay and slew by the header thresholds,
             at each (slew, load)                           VDD charge over the windows, peak VDD
                                                            current
leakage      state reached by a short transient, node       power from every source at a DC
             voltages written as ``.nodeset``, then a DC    operating point, outputs checked against
             operating point                                the state
capacitance  input rise and fall with the output held, in   input charge over the swing, greatest
             every allowed clock and stored state           over the states, rise and fall apart
===========  =============================================  =========================================

The input driver is a straight ramp from 0 to 100 % in slew / 0.8. Delay is measured between the
50 % points and slew between the 10 % and 90 % points, with ``slew_derate_from_library`` 1. The arc
bench starts from a DC operating point seeded with the node voltages of the stored state, written
by a short transient at no load, so that the output is settled into any load before the clock edge.
The output state is checked at the opening of the window and at the end of the run. The capacitance
bench uses a 40 ps slew.

A failed measure or an ngspice error that the retry ladder does not clear voids the value. The
value is never defaulted, and the cell is then left out at that corner.

5. Index Points
===============

After the header grid, the arithmetic middle of every interval of each axis is simulated at the
first, middle and last point of the other axis, for both output edges. Where bilinear lookup of
the grid misses half the bound of the off-grid check (2.5 % or 1 ps for delay and slew, 2.5 % or
0.005 fJ for energy), the middle joins the axis and the new row or column is simulated. A second
round probes the new grid, and a miss there is an error. The probes lie at arithmetic middles, so
they are not the geometric middles at which the off-grid check compares. For DFFHQNx1 the 7 x 7
header grid met the rule at all five corners and no point was added (runs of
``reports/accuracy.md``).

6. Leakage Hold
===============

The second method of the leakage check holds each state for 32 us at a 10 ns maximum step, after
the same state writer. Averages are taken over the second half of holds of 1, 2, 4, 8, 16 and
32 us. A state is settled from the first length whose average, and every later one, lies within
0.5 % of the 32 us average, which is the value compared. When a state is not settled at 16 us, the
session runs again with holds to 128 us, and a state not settled at 64 us then is an error that
names the state. The plan's 0.5 to 1 us hold is too short at 25 C, because slow internal
nodes keep the average flat for a while and then move it (one DFFHQNx1 state read 135.8 pW up to
1 us and 146.7 pW after 2 us).

7. Own Checks
=============

The own checks run on the merged library of each sample corner. Each fails ``make check`` when
missed. Their bounds are given below.

======================================  ==================  ======================================
Check                                   Bound               Points
======================================  ==================  ======================================
delay and slew against direct runs      5 % or 2 ps         geometric middles of the first, middle
                                                            and last interval of each axis, 9 a
                                                            table
energy against direct runs              5 % or 0.01 fJ      the same points, rise and fall apart
second simulation energy                1 % or 0.001 fJ     grid points (40 ps, 5.76 fF) and
                                                            (320 ps, 46.08 fF), both edges, at half
                                                            the point's step, longest window
second simulation peak VDD current      5 %                 the same points
leakage against the long hold           5 % or 1 pW         every when-state
bench bookkeeping                       0.1 %               every grid point, from the stored run
leakage states                          0.1 %               every written when against the state
                                                            measured
kit energy and leakage medians          median 40 %         every entry at a shipped corner, kit
                                                            VDD and VSS groups summed
timed path                              10 %                DFFHQNx1 to DFFHQNx1 through a wire
                                                            capacitor, both QN edges
======================================  ==================  ======================================

The energy bound of 0.01 fJ is tighter than the plan's 0.05 fJ, because at 0.567 V one D edge is
about 0.066 fJ and 0.05 fJ would let a factor of 2 pass. The rise and fall energies of the
DFFHQNx1 output differ by about 5 %, so a swap of the two tables would pass a 5 % bound. The second
simulation at 1 % catches that swap and a factor of 2.

8. Rules of Benches Not Built Yet
=================================

The rules below come from the review of the plan and bind the benches of later issues.

- Constraint search: a trial also fails when the clock-to-output delay exceeds its value with
  relaxed data by more than 10 %, in the search and in the direct-run check alike.
- ICG constraint search: a trial that must stay gated fails when GCLK exceeds 10 % of the supply
  at any time in the CLK-high phase, and an enabled trial must give a full GCLK pulse.
- Latches: the event table gains rows for an enable edge that opens the latch with Q held, one that
  opens it with Q switching, and one that closes it. ``make release`` runs every own check on every
  written cell and corner.
- Budget: the CI budget for searches of 8 trials at the converged step is measured before the
  constraint benches are written, and the cost is cut in the search method, never in the locked
  sample.

9. When-States
==============

Every when-state is derived from the cell function. For DFFHQNx1 there are eight (CLK, D and the
stored value, named through QN). Each ``leakage_power`` group carries its when string and
``related_pg_pin : VDD``, and ``cell_leakage_power`` is the mean over the states.
