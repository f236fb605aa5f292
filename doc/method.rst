=================================
Egwatt Characterisation Method
=================================

1. Flow
=======

Egwatt characterises one cell at one corner in a fixed order. The netlist is cut from the kit
netlist and prepared for ngspice, the leakage of every when-state is measured, the time step is
fixed by a halving test, the event bench runs the side states of each output edge and then the full
header grid for both output edges, and every term of every booked held group at each header slew,
and the capacitance bench measures each input pin. The results are stored as a model in
``build/model/CORNER/CELL.dict``, from which the Liberty writer produces
``build/lib/CORNER/CELL.lib``.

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
and corner by a halving test at the fastest slew and the largest load for every arc event, and at
the middle of the first slew interval (7.5 ps) and the first load for every held event, the clock
and data edges after returning data edges (section 3) among them. The test starts at 2 ps and
halves the step until the internal energy moves by less than 0.005 fJ and the delay by less than
0.1 ps, three halvings at most. A held event needs its own point, because a fast
edge into a small load samples its ramp with few steps: at ff_0p77v_0c and 2 ps a DFFHQNx1 D fall
with CLK high read 0.1476 fJ at 7.5 ps against 0.1396 fJ at 0.5 ps, and the held table's index
points could not repair the bump, while the arcs' point passed at 2 ps (a probe of the development
tree after commit 33f3741). A point that fails in a session is run again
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
than 1 %. The peak is the larger of the current drawn from VDD and the current returned to it,
because a clock edge that switches no output can return more charge than it draws (the ICGx1 CLK
rise with the gate closed, at tt_0p70v_25c and 20 ps, returns 24.6 uA at its peak and draws 0.33
uA). A held window that meets neither rule after four extensions closes at the fourth when that
extension moved the energy by less than 0.005 fJ, the energy bound of the halving test and so the
resolution of the step itself. That case arises where an event's net energy is small against the
charge it moves: the same gated CLK rise at 320 ps moves 0.31 fJ, nets -0.13 fJ, and gains about
0.002 fJ at every extension.

