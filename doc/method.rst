=================================
Egwatt Characterisation Method
=================================

1. Flow
=======

Egwatt characterises one cell at one corner in a fixed order. The netlist is cut from the kit
netlist and prepared for ngspice, the leakage of every when-state is measured, the time step is
fixed by a halving test, the event bench runs the full header grid for both output edges and every
held event at each header slew, and the capacitance bench measures each input pin. The results are stored as a model in
``build/model/CORNER/CELL.dict``, from which the Liberty writer produces ``build/lib/CORNER/CELL.lib``.

One cell at one corner runs in one ngspice process, started in its run folder
``build/runs/CELL/CORNER`` with ``bsimcmg.osdi`` loaded once. Each bench is one circuit rendered from
a template in ``decks/`` and read into that process, and its points are driven from Tcl (section
12). A bench's record is cached under the SHA-256 of its circuit, its points, the code and settings
that drive them, the prepared netlist, the model file, ``bsimcmg.osdi`` and any node file it
includes, so a rerun with nothing changed starts no ngspice at all.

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
relative bound twentyfold. The transient of a point pauses where the base window and one extension
have been simulated, the rule is tested, and the run resumes by one more extension while the window
is open, so that no point is simulated twice. The window is extended at most four times. A window
that does not close then is an error that names the bench and point, and no value is written for
it. The retry ladder serves aborts only.

A held event's window also closes at the first length from which the next extension, after leakage,
draws a mean VDD current under 0.1 % of the event's peak VDD current and changes the energy by less
than 1 %. After an edge, internal nodes that are held only by off transistors settle by subthreshold
current for microseconds, so the energy of a small held event grows by a nearly constant amount at
each extension and never meets the 0.2 % rule. At tt_0p70v_25c a D fall with CLK low (0.474 fJ at 20
ps) gains 0.0015 fJ at each extension. The event bench's deck for that point, run on to 20 ns in the
development tree after commit 021311e, drew 5.2 nA from VDD at 1 ns and 0.44 nA at 20 ns against
0.23 nA of settled leakage, and 0.016 fJ (3.4 %) more than leakage after 0.2 ns. That tail is booked
nowhere, because the leakage of a state is its settled DC value, which the tail does not reach
within the window. Runs of the same decks on to 1 us for the Egwatt Design Review (section 3, row
E1) found 0.0216 fJ (4.5 %) after the closing window for that D fall and 0.0309 fJ (2.7 %) for the
CLK fall that flips the master with D low. The written held energies therefore lie up to 4.5 % under
the energy of an event whose state then holds for a microsecond. At 1 GHz the next edge cuts the
tail short, and the held flop of the block power check (section 11) reads 4 % above ngspice with the
tail left out. An arc's window must converge, because a current that has fallen to a small share of
its peak can still be the load charging its last millivolts (0.26 mV of a 46.08 fF load adds 0.0085
fJ). The model records for each point whether its window converged or settled.

Events are derived from the cell function, as the leakage states are. From every settled state
(every combination of the inputs and the stored value that the storage element allows) each input
is moved by one edge, the stored value after the edge is found (a flop stores ``next_state`` at the
edge that raises ``clocked_on``, a latch or clock gate follows ``data_in`` while its enable is true),
and the outputs are evaluated on both sides. An edge that switches an output is an arc event. An
edge with every output held is a held event. ``bin/egwatt events CELL`` prints the table of a cell.
The counts are given below.

============================  ======  =====  ===  ====
Cell                          States  Edges  Arc  Held
============================  ======  =====  ===  ====
DFFHQNx1_ASAP7_75t_R          8       16     2    14
DFFHQNx3_ASAP7_75t_R          8       16     2    14
SDFHx1_ASAP7_75t_R            32      128    8    120
DHLx1_ASAP7_75t_R             6       12     4    8
DLLx2_ASAP7_75t_R             6       12     4    8
ICGx1_ASAP7_75t_R             12      36     7    29
============================  ======  =====  ===  ====

