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

=====================  ===========================================================
Change                 Reason
=====================  ===========================================================
``M`` becomes ``N``    ngspice binds OSDI models only to N devices
``W=`` dropped         bsimcmg.osdi has no W parameter; nfin sets the width
``$`` dropped          HSPICE annotations
=====================  ===========================================================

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
50 % longer changes the energy, with the leakage taken off, by less than 0.2 % or 0.001 fJ,
whichever is larger. It is extended at most four times. A window that does not close is an error
that names the bench and point, and no value is written for it.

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

5. When-States
==============

Every when-state is derived from the cell function. For DFFHQNx1 there are eight (CLK, D and the
stored value, named through QN). Each ``leakage_power`` group carries its when string and
``related_pg_pin : VDD``, and ``cell_leakage_power`` is the mean over the states.