After an edge, internal nodes that are held only by off transistors settle by subthreshold current
for microseconds, so the energy of a small held event grows by a nearly constant amount at each
extension and never meets the 0.2 % rule. At tt_0p70v_25c a D fall with CLK low (0.474 fJ at 20 ps)
gains 0.0015 fJ at each extension. The event bench's deck for that point, run on to 20 ns in the
development tree after commit 021311e, drew 5.2 nA from VDD at 1 ns and 0.44 nA at 20 ns against
0.23 nA of settled leakage, and 0.016 fJ (3.4 %) more than leakage after 0.2 ns. That tail is booked
nowhere, because the leakage of a state is its settled DC value, which the tail does not reach
within the window. Runs of the same decks on to 1 us for the Egwatt Design Review (section 3, row
E1) found 0.0216 fJ (4.5 %) after the closing window for that D fall and 0.0309 fJ (2.7 %) for the
CLK fall that flips the master with D low. The written held energies therefore lie up to 4.5 % under
the energy of an event whose state then holds for a microsecond. At 1 GHz the next edge cuts the
tail short, and the held flop of the block power check (section 11) reads 2.6 to 2.9 % above ngspice
with the tail left out. An arc's window must converge, because a current that has fallen to a small
share of its peak can still be the load charging its last millivolts (0.26 mV of a 46.08 fF load
adds 0.0085 fJ). An arc that converges only under the absolute floor is read at its longest window,
because four more extensions under the floor could leave up to 0.004 fJ, and ICGx1's GCLK rise
(about 0.07 fJ after the load's C V\ :sup:`2`) gains about 0.0004 fJ at every one. The model records
for each point whether its window converged, settled or closed on the tail.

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
booked too.

The clock gate is written as a ``clock_gating_integrated_cell`` of type
``latch_posedge_precontrol`` with a latch group (IQ, IQN, enable !CLK, data_in ENA + SE), the
``clock_gate_enable_pin``, ``clock_gate_test_pin``, ``clock_gate_clock_pin`` and
``clock_gate_out_pin`` flags, and GCLK = CLK * IQ with one combinational, positive unate arc from
CLK. The kit writes a statetable instead. A probe library of each form gave the same results in
OpenSTA 3.1 (GCLK's activity by the clock-gate rule, the clock through the gate to the flops, the
internal and leakage power) and in Yosys 0.69 (``clockgate -liberty`` selects the cell by its type
and flags and ties the test pin low, and ``read_liberty -lib`` reads either without a message). The
latch group is kept because it gives GCLK a ``function``, which Yosys needs to read the cell as
more than a black box, while a statetable cell names its output by ``state_function``, which
neither Yosys nor OpenSTA 3.1 reads.

A latch or clock gate that is opaque keeps its stored value while its data input moves, so a state
can hold a stored value that its data input would not give. Such a state is armed: the next
opening of the latch flips it. The clock gate's whens may name its inputs only, because OpenSTA
does not read GCLK as a state, and then a CLK-high group holds two events of one edge that differ
in the latch's stored value. Each group books the event of the state whose stored value its data
input gives (the settled event), and the two flips of the latch at the CLK fall are booked as
follows.

The CLK fall that flips the latch to 1 with GCLK held low is booked on the CLK fall group of its
when, ENA or SE high. The settled event of that group is the enabled fall, which is GCLK's fall arc,
so OpenSTA charges the group at every enabled fall too, and GCLK's fall table holds the enabled fall
less the flip of its own when. That table is negative at every entry (-0.29 to -0.09 fJ at
tt_0p70v_25c), as production libraries write where the booking gives it and as the gated CLK rise
already is. For the clock gate alone this departs from clock-pin hidden power conditioned on a held
output, because OpenSTA 3.1 cannot evaluate a GCLK when on CLK (design review R2). A flip booked on
a clock group is read at its longest window, because GCLK's fall table is the difference of two
energies several times its own size. The tt_0p70v_25c flip at 40 ps read 1.2795 fJ at its closing
window and 1.2874 fJ at its longest, 0.6 % of the flip, and read at its closing window it left
GCLK's fall table at 40 ps and 5.76 fF 2.98 % off its second simulation, whose bound is 1 %.

The CLK fall that flips the latch to 0 as GCLK falls is charged the gated CLK fall of (!ENA * !SE)
and GCLK's fall table. Its excess over these is booked on the ENA or SE fall with CLK high that
armed it from a settled state. A GCLK fall group split by a when on ENA and SE is no place for it,
because OpenSTA 3.1 weighs an output arc's groups by the output function's Boolean difference rather
than by their whens (Design Review of the Egwatt Architecture, R14). The excess follows the slew of
the clock fall, not that of the arming edge, so every entry of the arming table holds it at one
clock slew, the slew of the index whose excess differs least, at worst, from the excesses at all
slews of the index. The disabling cycle is then charged the excess at that slew instead of at the
slew of its own clock fall, an error bounded by that worst difference. A table that an excess would
make negative where its own event is not stops the characterisation. The booking of the clock gate
is given below.

==================================  ====================================================================
Group                               Booked energy
==================================  ====================================================================
GCLK rise, related CLK              CLK rise with the gate enabled (slew x load)
GCLK fall, related CLK              CLK fall with the gate enabled and the latch held at 1 (slew x load),
                                    less the CLK fall of its when that flips the latch to 1 (slew)
CLK rise and fall, (!ENA * !SE)     the gated clock edges
CLK rise, other whens               scalar 0, the edge is GCLK's rise arc
CLK fall, other whens               the CLK fall that flips the latch to 1 with GCLK held low
ENA and SE edges with CLK low       the edge itself, the latch following its data input
ENA fall (!SE * CLK), SE fall       the edge with the latch at 1, plus the excess at the clock slew: the
(!ENA * CLK)                        CLK fall that flips the latch to 0 as GCLK falls, less the gated
                                    CLK fall and GCLK's fall table
ENA and SE edges, other CLK-high    the edge itself, with the latch at its settled value
whens
==================================  ====================================================================

The events that decide the booking are given below in fJ at 20 ps and 0.72 fF, with the written
tables at the same point, from the models of the run named in the accuracy report. The flip to 1
and the enabled fall are those of the state with ENA and SE high, the slowest settled state of
GCLK's fall at both corners.

===========================================================  ============  =============
Event or table                                               tt_0p70v_25c  ss_0p63v_125c
===========================================================  ============  =============
CLK rise, gate closed (returns charge to VDD)                -0.2921       -0.2174
CLK fall, gate closed                                        0.6237        0.4822
CLK rise, gate enabled (GCLK rise, after the load's C V^2)   0.0459        0.0543
CLK fall, gate enabled, latch held at 1                      1.0011        0.7843
CLK fall that flips the latch to 1, GCLK held low            1.2919        1.0136
CLK fall that flips the latch to 0 as GCLK falls             1.4763        1.1512
ENA rise with CLK high, latch at 0                           0.0763        0.0604
ENA fall with CLK high, latch at 1                           0.3836        0.2964
Written GCLK fall                                            -0.2908       -0.2294
Written ENA fall (!SE * CLK)                                 1.5458        1.2182
Clock slew of the excess (ps)                                160           160
Excess over the index, least and greatest                    1.139, 1.210  0.896, 0.972
===========================================================  ============  =============

The booking is exact at every pair of slews for the gated clock cycle, the cycle that enables the
gate and the enabled cycle of the state that gives GCLK's tables. An enabled fall under another
enabling when is charged the flip of its own when where the table's state takes back its own, and
the three flips differ by under 0.001 fJ at 20 ps at both corners. The cycle that disables the gate
is charged the excess at the clock slew of the table, within 0.048 fJ at tt_0p70v_25c and 0.050 fJ
at ss_0p63v_125c of its excess at any clock slew of the index. With a sharp clock, 5 to 80 ps, it is
charged up to 0.024 fJ (tt_0p70v_25c) and 0.026 fJ (ss_0p63v_125c) high, under 2 % of the cycle. The
own checks run both armed cycles at equal and unequal slews and the enabled cycles at several slews
and loads (section 7). The booking is not exact for an ENA or SE edge that undoes an earlier one
within the same CLK-high phase. An ENA glitch of 1, 0, 1 while CLK is high with the latch at 1 is
charged its ENA fall with the excess and its ENA rise, 1.6221 fJ at tt_0p70v_25c and 20 ps (1.2787
fJ at ss_0p63v_125c), against 0.4107 fJ (0.3261 fJ) drawn by its two edges, each measured on its own
by the event bench at the corner's step (a probe run beside the models of the run named in the
accuracy report). ``bin/egwatt events ICGx1_ASAP7_75t_R`` lists these events, and the model keeps
them as ``unbooked``.

The flop's master input stage holds a node between NM2 and NM3 of the kit netlist (N_M2_d, N_M3_s)
that is isolated while CLK is high. With D low since before the clock rise it floats near VDD
(0.682 V at tt_0p70v_25c). D high at any time in the CLK-high phase pulls it to ground, and the next
CLK fall recharges it from VDD. The state writer moves D at most once after the clock edge, and each
CLK fall group holds the node as that state's writer leaves it. A held data edge with the clock past
its storing edge is a returning edge where the data pins have then visited levels since that edge
which the state writer of the state it reaches never applies. For DFFHQNx1 these are the D fall
under (CLK * QN) and the D rise under (CLK * !QN). The two edges that can follow a returning edge,
the CLK fall and the data edge back, are events of their own, each simulated from the writer's state
before the returning edge with that edge made in the writer as a fifth phase. After the D fall under
(CLK * QN) the CLK fall draws E_a more than its group, the recharge, and the D rise, with the node
already at ground, draws E_b less than its group.

A table of the returning edge cannot tell the first such edge of a CLK-high phase from a later one,
nor which edge comes next. With x booked on it, one rise and fall before the CLK fall is charged
x - E_a off, and a rise, fall and rise x + E_b off, while the single edges of both are exact. Their
difference E_a + E_b does not depend on x, so under any booking of the returning edge the worse of
the two errs by at least (E_a + E_b) / 2. The returning edge therefore books x = (E_a - E_b) / 2:
half the excess of the CLK fall over its own group, at one clock slew chosen as for the clock gate
above, and less half the saving of the data edge back against its own group, at the table's slew.
The two cases then err by about (E_a + E_b) / 2 in opposite senses, and two rises and falls come
out nearly exact. Every term of the group is read at its longest window, each edge after the
returning edge against a twin of its own group's event from the writer's state, because each excess
is the difference of two energies several times its size whose tails beyond the window rule differ.
Read by the rule at ff_0p77v_0c and 160 ps, the CLK fall after the D fall left 0.0076 fJ beyond its
closing window and the CLK fall from the writer's state -0.0003 fJ, a tenth of E_a, and the tail of
the D rise under (CLK * !QN) beyond its window was 2.2 to 3.2 % of its table (own checks of the
development tree at commit e39faf9). The flop is booked as shown below.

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
Returning data edge (D fall    D ``fall_power``,                (CLK * QN),      input slew, plus half
with CLK high and QN high, D   ``rise_power``                   (CLK * !QN)      the excess of the
rise with CLK high and QN                                                        CLK fall after it at
low)                                                                             the clock slew, less
                                                                                 half the saving of
                                                                                 the D edge back
=============================  ===============================  ===============  ====================

The returning D fall of DFFHQNx1 is given below in fJ at 0.72 fF, over the slews of the index, from
the models of the five-corner run named in the accuracy report. E_a is the CLK fall's excess at each
clock slew of the index and at the clock slew, and E_b the D rise's saving at each slew of the
index. After the D rise under (CLK * !QN) the CLK fall's excess is under 0.0004 fJ at every corner,
because D is high at that clock rise and the node is at ground in both states, and the D fall after
it draws 0.008 to 0.021 fJ less than its group, so that the D rise table under (CLK * !QN) adds
-0.004 to -0.010 fJ to its own event.

==============  ======  ==============  ======  ==============  ==============  ==============
Corner          Clock   E_a over the    E_a     E_b over the    D fall          Written D fall
                slew    index           (clock  index           (CLK * QN)      (CLK * QN)
                (ps)                    slew)
==============  ======  ==============  ======  ==============  ==============  ==============
tt_0p70v_25c    80      0.073 to 0.076  0.0745  0.041 to 0.044  0.085 to 0.086  0.100 to 0.102
ss_0p63v_125c   80      0.062 to 0.064  0.0628  0.034           0.065 to 0.069  0.080 to 0.083
ss_0p567v_125c  80      0.050 to 0.052  0.0507  0.028           0.051 to 0.054  0.063 to 0.066
ss_0p63v_100c   80      0.061 to 0.064  0.0623  0.034 to 0.035  0.064 to 0.067  0.078 to 0.081
ff_0p77v_0c     80      0.089 to 0.091  0.0900  0.049 to 0.052  0.118 to 0.119  0.137 to 0.139
==============  ======  ==============  ======  ==============  ==============  ==============

The own checks run one to four D edges of one CLK-high phase from both states, each sequence in one
ngspice run of all its edges from the writer's state (section 7). From (CLK * !D * QN) they give the
errors below, in % of the run: the rise and fall at the 13 slew points of the data-glitch check,
the others at 28.3 ps, and the worst row in fJ (own checks of the five-corner run named in the
accuracy report).

==============  ========  ===============  ==========  =============  ==========
Corner          One edge  Rise and fall    Rise, fall  Two rises and  Worst (fJ)
                                           and rise    falls
==============  ========  ===============  ==========  =============  ==========
tt_0p70v_25c    +0.20     -6.42 to -7.05   +6.57       +0.48          +0.0605
ss_0p63v_125c   +0.15     -6.37 to -6.90   +6.83       +0.68          +0.0498
ss_0p567v_125c  +0.12     -6.36 to -7.04   +6.84       +0.72          +0.0401
ss_0p63v_100c   +0.18     -6.44 to -7.05   +6.87       +0.69          +0.0499
ff_0p77v_0c     +0.17     -5.54 to -6.76   +6.16       +0.37          +0.0719
==============  ========  ===============  ==========  =============  ==========

The rise and fall and the rise, fall and rise miss the own bound at every corner and the
specification's allowance at tt_0p70v_25c and ff_0p77v_0c (section 7), and each miss stands on
``signoff/pending`` with its figures. At 28.3 ps these two sequences differ by 0.116 fJ at
tt_0p70v_25c and 0.138 fJ at ff_0p77v_0c, more than twice the allowance of 0.05 fJ, so no booking of
the returning edge alone meets it there. The other sequences from (CLK * !D * QN) and every
sequence from (CLK * D * !QN) are charged within 1.8 %.

The booking is also not exact for a D fall that the flop's own QN fall drives, as in the
divide-by-2 of section 11, where D was high at the clock rise. Taken as a fall under (CLK * QN), it
is charged the part of the excess that the CLK fall group of (!D * !QN) already holds.

A held event is simulated at the first load of the header (0.72 fF) on the output, which does not
move, and an output table that takes one back reads it there at every load. Its energy is the VDD
energy over the window less the leakage of the state before the input's 50 % point and of the state
after it, as for an arc.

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
             no load, once per cell and corner, and a       record and written as ``.ic`` and
             fifth phase with a returning data edge         ``.nodeset`` files
leakage      the state's node voltages as ``.nodeset``,     power from every source at a DC
             then a DC operating point                      operating point, outputs checked against
                                                            the state
capacitance  input rise and fall with the outputs held, in  input charge over the swing, greatest
             the held events of the event table whose       over the states, rise and fall apart
             edge and its return both hold the outputs
===========  =============================================  =========================================

The input driver is a straight ramp from 0 to 100 % in slew / 0.8. Delay is measured between the
50 % points and slew between the 10 % and 90 % points, with ``slew_derate_from_library`` 1. The event
bench starts from an operating point that holds the node voltages of the stored state, written by a
short transient at no load (four phases of 200 ps, then 300 ps to settle, ``.ic``), so that the
output is settled into any load before the edge and the cell's slowly settling internal nodes lie
where a clocked cell leaves them, not at their DC levels (section 11). Its input sources are those
of the state writer at the state's levels, with the edge pin's ramp in place of its level, so one
deck template serves every cell. Each output is checked at the opening of the window and at the end
of the run, and the largest excursion of a held output is kept in the model. One bench holds the
points of one event at one step.

An output edge that several states reach (ICGx1's GCLK rise from three, its fall from four) is
first run at the four corners of the grid from each state. The slowest state by its summed delays
gives the delay and slew tables, and the slowest of the settled states, whose stored value their
data input gives, gives the energy table, because OpenSTA charges the output's table for every
enabled edge of a running gate. Both run on the whole grid. For ICGx1 the fall is timed from the
state with ENA and SE low, where the latch flips to 0 as GCLK falls, 0.53 ps a corner slower at
tt_0p70v_25c and 0.67 ps at ss_0p63v_125c than the settled states, and the three rising states
differ by less than 0.001 ps. The capacitance bench uses a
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

The second method of the leakage check holds each state for 32 us at a 10 ns maximum step, after the
same state writer. Averages are taken over the second half of holds of 1, 2, 4, 8, 16 and 32 us. A
state is settled from the first length whose average, and every later one, lies within 0.5 % of the
32 us average, which is the value compared. The hold starts from the node file of the state writer
and pauses just past 32 us to be judged. When a state is not settled at 16 us, the same run resumes
to 128 us, and a state not settled at 64 us then is an error that names the state. A hold of 0.5 to
1 us would be too short at 25 C, because slow internal nodes keep the average flat for a while and
then move it (one DFFHQNx1 state read 135.8 pW up to 1 us and 146.7 pW after 2 us).

7. Own Checks
=============

The own checks run on the merged library of each sample corner. Each fails ``make check`` when
missed, except a listed check that stands on ``signoff/pending``. Their bounds are given below.

======================================  ==================  ======================================
Check                                   Bound               Points
======================================  ==================  ======================================
delay and slew against direct runs      5 % or 2 ps         geometric middles of the first, middle
                                                            and last interval of each axis, 9 a
                                                            table
energy against direct runs              5 % or 0.01 fJ      the same points, rise and fall apart,
                                                            each term of an output table run on
                                                            its own
held energy against direct runs         5 % or 0.01 fJ      geometric middles of the first, middle
                                                            and last slew interval of every held
                                                            table, rise and fall apart, each term
                                                            of a booked sum run on its own, an
                                                            excess term at its clock slew
armed cycles against direct runs        5 % or 0.01 fJ      every armed flip with each edge that
                                                            arms it from a settled state: both
                                                            edges at the same three slews, and
                                                            the arming and clock slews (250, 20),
                                                            (20, 250), (7, 110), (110, 7), (320,
                                                            20), (20, 320), (5, 20) and (20, 5)
                                                            ps, the two edges in one run, against
                                                            the groups that charge them; a flip
                                                            that switches the output also at the
                                                            middle slew and load check points
data glitches against direct runs       5 % or 0.01 fJ,     every flop state with the clock past its
                                        and the             storing edge whose data pins give its
                                        allowance, 5 % or   stored value: a data edge, its return
                                        0.05 fJ; each       and the clock edge, the data and clock
                                        sequence listed     slews as for the armed cycles, and the
                                                            two data edges at (250, 20) and (20,
                                                            250) ps with the clock at the middle
                                                            check slew, in one run, against the
                                                            groups that charge them
repeated data glitches                  5 % or 0.01 fJ,     each data glitch with a third data
                                        and the             edge before the clock edge, and with a
                                        allowance; each     second glitch, and the first data edge
                                        sequence listed     alone before the clock edge, at the
                                                            middle check slew, in one run
enabled cycles against direct runs      5 % or 0.01 fJ      every clock rise and fall that both
                                                            switch the output: both edges at the
                                                            geometric middles of the first,
                                                            middle and last slew interval with
                                                            the first load check point, the rise
                                                            and fall slews (20, 250) and (250,
                                                            20) ps, and the middle slew and load
                                                            check points, in one run, against the
                                                            CLK groups and the output's tables
second simulation energy                1 % or 0.001 fJ     grid points (40 ps, 5.76 fF) and
                                                            (320 ps, 46.08 fF), both edges, each
                                                            term of the table at half the point's
                                                            step, longest window
second simulation held energy           1 % or 0.001 fJ     40 ps in the first held table of each
                                                            pin's rise and fall and in every table
                                                            with an excess term, at half the step,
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
                                                            input pin, booked rise plus fall at
                                                            20 ps, and for each clock-gate CLK
                                                            state whose edges switch GCLK, with
                                                            the GCLK tables at 0.72 fF
charged per state, leakage              1 %                 every when-state
timed path                              10 %                DFFHQNx1 to DFFHQNx1 through a wire
                                                            capacitor, both QN edges. ICGx1 to
                                                            DFFHQNx1: the GCLK rise at the flop
                                                            at both launches and its QN for both
                                                            edges, from the clock port
======================================  ==================  ======================================

The charged-per-state check runs OpenSTA's ``report_power`` on one instance of the cell, with one
state held in each run. The block is written from the cell definition with every signal pin at a
port. The toggled input makes one rise and one fall every 1000 ps with a 20 ps input transition, and
every output drives 0.72 fF, the load of the held tables. OpenSTA charges the mean of a group's rise
and fall, so the internal power times the period must equal the group's booked rise plus fall in the
model, each the sum of its terms at 20 ps. An edge that switches an output counts 0. A clock gate's
CLK group with ENA or SE high writes its fall only, the flip with GCLK held; its run toggles GCLK,
and the instance's internal power must equal that fall and GCLK's rise and fall tables at 20 ps and
0.72 fF. A leakage run holds every pin and compares the reported leakage with the measured leakage
of that state. The clock pin is driven by a propagated 1 GHz clock, because OpenSTA reads the tables
of an ideal clock at 0 ps. Any other toggled input is driven by ``set_power_activity -activity 2``
against a virtual clock of the same period. Inputs are held by ``set_power_activity -input_ports``
at activity 0, because the power engine ignores ``set_case_analysis`` and ``set_logic_zero``. Every
output carries its own pin activity: held at the when's level, or at the mean of its levels in the
two booked events where the when does not name it, and toggled at activity 2 and duty 0.5 where both
edges switch it. Without it a flop's QN would take the duty of its D input, and the clock gate's
GCLK would take OpenSTA's clock-gate rule. Each run prints every pin's activity and duty and every
output's load as OpenSTA sees them, and a run whose activities, toggled slew, loads, switching power
or report lines differ from the request is an error. A rise and fall exchanged within one group is
left to the bookkeeping and second-simulation checks.

With GCLK left to the clock-gate rule, OpenSTA reads a leakage when that names GCLK by GCLK's duty
P(CLK) x P(ENA). It then charges the test-mode state (CLK high, ENA low, SE high, GCLK high) the
leakage of its GCLK-low state, 231.06 against 249.41 pW at tt_0p70v_25c, and in a running design
weighs a CLK-high state and its armed twin as independent. A probe in ``tests/charged.test`` runs
these states without the pin activity and asserts the misreading. The leakage whens keep GCLK,
because with GCLK's activity given, by a VCD or ``set_power_activity -pins``, every state is charged
right. Weighted as OpenSTA weighs them, the state leakages of the tt_0p70v_25c model of the run
named in the accuracy report give the cell's leakage 2 % low with ENA held high and no annotation,
and 4 % low in test mode.

The armed-cycle check runs, for every armed flip and each ENA or SE edge with CLK high that arms it
from a settled state, the arming edge and, the arming edge's longest window later, the CLK fall
that flips the latch, in one transient from the state writer's node voltages. Each edge has its own
slew and the flip is read to the end of its own longest window. The VDD energy less the leakage of
the three states is compared with what the written groups charge for the two edges: the arming
group at the arming slew, and the CLK fall group of the flip and GCLK's fall table, where GCLK
falls, at the clock slew. The enabled-cycle check runs a clock gate's CLK rise and fall in each
enabling state the same way, against the CLK groups and GCLK's rise and fall tables, because GCLK's
fall table takes back the flip that the CLK fall group holds. The unequal pairs are kept as rows of
``cycle_slew_pairs`` and ``enabled_slew_pairs`` in ``tcl/egwatt/check.tcl``, and the report of each
check lists every row.

The data-glitch check runs each glitch the same way, every edge a longest window of the one before
later, so that the CLK fall meets the input-stage node as the glitch left it. With the
repeated-glitch check it runs one to four data edges of one clock phase from both states. Each
sequence is judged on its own, against the own bound and, as a second result, against the
specification's energy allowance, and the report gives both verdicts for each row. The glitches
are not booked exactly (section 3), so a sequence may miss either only where ``signoff/pending``
holds a row ``own:CELL/CORNER/SEQUENCE`` for it, or ``own:CELL/CORNER/SEQUENCE_allowance`` for the
allowance (for example ``three_d_rise_clk1_d0_qn1_allowance``), and a row whose sequence passes
fails it too.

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
stored value, named through QN). For ICGx1 there are twelve: four with CLK low, where the latch
follows ENA + SE, and eight with CLK high, where the stored value is named through GCLK. A CLK-high
state whose stored value differs from ENA + SE is held only until the next CLK fall, and its
leakage is written as any other. Each ``leakage_power`` group carries its when string and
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
Egwatt for DFFHQNx1 at tt_0p70v_25c and a 20 ps input slew, in fJ, Egwatt's from the model of the
run named in the accuracy report.

=====================  ========  ========  ========  =========  ========
Event                  Kit VDD   Kit VSS   2 x VDD   VDD + VSS  Egwatt
=====================  ========  ========  ========  =========  ========
CLK fall, (D * !QN)    0.3467    0.2411    0.6934    0.5877     0.7219
D rise, (CLK * !QN)    -0.0410   0.0709    -0.0821   0.0298     -0.0837
D fall, (CLK * !QN)    0.0450    -0.0666   0.0901    -0.0216    0.1008
QN rise, 5.76 fF       0.5079    0.6189    1.0159    1.1268     1.0053
=====================  ========  ========  ========  =========  ========

Against the summed groups the two D edges lie 381 and 567 % away with the opposite sign, and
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

Since the event benches start from the state writer's node voltages (section 4), the run named in
the accuracy report gives medians of 1.3 % (arc energy), 4.0 % (held energy) and 27.0 % (leakage)
for DFFHQNx1 at tt_0p70v_25c. The summed groups were not compared again. Egwatt's D fall under
(CLK * QN) also holds half the excess of the CLK fall after it less half the saving of the D rise
after it (section 3), which the kit's D fall with CLK high does not, and lies 13.0 to 13.7 % above
the kit's entries in that run.

A median finds a wrong booking or a factor of 2 across a verdict. It does not find one exchanged
table. With the D tables at CLK low exchanged, the held median moves only from 1.5 to 3.7 %.

10.2 Clock Gate Cycles
----------------------

The clock gate is compared event by event, as the flop is. Each library charges an event the groups
on the edge's pin whose when the state before the edge meets and, for an arc event, the GCLK group
related to CLK whose when it meets. The kit's whens name GCLK, and Egwatt's name the inputs only.
The two libraries book some events in different places, so those events are compared within cycles,
each library's charge summed over the cycle. An arming cycle is an ENA or SE edge with CLK high from
a settled state into an armed one, followed by the CLK fall that flips the latch. Egwatt books the
flip to 1 on the CLK fall group of its when and the excess of the flip to 0 on the arming edge, and
the kit books the flip on a CLK fall group of GCLK-low states or on the GCLK fall group of (!ENA *
!SE). A clock cycle is a CLK rise that switches GCLK followed by the CLK fall that switches it back,
because the kit writes the CLK rise and the GCLK rise as 0 and books the cycle on the GCLK fall.
Every other event from a settled state is compared alone and must be booked in the same places by
both libraries. The nine events from an armed state outside these cycles are not compared: the eight
unbooked events of section 3 and the CLK fall that flips the latch after both ENA and SE rose while
CLK was high, which its own CLK fall group books. An arming cycle is compared at the first load,
with the held energies, and a clock cycle with the arc energies at every written slew and load. The
compared items of ICGx1 and their errors at tt_0p70v_25c (report
``kit_median_tt_0p70v_25c_ICGx1_ASAP7_75t_R.txt`` of the run named in the accuracy report) are given
below.

=========================================================  ======  ============  ========  ======
Compared as                                                Items   Verdict       Median    Worst
=========================================================  ======  ============  ========  ======
alone: data edges with CLK low, gated CLK rise and fall,   14      held energy   0.3 to    6113 %
data edges with CLK high that keep the latch settled                             345 %
enabling cycle, ENA or SE rise with CLK high, CLK fall     2       held energy   2.2 %     3.4 %
disabling cycle, ENA or SE fall with CLK high, CLK fall    2       held energy   2.0 %     6.5 %
enabled clock cycle, CLK rise and fall, ENA + SE = 1       3       arc energy    1.7 %     15.1 %
=========================================================  ======  ============  ========  ======

The medians of ICGx1 against the kit are 1.7 % for arc energy (147 entries), 3.0 % for held energy
(126) and 26.3 % for leakage (12). The items with errors of 46 % and more are the four ENA edges
with SE high, which Egwatt writes under 0.001 fJ, so a small difference is a large share.

10.3 Leakage Offset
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

The block power check clocks its blocks at 1 GHz (20 ps clock ramps) at both sample corners. Two
blocks hold one DFFHQNx1 with 1 fF of wire on QN: a held flop, whose D is held high, and a
divide-by-2, whose QN drives its own D. The clock-gated block has ICGx1 drive the clock pins of
three DFFHQNx1 through 2 fF of wire on GCLK, with D held high. Each ngspice run starts every
instance from its state writer's node voltages, clocks one settling period and ten measured
periods, and then stops the clock low for 2 ns. The dynamic power is the mean VDD power over the
ten periods less the mean over the stopped span. OpenSTA's internal plus switching power of the
instances must lie within 10 % of it.

OpenSTA charges 0.5 C V\ :sup:`2` a transition to the instance whose output drives a net. Here that
is the QN net with its wire and, in the divider, the D pin, or the GCLK net with its wire and three
clock pins, booked to the clock gate. The clock and held data nets are driven by ports, which no
instance pays for. In the ngspice run VDD pays for the same nets through their drivers, and the
clock pin's input charge is paid by the ideal clock source, which is not VDD. OpenSTA's activity
propagation starts at ports, so the divider's loop nets get a global activity of one transition a
period at duty 0.5, and the activities that OpenSTA reports are checked against the request.

The clock-gated block runs in three held conditions: ENA high with SE low, ENA and SE low, and test
mode with ENA low and SE high. OpenSTA 3.1 gives GCLK the activity of CLK times the duty of ENA and
never reads SE. With ENA held low that rule gives GCLK no activity, and the flops' clock pins behind
the gate then keep the clock's own activity (at an ENA duty of 0.01 they take the propagated 2e7
transitions a second). With ENA low OpenSTA therefore charges the flops as clocked, and in test mode
it charges the gate's CLK fall group under (!ENA * SE) at every clock fall, while GCLK's arcs, whose
fall takes that group's flip back, and the GCLK net are charged nothing. Both cases are run on
OpenSTA's own activities and stand on ``signoff/pending`` with their measured error. Each is run
again with GCLK's activity set on the gate's pin by ``set_power_activity -pins`` (activity 0 with
ENA low, one rise and one fall a period in test mode), as a VCD or SAIF file of the block would give
it, and that run must pass.