Events are booked as shown below. A held event is booked on its own pin in an ``internal_power``
group whose ``when`` is the state before the edge, named by the other inputs and the output. The
two edges of a pin in one state form one group, and an edge of that group which switches an output
is written as a scalar 0, because its energy is on the output's arc. An edge that no settled state
of the group allows (a transparent latch's data edge from the other level) is a scalar 0 too, and
a group whose edges all switch an output is not written. For a flop this gives the clock pin a
group for every (D, QN) combination, so that a clock fall that flips the master while QN holds is
booked too. The clock gate's whens may name its inputs only, because OpenSTA does not read GCLK as
a state, and then they do not separate its states: 8 of its 12 groups would hold two events of one
edge that differ in the latch's stored value. Its booking is therefore not derived by this rule and
comes with the clock-gate benches (design review R12), and the characteriser stops on two events
that share a group.

=============================  ===============================  ===============  ====================
Event                          Booked on                        Condition        Table
=============================  ===============================  ===============  ====================
Flop clock rise that switches  output pin, ``related_pin CLK``  none             ``rise_power`` or
the output                                                                       ``fall_power`` by
                                                                                 output edge, slew x
                                                                                 load
Flop clock rise with the       CLK ``rise_power``               D and QN         input slew
output held
Flop clock fall                CLK ``fall_power``               every (D, QN)    input slew
Data edge                      D ``rise_power``,                every (CLK, QN)  input slew
                               ``fall_power``
=============================  ===============================  ===============  ====================

A held event is simulated at the first load of the header (0.72 fF) on the output, which does not
move. Its energy is the VDD energy over the window less the leakage of the state before the input's
50 % point and of the state after it, as for an arc.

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
event        stored state from a node file, every input at  VDD charge over the windows, peak VDD
             its state level and one input edge, at each    current, every output at both ends of
             (slew, load) of an arc or each slew of a held  the run; delay and slew by the header
             event                                          thresholds where an output switches
state        the four writer phases of one when-state, at   node voltages at the end, kept in the
             no load, once per cell and corner              record and written as ``.ic`` and
                                                            ``.nodeset`` files
leakage      the state's node voltages as ``.nodeset``,     power from every source at a DC
             then a DC operating point                      operating point, outputs checked against
                                                            the state
capacitance  input rise and fall with the outputs held, in  input charge over the swing, greatest
             the held events of the event table whose       over the states, rise and fall apart
             edge and its return both hold the outputs
===========  =============================================  =========================================

The input driver is a straight ramp from 0 to 100 % in slew / 0.8. Delay is measured between the
50 % points and slew between the 10 % and 90 % points, with ``slew_derate_from_library`` 1. The
event bench starts from a DC operating point seeded with the node voltages of the stored state,
written by a short transient at no load, so that the output is settled into any load before the
edge. Its input sources are those of the state writer at the state's levels, with the edge pin's
ramp in place of its level, so one deck template serves every cell. Each output is checked at the
opening of the window and at the end of the run, and the largest excursion of a held output is kept
in the model. One bench holds the points of one event at one step. The capacitance bench uses a
40 ps slew. Every bench that starts from a state reads the node file of that state's writer.

A failed measure or an ngspice error that the retry ladder does not clear voids the value. The
value is never defaulted, and the cell is then left out at that corner.

5. Index Points
===============

After the header grid, the arithmetic middle of every interval of each axis is simulated at the
first, middle and last point of the other axis, for both output edges. A held table has one axis,
and each of its slew intervals is probed at its middle. Where lookup of the grid (bilinear, or
linear for a held table) misses half the bound of the off-grid check (2.5 % or 1 ps for delay and
slew, 2.5 % or 0.005 fJ for energy), the middle joins the axis and the new row or column is
simulated. A second round probes the new grid, and a miss there is an error. An added point is
written in the table's own ``index_1`` or ``index_2``. The probes lie at arithmetic middles, so they
are not the geometric middles at which the off-grid check compares.

6. Leakage Hold
===============

The second method of the leakage check holds each state for 32 us at a 10 ns maximum step, after
the same state writer. Averages are taken over the second half of holds of 1, 2, 4, 8, 16 and
32 us. A state is settled from the first length whose average, and every later one, lies within
0.5 % of the 32 us average, which is the value compared. The hold starts from the node file of
the state writer and pauses just past 32 us to be judged. When a state is not settled at 16 us, the
same run resumes to 128 us, and a state not settled at 64 us then is an error that names the state. A hold of 0.5 to 1 us would be too short at 25 C, because slow internal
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
held energy against direct runs         5 % or 0.01 fJ      geometric middles of the first, middle
                                                            and last slew interval of every held
                                                            table, rise and fall apart
second simulation energy                1 % or 0.001 fJ     grid points (40 ps, 5.76 fF) and
                                                            (320 ps, 46.08 fF), both edges, at half
                                                            the point's step, longest window
second simulation held energy           1 % or 0.001 fJ     40 ps in the first held table of each
                                                            pin's rise and fall, at half the step,
                                                            longest window (closing window where
                                                            the written point settled)
second simulation peak VDD current      5 %                 the same points
leakage against the long hold           5 % or 1 pW         every when-state
bench bookkeeping                       0.1 %               every grid point of the arcs and of
                                                            every held table, from the stored run
leakage states                          0.1 %               every written when against the state
                                                            measured
kit arc and held energy medians         median 40 %         every entry at a shipped corner, kit
                                                            entry twice its VDD group (section 10)
kit leakage median                      median 40 %         every when-state at a shipped corner,
                                                            kit VDD and VSS groups summed
charged per state, held events          1 %                 every internal_power group of every
                                                            input pin, rise plus fall at 20 ps
charged per state, leakage              1 %                 every when-state
timed path                              10 %                DFFHQNx1 to DFFHQNx1 through a wire
                                                            capacitor, both QN edges
======================================  ==================  ======================================

The charged-per-state check runs OpenSTA's ``report_power`` on one DFFHQNx1 instance, with one
state held in each run. The toggled pin makes one rise and one fall every 1000 ps with a 20 ps input
transition. Its internal power times the period must equal that state's rise plus fall energy in
the model, and an edge that switches the output counts 0. A leakage run holds every pin and compares
the reported leakage with the measured leakage of that state. The clock pin is driven by a
propagated 1 GHz clock, because OpenSTA reads the tables of an ideal clock at 0 ps. The data pin is
driven by ``set_power_activity -activity 2`` against a virtual clock of the same period. Inputs are
held by ``set_power_activity -input_ports`` at activity 0 and duty 0 or 1, because the power engine
ignores ``set_case_analysis`` and ``set_logic_zero``. QN is held by ``set_power_activity -pins`` on
the instance pin, because OpenSTA otherwise gives a register output the duty of its D input and so
cannot hold the states in which QN equals D. Each run prints every pin's activity and duty as
OpenSTA sees them, and a run whose activities, toggled slew or report lines differ from the request
is an error. OpenSTA charges the mean of a group's rise and fall, so this check sees their sum, and
a rise and fall exchanged within one group is left to the bookkeeping and second-simulation checks.

The energy bound has a floor of 0.01 fJ rather than 0.05 fJ, because at 0.567 V one D edge is
about 0.066 fJ and 0.05 fJ would let a factor of 2 pass. The rise and fall energies of the
DFFHQNx1 output differ by about 5 %, so a swap of the two tables would pass a 5 % bound. The second
simulation at 1 % catches that swap and a factor of 2.

8. Rules of Benches Not Built Yet
=================================

The rules below come from the Egwatt Design Review (section 1) and bind the benches of later issues.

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

10. Comparison with the Kit
===========================

The kit ships Liberty for TT, SS and FF at their nominal supply and temperature. At a corner that
the kit ships, the own check of kit medians compares every energy and leakage entry of a written
cell with the kit's entry for the same event and state, each as its own library charges it. Each
of the three verdicts passes when its median error is at most 40 %.

10.1 Rail Booking
-----------------

The kit writes every ``internal_power`` group twice, with ``related_pg_pin`` VDD and VSS, and
splits the energy of an event about evenly between the two. Egwatt writes one group on VDD that
holds the VDD energy of the event less the leakage and, on an output rise, less the load's
C V\ :sup:`2` (section 3). The kit's VDD rail energy of an event is therefore taken as twice its
VDD group.

The sum of the kit's VDD and VSS groups is not the VDD rail energy, because it also holds charge
that enters through an input pin and leaves through VSS. The table below gives both against
Egwatt for DFFHQNx1 at tt_0p70v_25c and a 20 ps input slew, in fJ.

=====================  ========  ========  ========  =========  ========
Event                  Kit VDD   Kit VSS   2 x VDD   VDD + VSS  Egwatt
=====================  ========  ========  ========  =========  ========
CLK fall, (D * !QN)    0.3467    0.2411    0.6934    0.5877     0.7161
D rise, (CLK * !QN)    -0.0410   0.0709    -0.0821   0.0298     -0.0783
D fall, (CLK * !QN)    0.0450    -0.0666   0.0901    -0.0216    0.0901
QN rise, 5.76 fF       0.5079    0.6189    1.0159    1.1268     1.0085
=====================  ========  ========  ========  =========  ========

Against the summed groups the two D edges lie 362 and 517 % away with the opposite sign, and
exchanged rise and fall tables of the D edges with CLK low score better than the right ones.

The entries compared are listed below. The CLK groups of both libraries name D and QN. Egwatt's D
groups name CLK and QN and the kit's name CLK only, so both QN states of a D group meet the same
kit group. An edge that both libraries write as a scalar 0 switches the output, and its energy is
compared on the arc. A state or edge that one library writes and the other does not, and a kit
event without exactly one group on each rail, are errors that name the kit file.

===============  ============================  ==============================  ==============
Verdict          Egwatt entry                  Kit entry                       Points
===============  ============================  ==============================  ==============
kit arc energy   QN ``rise_power`` and         2 x VDD group, bilinear         every (slew,
                 ``fall_power``, related pin   lookup                          load) written
                 CLK
kit held energy  CLK and D ``rise_power`` and  2 x VDD group of the kit when   every slew
                 ``fall_power`` of each when   that the state meets, linear    written
                                               lookup
kit leakage      ``leakage_power`` of each     VDD + VSS groups of the same    every state
                 when                          when
===============  ============================  ==============================  ==============

The medians below were measured on the library of a development run of ``make -j2 sample`` with
held events, at tt_0p70v_25c (report Kit Rail Reconstruction at Single Points). The last column
gives the median with the kit's groups summed.

===============  =======  ======  =============
Verdict          Entries  Median  Summed groups
===============  =======  ======  =============
kit arc energy   98       1.4 %   11.1 %
kit held energy  98       1.5 %   33.1 %
kit leakage      8        27.0 %  27.0 %
===============  =======  ======  =============

A median finds a wrong booking or a factor of 2 across a verdict. It does not find one exchanged
table. With the D tables at CLK low exchanged, the held median moves only from 1.5 to 3.7 %.

10.2 Leakage Offset
-------------------

Egwatt's leakage of every DFFHQNx1 state at tt_0p70v_25c lies 23 to 30 % below the kit's, with a
median of 27 %. The plain gates INVx1 and NAND2xp33 show the same offset. Their leakage is measured
by ``bin/egwatt gate-leakage CELL CORNER``, which runs a DC operating point of every input state
with the prepared netlist, model and options of the characteriser, takes the power from every
source, and checks each point against a 2 us hold within the bound of the leakage check (5 % or
1 pW). The kit's figure is the sum of the VDD and VSS groups of the same when in the kit's INVBUF
and SIMPLE RVT libraries at TT. The results at tt_0p70v_25c are given below (report Kit Gate
Leakage).

=========  =============  ==================  =======  =======  =========
Cell       State          Leaks through       ngspice  Kit      Below kit
                                              (pW)     (pW)
=========  =============  ==================  =======  =======  =========
INVx1      (!A * Y)       NMOS                35.44    53.33    33.5 %
INVx1      (A * !Y)       PMOS                38.87    48.99    20.7 %
NAND2xp33  (!A * !B * Y)  two NMOS in series  14.77    17.99    17.9 %
NAND2xp33  (!A * B * Y)   NMOS of A           22.15    33.53    33.9 %
NAND2xp33  (A * !B * Y)   NMOS of B           24.40    36.45    33.1 %
NAND2xp33  (A * B * !Y)   two PMOS            26.74    33.69    20.6 %
=========  =============  ==================  =======  =======  =========

The kit lies above ngspice in every state, by 17.9 to 33.9 % of its own figure for the gates and
23.4 to 30.4 % for the flop. The offset follows the device that leaks: about 33 % where one NMOS
is off, about 21 % where the PMOS devices are off, and 18 % for two NMOS off in series. It lies in
the device model rather than in the booking of states, and the method does not tune it away. Note
that ngspice ignores the ``version``, ``coremod``, ``capmod`` and ``nseg`` parameters of the
kit's model cards and says so in every log.

The source currents of an operating point do not balance exactly in ngspice (0.52 pA of 21 pA in
the NAND2xp33 state with both inputs low), and the operating points lie within 1.5 % of their
holds, well inside the offset.

11. Block Power at 1 GHz
========================

The block power check clocks one DFFHQNx1 at 1 GHz (20 ps clock ramps, 1 fF of wire on QN) at both
sample corners in two blocks: a held flop, whose D is held high, and a divide-by-2, whose QN drives
its own D. The ngspice run starts from the state writer's node voltages, clocks one settling period
and ten measured periods, and then stops the clock low for 2 ns. The dynamic power is the mean VDD
power over the ten periods less the mean over the stopped span. OpenSTA's internal plus switching
power of the instance must lie within 10 % of it.

OpenSTA charges 0.5 C V\ :sup:`2` a transition to the instance whose output drives a net. Here that
is the QN net with its wire and, in the divider, the D pin. The clock and held data nets are driven
by ports, which no instance pays for. In the ngspice run VDD pays for the QN net, D pin included,
through the QN driver, and the clock pin's input charge is paid by the ideal clock source, which is
not VDD. OpenSTA's activity propagation starts at ports, so the divider's loop nets get a global
activity of one transition a period at duty 0.5, and the activities that OpenSTA reports are
checked against that.

The figures of the runs named in the accuracy report are given below, in uW. The visited weighting
charges the same library tables by the states that each block really passes through.

=================  ========  =======  ========  ==========  ==========  ===========
Block, corner      ngspice   OpenSTA  Error     Visited     Visited     Verdict
                   dynamic                      weighting   error
=================  ========  =======  ========  ==========  ==========  ===========
held, ss_0p63v     0.9247    0.9656   +4.4 %    0.9656      +4.4 %      pass
divide-by-2, ss    1.9371    2.1362   +10.3 %   1.9237      -0.7 %      listed miss
held, tt_0p70v     1.1699    1.2162   +4.0 %    1.2162      +4.0 %      pass
divide-by-2, tt    2.4326    2.6845   +10.4 %   2.4173      -0.6 %      listed miss
=================  ========  =======  ========  ==========  ==========  ===========

The divider misses because OpenSTA weighs the when-states of a pin as independent, while in the
divider D always equals QN. Every clock rise switches QN (its energy is on the arc), every clock
fall has D unequal to the stored value, and every D edge comes with CLK high. OpenSTA instead puts
a quarter of the clock edges in each (D, QN) group and half of the D edges at CLK low, where they
cost 0.27 to 0.48 fJ against -0.08 to +0.09 fJ with CLK high. Weighted by the visited states, the
same tables lie within 0.7 % of ngspice, so the booking is kept and each corner's divider case
stands on ``signoff/pending`` with its measured error. A listed case that passes fails the check
until its row is removed.

The held flop reads about 4 % high at both corners. Each event bench starts from the DC-settled
state before its edge, while at 1 GHz the state lasts 500 ps. The tenth period of the held-flop run
at tt_0p70v_25c, split at its edges (deck of this check with two more integrals, development tree
after commit 00fd5f6), drew 0.478 fJ over the 500 ps from the clock rise and 0.692 fJ over the 500
ps from the fall, against 0.500 and 0.716 fJ written for those events. Internal nodes held only by
off transistors drift to their DC values over a long hold, and the next edge pays to move them back.
This is the other side of the tail of section 3, so a held energy is written for a state held long
before its edge and cut short after it.

12. Sessions, Cache and Cost
============================

One cell at one corner runs in one ngspice process in pipe mode (``ngspice -p``), started in the
run folder ``build/runs/CELL/CORNER`` at the first bench that is not cached. The process loads
``bsimcmg.osdi`` once and runs with ``set num_threads=1``. Tcl drives it one command block at a
time and reads its output up to a marker that the process echoes after each block. The adaptive
logic stays in Tcl: the window rule, the pauses, the retry ladder, the index probes and the settle
rule of the leakage hold. It was not rendered into a ``.control`` block, because ngspice's control
language has no procedures or dictionaries, so the window rule with its leakage split, load term
and settled flags would have been written a second time in it, and that copy could not be tested
on the synthetic traces that test the Tcl rule. The parts of a session are listed below.

==============  ====================================================================================
Part            Rule
==============  ====================================================================================
bench           one circuit (model, prepared netlist, node file of its starting state, sources and
                loads) read into the process with ``source``, its points run in turn, then removed
                with ``remcirc``. Each circuit reads the model and netlist files again, which takes
                about 25 ms. A point's plot is freed once its work is read
point driver    Tcl procedure that sends one point's commands and returns its output: events
                (``alterparam``, ``reset``, pauses and window measures), state writer, capacitance,
                operating point, hold
pause           ``stop when v(tick) > T`` with ``T`` a whole number of steps, then ``resume``
cache key       SHA-256 of the circuit, the points, the driver and its arguments, a digest of the
                code of every driver, rule and record procedure with its argument defaults, the
                rule settings, the simulator's command with the digest of its executable, and the
                digests of the prepared netlist, the model file, the node file and
                ``bsimcmg.osdi``
record          ``build/cache/KEY.json``: every point's measures, written through a temporary name
crash           an end of the process's output during a bench is an error that names the bench,
                the point and the last lines printed. An undefined parameter in a circuit, on
                which ngspice asks whether to run anyway and waits, is answered no and is an error
measure         a measure line counts only where its printed interval is the one asked for,
                because ngspice cuts an interval that runs past the data to its end without a word;
                a number with a scale suffix is never written with an exponent, which ngspice would
                read without the suffix
progress        one line as each bench starts and one as it ends: cell, corner, kind, bench, points
                done of the total, simulated time, time points, and whether it ran or was cached
==============  ====================================================================================

The tick node is a source of 1 V/s, so its voltage is the time. A stop on ``time`` itself sets a
breakpoint, and at a 0.5 ps step the step into the breakpoint at 1873.5 ps fell under the minimum
and aborted the TT CLK rise at 5 ps and 46.08 fF, a point that runs to its end without a pause. The
tick node sets no breakpoint, so a paused and resumed transient takes the time points of an
uninterrupted one. The transient's own stop lies at twice the end of the longest window and is never
reached. A window's energy is integrated from the paused plot, whose data reach past the window's
end.

Every when-state is written once per cell and corner. The state writer's node voltages are kept in
its record, and the node file (``.ic``) and seed file (``.nodeset``) are written from the record
into ``build/runs/CELL/CORNER/states``. The leakage operating points, the event and capacitance
benches, the long holds and the block study start from those files. A point already measured in
the same process at the same step is not run again. The halving test's fine point is the next
halving's coarse point, the point of the chosen step is a grid point, and the probe of a coordinate
that joins an axis is a point of the new row or column.

Each process writes its work to ``build/cost/CORNER/CELL.PROCESS.dict``: for every kind of bench,
the ngspice time points of every point as the run reports them, including points voided by an abort,
and the least time points of the points that succeeded. The least work of a point is what its own
rule needs (Egwatt Design Review, R10), worked out from the rule and not read from the run: the time
that the rule needs in whole maximum steps of the step asked for. That time is 1.5 times the closing
window for an event point, since the rule knows that a window has closed only there, the longest
window at half the point's step for the second simulation, the last length its settle rule judges
for a leakage hold, and the fixed stop for the state writer and the capacitance bench. A point run
again on the retry ladder at a smaller step is counted against the step asked for. A run always
takes a few more points than the least, after each breakpoint of its sources. A bench read by two
processes, such as a state writer, is counted once. ``make bench`` compares every kind with its
least work, within 1.2 times, and writes the report of ``reports/cost.md``.