The figures of the runs named in the accuracy report are given below, in uW. The visited weighting
charges the same library tables by the states that each block really passes through. A listed
case whose visited weighting misses, or that passes, fails the check.

==========================  ========  =======  ========  ==========  ========  ===========
Block, corner               ngspice   OpenSTA  Error     Visited     Visited   Verdict
                            dynamic                      weighting   error
==========================  ========  =======  ========  ==========  ========  ===========
held, ss_0p63v              0.9247    0.9516   +2.9 %    0.9516      +2.9 %    pass
divide-by-2, ss             1.9371    2.1290   +9.9 %    1.9290      -0.4 %    pass
gated, ENA high, ss         4.9246    5.0061   +1.7 %    5.0061      +1.7 %    pass
gated, ENA low, ss          0.2633    3.0893   +1073 %   0.2649      +0.6 %    listed miss
gated, ENA low, GCLK given  0.2633    0.2649   +0.6 %    0.2649      +0.6 %    pass
gated, test mode, ss        4.9246    3.8383   -22.1 %   5.0060      +1.7 %    listed miss
gated, test, GCLK given     4.9246    5.0060   +1.7 %    5.0060      +1.7 %    pass
gated, ENA toggled, ss      3.2442    4.2782   +31.9 %   3.2748      +0.9 %    listed miss
gated, toggled, GCLK given  3.2442    3.2801   +1.1 %    3.2748      +0.9 %    pass
held, tt_0p70v              1.1699    1.2005   +2.6 %    1.2005      +2.6 %    pass
divide-by-2, tt             2.4326    2.6739   +9.9 %    2.4183      -0.6 %    pass
gated, ENA high, tt         6.2305    6.3248   +1.5 %    6.3248      +1.5 %    pass
gated, ENA low, tt          0.3293    3.9076   +1087 %   0.3316      +0.7 %    listed miss
gated, ENA low, GCLK given  0.3293    0.3316   +0.7 %    0.3316      +0.7 %    pass
gated, test mode, tt        6.2305    4.8677   -21.9 %   6.3246      +1.5 %    listed miss
gated, test, GCLK given     6.2305    6.3246   +1.5 %    6.3246      +1.5 %    pass
gated, ENA toggled, tt      4.1039    5.4067   +31.7 %   4.1392      +0.9 %    listed miss
gated, toggled, GCLK given  4.1039    4.1485   +1.1 %    4.1392      +0.9 %    pass
==========================  ========  =======  ========  ==========  ========  ===========

The divider lies near the bound because OpenSTA weighs the when-states of a pin as independent,
while in the divider D always equals QN. Every clock rise switches QN (its energy is on the arc),
every clock fall has D unequal to the stored value, and every D edge comes with CLK high. OpenSTA
instead puts a quarter of the clock edges in each (D, QN) group and half of the D edges at CLK low,
where they cost 0.26 to 0.51 fJ at 20 ps against -0.09 to +0.10 fJ with CLK high. It also charges a
quarter of the D falls the part of the excess that the D fall under (CLK * QN) holds (section 3),
0.0155 fJ at tt_0p70v_25c. OpenSTA's figure rises by 0.125 uW for each fJ booked on that group at
1 GHz, so that part adds 0.0019 uW (0.08 %). Weighted by the visited states, the same tables lie
within 0.6 % of ngspice.

A fourth condition toggles ENA 150 ps after each clock rise with SE low, so that ENA rises and falls
while CLK is high and GCLK pulses in every other period. OpenSTA's clock-gate rule gives GCLK the
density of CLK times P(ENA) plus that of ENA times P(CLK), 1.5 transitions a period where the circuit
makes one, and charges GCLK's arcs, the GCLK net and the flops' clock pins 1.5 times. The case
stands on ``signoff/pending`` at 31.9 % high. With GCLK's activity set on the pin (one rise and one
fall every two periods at duty 0.25; the circuit's GCLK is high 0.249 of the time at tt_0p70v_25c
and 0.248 at ss_0p63v_125c), OpenSTA lies within 1.11 %. The toggled gate does not settle within
the 1.25 ns quiet span (2.4 nW from 1.25 to 2.25 ns after the last clock fall at tt_0p70v_25c,
against 0.22 nW of leakage), so its stopped span is not compared with the library, and the error
this leaves in the dynamic figure is about 0.04 %.

Test mode is 22 % low rather than the 84 % that the Egwatt Design Review (R13) estimated with
the kit's library, because the flops' clock pins keep the clock's activity in OpenSTA and the gate's
CLK fall group is charged. Only the gate's GCLK arcs and the GCLK net are lost.

Every event bench starts from the state writer's node voltages (section 4). Before that rule the
events started from the DC state, and the held flop read 4.0 to 4.4 % high, the divider 10.3 %,
and the gated clock with ENA low 12.6 % (tt_0p70v_25c) in the visited weighting. Nodes held only by
off transistors take microseconds to reach their DC levels. At tt_0p70v_25c the ICGx1 CLK rise with
the gate closed costs -0.261 fJ from the DC state and -0.293 fJ in every period of a clock of 50 MHz
to 2 GHz (a transient of the gate alone with ENA and SE low, clocked for five periods at half
periods of 250 ps to 10 ns), and -0.292 fJ from the state writer's node voltages.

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
into ``build/runs/CELL/CORNER/states``. The leakage operating points and the capacitance bench are
seeded by the ``.nodeset`` file, the event benches, the armed cycles and the long holds start from
the ``.ic`` file, and the block study and the timed paths seed every instance from its ``.nodeset``
file. A point already measured in the same process at the same step is not run again. The halving
test's fine point is the next halving's coarse point, the point of the chosen step is a grid point,
and the probe of a coordinate that joins an axis is a point of the new row or column.

Each process writes its work to ``build/cost/CORNER/CELL.PROCESS.dict``: for every kind of bench,
the ngspice time points of every point as the run reports them, including points voided by an abort,
and the least time points of the points that succeeded. The least work of a point is what its own
rule needs (Egwatt Design Review, R10), worked out from the rule and not read from the run: the time
that the rule needs in whole maximum steps of the step asked for. That time is 1.5 times the closing
window for an event point, since the rule knows that a window has closed only there (the longest
window itself for an arc or a flip read there), the longest window at half the point's step for the
second simulation, the end of the flip's longest window for an armed cycle, the last length its
settle rule judges for a leakage hold, and the fixed stop for the state writer and the capacitance
bench. A point run again on the retry ladder at a smaller step is counted against the step asked
for. A run always takes a few more points than the least, after each breakpoint of its sources. A
bench read by two processes, such as a state writer, is counted once. ``make bench`` compares every
kind with its least work, within 1.2 times, and writes the report of ``reports/cost.md``.