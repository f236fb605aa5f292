=========================
Egwatt Design Review
=========================

1. Findings
===========

The table below holds the review findings R1 to R13 and the cases C1 to C5 of the second review,
with the fix in the design and the test or run that covers each.
A row whose covering part is not built yet keeps its item on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Row
     - Severity
     - Finding and fix
     - Covered by
   * - R1
     - high
     - A flop clock fall with D different from Q was booked nowhere. The clock pin is booked by
       edge, with fall_power in every (next state, Q) combination.
     - The event table gives the clock pin a fall group in every (D, QN) state, and the fall with
       D unequal to the stored value is a held event (``events-flop-2`` in ``tests/events.test``).
       Its tables are characterised at both sample corners and pass the held bookkeeping,
       off-grid and second-simulation checks in ``make check``. The divide-by-2 case of the 1 GHz
       block power check (``bin/egwatt block``) clocks that fall on every cycle.
   * - R2
     - high
     - OpenSTA misreads a clock-pin when that names GCLK or IQ. Clock-pin whens name input pins
       only, flop whens name QN or Q, and the ICG's IQ-dependent fall energy goes to GCLK's fall arc.
     - Whens of DFFHQNx1 name CLK, D and QN only, and whens of the clock gate name its inputs only
       (``events-flop-1``, ``events-flop-3`` and ``events-gate-1`` in ``tests/events.test``). The
       charged-per-state check in ``make check`` holds one DFFHQNx1 in OpenSTA in each held-event
       and leakage state at both sample corners and compares the charge within 1 %.
   * - R3
     - high
     - A constraint search read its fail side as a failed measure. Pass or fail comes from a value
       that always exists, both bracket ends are simulated first, and a void value voids its table.
     - Not built yet: the constraint bench. Listed.
   * - R4
     - high
     - Leakage by a transient hold needed microseconds per state. Each state is reached by a short
       transient, its node voltages are written as ``.nodeset`` cards, and a DC operating point
       gives the leakage. A long hold of every state is the second method.
     - The own leakage check of every state against its long hold (5 % or 1 pW), in ``make check``.
   * - R5
     - medium
     - The energy window never closed on small events. The leakage of the state before the input's
       50 % point and of the state after it are taken off, and the window closes at 0.2 % or
       0.001 fJ, whichever is larger, with a counted cap that is an error.
     - Unit tests of the window rule on a synthetic trace with a leakage step (``tests/power.test``),
       and the bench bookkeeping check.
   * - R6
     - high
     - The solver settings did not converge and the energy moved with the step. The step is set by
       a halving test (0.005 fJ and 0.1 ps), a counted retry ladder handles aborts, the setting is
       recorded, and the same options go to the direct runs and to signoff.
     - The halving test at one point of each edge's tables in every characterisation. The smoke
       deck before a release is not built yet and is listed.
   * - R7
     - high
     - CI could not fit 60 minutes. Searches, leakage and block studies were cut to fit.
     - The wall time of ``make check`` on two workers is measured and reported in
       ``reports/accuracy.md``. Constraint searches are not built yet (see C4).
   * - R8
     - high
     - The block power check could not be decided at 1 MHz. The invariant is checked at 1 GHz.
     - Not built yet: the block studies. Listed.
   * - R9
     - medium
     - A 0.5 ps stop was coarser than signoff's disturbance test on small constraints. The search
       stops under min(0.5 ps, 0.1 \|v\|) with a 0.05 ps floor and confirms that the point 30 % short
       fails.
     - Not built yet: the constraint bench. Listed.
   * - C1
     - high
     - A setup written at the edge of capture failure lets clock-to-output delay grow without
       bound, and the off-grid check reads the same late sample. A constraint trial must also fail
       when the clock-to-output delay exceeds its relaxed-data value by more than 10 %, in the
       search and in the direct-run check alike.
     - Not built yet: the constraint bench. The rule is part of its description in
       ``doc/method.rst`` and the case is listed. A probe at TT (20 ps edges, 1.44 fF) showed the case:
       CLK to QN is 58.2 ps with relaxed data, 64.0 ps (+10 %) with D 10.0 ps before CLK, and capture
       fails below 8.0002 ps, where the delay passes 200 ps.
   * - C2
     - high
     - The ICG constraint search can accept a short pulse on GCLK, because the bench reads its
       output once. A trial that must stay gated fails when GCLK exceeds 10 % of the supply at any
       time in the CLK-high phase, and an enabled trial must give a full pulse.
     - Not built yet: the ICG benches. The rule is in ``doc/method.rst`` and the case is listed. A probe
       at TT showed the case in a band of about 0.0004 ps of ENA offset (34.62687 to 34.6273 ps before
       CLK), where GCLK is low 300 ps after the clock but peaked at up to 0.69 V for 134 ps.
   * - C3
     - high
     - Latch enable edges had no power booking, and a release ran no power check on latches. The
       event table gains rows for an enable edge that opens the latch with Q held, one that opens it
       with Q switching, and one that closes it, and ``make release`` runs every own check on every
       written cell and corner.
     - Not built yet: the latch benches and ``make release``. The rules are in ``doc/method.rst``
       and the case is listed. A probe of DHLx1 at TT with D and Q held at 0 gave 0.355 fJ for each CLK
       rise and 0.553 fJ for each CLK fall.
   * - C4
     - high
     - The budget allowed 5 trials a search where the method needs 8, and a converged step costs
       more than the budget assumed. The budget is rebuilt from measured trial times before the
       constraint benches are written, and the cost is cut in the search method, not in the locked
       sample.
     - The CI time of what is built is measured in ``reports/accuracy.md``. The constraint budget
       is listed until the constraint bench is built.
   * - C5
     - high
     - An allowance of 0.05 fJ lets an input-pin or output energy be wrong by a factor of 2, and a
       swap of rise and fall passes. The energy check uses 5 % or 0.01 fJ with rise and fall
       compared apart, and one grid point per edge is simulated a second time and compared within
       1 %, which catches a swapped edge and a factor of 2.
     - The own checks ``off-grid energy`` and ``second simulation energy`` in ``make check``. In the
       run of this issue, rise and fall of the DFFHQNx1 output differ by less than 5 % or 0.05 fJ at 3
       of 49 grid points at tt_0p70v_25c and 42 of 49 at ss_0p63v_125c, so a swap of the two tables
       would pass the old bound there. At the two points of the second simulation they differ by 4.9 to
       7.6 %, which the 1 % bound catches.
   * - R10
     - high
     - The cost bound could not be met as it was defined. The window rule knows that a window W has
       closed only after simulating to 1.5 W, so a bound of 1.2 times the work to the end of the
       closing window failed on every point (1.39 to 1.49 times at 1 ps), and the second simulation
       at half step to its longest window needed 13.6 times. The least work of a bench is now what
       its own rules need. Each point is simulated once to 1.5 times its closing window at the
       chosen step, the second simulation runs at half step to its longest window, and each hold
       runs to the length its settle rule needs.
     - The cost benchmark, ``make bench`` in ``make check`` (``tcl/egwatt/cost.tcl``,
       ``tests/cost.test``): every kind of bench of the sample at both sample corners within 1.2
       times its least work, counted in ngspice time points, in ``reports/cost.md``.
   * - R11
     - high
     - The kit medians compared different bookings. The kit puts about half of each rail's energy on
       VDD and half on VSS, so its VDD plus VSS sum counts input-pin charge that leaves through VSS.
       For DFFHQNx1 D edges with CLK high, Egwatt's VDD-only energies (about -0.08 and +0.09 fJ)
       would meet kit sums of +0.03 and -0.02 fJ (374 and 517 % apart), and a swap of the CLK-low D
       rise and fall tables would score better than the right ones. Twice the kit's VDD group
       reproduces the measured VDD-only energy of held clock edges within 0.2 %. Event energies are
       now compared like for like. For each event and state, each library's charge under its own
       booking is compared, with the kit's VDD rail energy taken as twice its VDD group and ICG
       cycles rebuilt from each library's own booking. The median bound stays at 40 %.
     - The kit median check at tt_0p70v_25c, and a hand calculation at one point in
       ``tests/kit.test``.
   * - R12
     - high (estimated)
     - The ICG's GCLK fall excess comes out negative. From the kit's TT tables, the CLK fall that
       flips the latch while GCLK holds low is about 0.83 fJ and the enabled GCLK fall at 0.72 fF
       about 0.55 fJ, so an excess booked on GCLK would be about -0.28 fJ and signoff's energy check
       of GCLK would fail. Both events are measured first and no table is negative. Where the excess
       is negative, the latch flip is booked on the ENA or SE edge that arms it (in their CLK-high
       groups) and the whole enabled fall on GCLK.
     - The clock-gate booking (``events-groups-2`` to ``events-groups-7`` in
       ``tests/events.test``), and at both sample corners the held bookkeeping, the armed-cycle
       check, the charged-per-state check and the clock-gated block cases of ``make check``, in the
       clean-clone run named in ``reports/accuracy.md``. The measured energies are in
       ``doc/method.rst`` section 3: the excess on GCLK would have been -0.283 fJ at tt_0p70v_25c.
       Signoff's energy check simulates an ENA or SE edge alone, so it reads the arming groups
       without the flip that they book; those two items stand on ``signoff/pending`` as ``tool:``
       rows (section 5, H7).
   * - R13
     - medium
     - OpenSTA ignores SE for the gated clock. With the kit's ICGx1 driving three DFFHQNx1 at 1 GHz,
       ENA low and SE high, the circuit clocks the flops, but OpenSTA 3.1 gives GCLK an activity of 0
       and reports 0.864 uW against 5.42 uW with ENA high (84 % low). Its clock-gate rule reads only
       the enable pin, so no booking can repair it. The clock-gated block check gains a case with
       ENA low and SE high, kept as a listed miss with its measured error, and the documentation
       states that test mode needs GCLK activity from a VCD or ``set_power_activity``.
     - The block cases ``gated_test_mode`` (on OpenSTA's own activities, listed on
       ``signoff/pending`` at -42.6 % at both sample corners) and ``gated_test_mode_gclk`` (GCLK's
       activity set on the gate's pin, +1.5 and +1.7 %) of ``bin/egwatt block`` in ``make check``,
       in the clean-clone run named in ``reports/accuracy.md``. The README states in section 5 how
       a user sets test-mode activity.

2. Review of the Design Changes
===============================

The first issue changed the design in the places listed below. One reviewer who had no part in the
changes read them with the code and ran small ngspice probes at TT, FF 0 C and ss_0p567v_125c.

=====  ===================================================================================
Item   Description
=====  ===================================================================================
N1     Netlist preparation raises resistors under 1 mOhm to 1 mOhm (``doc/method.rst``,
       section 2), because the kit's 1e-5 Ohm resistors moved the leakage of a held state by
       about 10 % with the solver and let one state settle in the wrong stored value.
N2     The arc bench starts from a DC operating point seeded with the stored state, written by a
       short no-load transient, because an output at 46 fF needs over 1 ns to settle after a
       write pulse.
N3     The energy window's base length grows with the load, and points whose window does not
       close are run again with all windows.
N4     The long hold lasts 32 us and is settled only where every later average lies within 0.5 %
       of the longest.
N5     Index points are added from probes at interval middles.
N6     The energy check bound is 0.01 fJ, with a second simulation of two grid points per edge at
       1 %.
=====  ===================================================================================

The reviewer's findings, with the fix made and the test that covers each, are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Row
     - Severity
     - Finding and fix
     - Covered by
   * - V1
     - high
     - The closing bound was applied to VDD energy less leakage, which for a rising output still
       holds the load's C V\ :sup:`2`, so up to 0.047 fJ an extension was accepted (a rise into
       46.08 fF at ss_0p567v_125c closed 2.2 % low). The rule now acts on the internal energy, and
       the second simulation also takes the largest slew and load.
     - ``window-internal-1`` and ``window-internal-2`` in ``tests/power.test``, and the second
       simulation check at (320 ps, 46.08 fF).
   * - V2
     - medium
     - A point whose window did not close went down the retry ladder, and a coarse point rescued on
       the first rung made the halving test compare a step with itself. A window still open after
       all extensions is now an error, and a step whose points needed the ladder is halved.
     - ``step-rescued-1`` in ``tests/power.test``.
   * - V3
     - medium
     - At ff_0p77v_0c one state's hold averages wander by about 0.5 % up to 32 us, so the hold does
       not settle, and the former rule could accept five moves of 0.45 % each. The rule now needs
       every later average within 0.5 % of the longest hold, and 0.5 % itself is not settled. A
       session with a state that is not settled at 32 us runs again with two more doublings (to
       128 us), and a state still unsettled then is an error.
     - ``hold-results-1`` to ``hold-results-3`` and ``hold-extended-1`` and ``-2`` in
       ``tests/leakage.test``, and a local run of the own checks at ff_0p77v_0c, where the extended
       hold settled and every state lay within 0.55 % of its operating point.
   * - V4
     - medium
     - Index probes lay only on the middle row and column and passed at exactly the check bound. They
       now lie on the first, middle and last row and column, must meet half the bound, and a miss in
       the last round is an error before any further run.
     - The characterisation of both sample corners (model field ``added``).
   * - V5
     - low
     - The second simulation used half the model's step and dropped the point's options, had no
       absolute floor and no leakage split. It now uses half the point's own step and options,
       0.001 fJ, and the split at the input's 50 % point.
     - The second simulation check in ``make check``.
   * - V6
     - low
     - The arc bench's state writer and leakage lookup were written for inputs CLK and D, so SDFHx1
       would fail only after simulations started. The arc and capacitance benches now take their
       stored states from the leakage bench's writer, which follows any flop's function, and
       ``characterize_power`` refuses a cell whose inputs are not CLK and D before any run, because
       the arc stimulus itself is still written for those two pins.
     - ``characterize-kind-1`` in ``tests/core.test``. The scan flop's arc stimulus is not built and
       stays listed.
   * - V7
     - low
     - The method document did not describe the floor, the hold, the index points and the second
       simulation, and signoff simulates the kit's netlist rather than the prepared one. The
       document now has those sections.
     - ``doc/method.rst``.

The reviewer found nothing wrong with N1 (KLU and the sparse solver agree within 0.3 % with the
floor at TT and FF 0 C, and a rise arc moves by under 0.001 %), N2 for DFFHQNx1, and the 10 ns
step of the hold. No bound was eased by the changes.

3. Review of the Hidden-Power Changes
=====================================

The hidden-power issue changed the design in the places listed below. One reviewer who had no part
in the changes read them with the code and the built libraries of both sample corners, and ran
ngspice probes of the event decks and a count of the clock gate's groups.

=====  ===================================================================================
Item   Description
=====  ===================================================================================
D1     One event bench for arc and held events, derived from the cell function. A held event
       is booked on its pin under the when of the state before the edge, the two edges of a
       pin in one state form one group, and an arc edge of a group is written as 0.
D2     Held events are simulated with the first header load (0.72 fF) on the held output, at
       the header slews, with index points added where linear lookup misses.
D3     A held event's window also closes where the supply current has settled into a slow
       subthreshold tail. An arc's window must converge.
D4     The second simulation of a settled held point reads its closing window, and the arc
       points of the second simulation are picked by slew and load, not by table position.
D5     The capacitance bench takes its cases from the held events of the event table.
D6     The state writer serves latches and the clock gate.
=====  ===================================================================================

The reviewer's findings, with the fix made and the test that covers each, are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Row
     - Severity
     - Finding and fix
     - Covered by
   * - E1
     - medium
     - The settled close drops a tail that is booked nowhere, because leakage is the settled DC
       value. Run on to 1 us at tt_0p70v_25c, the D fall with CLK low gains 0.0216 fJ (4.5 %)
       after its closing window and the CLK fall that flips the master with D low 0.0309 fJ
       (2.7 %). The rule would also have accepted an extension that adds 3.2 % of a small event.
       The method now states the unbooked share, and a settled extension must also change the
       energy by less than 1 %.
     - ``window-settle-8`` in ``tests/power.test``. The unbooked tail is measured by the review's
       runs only and has no own check.
   * - E2
     - medium
     - The clock gate's whens, which may name inputs only, do not separate its states. 8 of its 12
       groups would hold two events of one edge that differ in the latch's stored value, and
       writing the latch flip under the enabled CLK fall would charge it on every enabled cycle
       (the case of R12). The method no longer presents a derived booking for the clock gate, and
       the characteriser stops on two events that share a group.
     - ``events-groups-2`` in ``tests/events.test``: the group check, which ``characterize_power``
       makes before any run, fails on the clock gate's events. Its booking is listed with R12 on
       ``signoff/pending``.
   * - E3
     - low
     - The Liberty writer failed on a latch group with one edge, all of whose edges switch Q. A
       group of arc edges only is no longer written, and an edge that no settled state of the
       group allows is written as 0.
     - ``events-liberty-2`` to ``events-liberty-4`` in ``tests/events.test``.
   * - E4
     - low
     - The method's table of own checks lacked the held rows and described the second simulation
       as reading the longest window throughout. Both were brought up to date.
     - ``doc/method.rst``, section 7.

The reviewer found D1 and D2 sound for the flops (16 events of DFFHQNx1, 64 complete groups of
SDFHx1 with no collision, the scalar 0 on arc edges as OpenSTA's input-pin formula needs it), D4
consistent (a converged held group simulated again at half step to its longest window lay 0.70 %
above the written value), D5 right for the six flop cases, and D6 able to reach every state of
DHLx1, DLLx2 and ICGx1 with the output checked. The three other corners, DFFHQNx3, SDFHx1's benches
and signoff were not part of the review. No bound was eased by the changes.

4. Review of the Session Changes
================================

The session and cost issue changed the design in the places listed below. One reviewer who had no
part in the changes read them with the code, the accounts of a development run at both sample
corners and the built TT library, and ran ngspice probes of paused, resumed and uninterrupted runs,
of a hold resumed past 32 us, of circuits with errors, and of a cached rerun.

=====  ===================================================================================
Item   Description
=====  ===================================================================================
S1     One ngspice process in pipe mode per cell and corner, with the OSDI model loaded
       once. Each bench is a circuit read into it, and Tcl drivers send each point's
       commands.
S2     The window rule is tested where the transient pauses, on a tick node whose voltage
       is the time, and the run resumes while the window is open.
S3     Every when-state is written once per cell and corner. Its node voltages are kept in
       the writer's record and every bench that starts from the state reads them.
S4     A leakage hold pauses past 32 us to be judged and resumes to 128 us in the same run
       where a state has not settled.
S5     Records are cached per bench, under a key that holds the drivers' code and the rule
       settings. A point measured before in the same process at the same step is not run
       again.
S6     Every process writes its work in ngspice time points, and ``make bench`` compares
       each kind of bench with its least work.
=====  ===================================================================================

The reviewer's findings, with the fix made and the test that covers each, are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Row
     - Severity
     - Finding and fix
     - Covered by
   * - G1
     - medium
     - A circuit with an undefined parameter hung the session. ngspice asks whether to run anyway,
       takes the marker's echo as a wrong answer and waits for another, so a wrong template field
       would have stopped ``make`` and CI without a word. The parameter error that comes before
       the question is now answered no and fails with the bench named.
     - ``session-circuit-2`` and ``session-fake-5`` in ``tests/session.test``.
   * - G2
     - medium
     - The least work was counted from the run itself (its own time points up to the needed time),
       at the step of the run and not the step asked for, so the bound could hardly fail and a
       point run again at half the step read 1.00. The least is now the needed time in whole
       maximum steps of the step asked for, worked out in Tcl, and a point on the retry ladder is
       counted against the step asked for. The ratios of the development run moved from 1.000 to
       1.003 up to 1.005 to 1.033, the points that a run takes after each source breakpoint.
     - ``session-rule-5``, ``session-least-1`` and ``session-ladder-1`` in ``tests/session.test``.
   * - G3
     - medium
     - The least time of a hold was written as ``3.2e+07p``, which ngspice reads as 3.2e7 s
       because it ignores a scale suffix after an exponent, so the hold's least counted every time
       point. Any time of 1e6 units or more would have been misread the same way. A number with a
       suffix is now never written with an exponent, which is an error.
     - ``session-scaled-1``, ``session-scaled-2``, ``session-fake-4`` and ``session-hold-1`` in
       ``tests/session.test``.
   * - G4
     - medium
     - The simulator was not in the cache key, so another ngspice on the path would have returned
       old records, and the code digest left out argument defaults. The key now holds the
       simulator's command with the digest of its executable, and the digest holds defaults and
       the record procedures. The digest still covers every procedure of the session, bench, power,
       leakage and measure parts, so an edit to a progress line also reruns every bench, which was
       kept as the safe side.
     - ``session-cache-8`` and ``session-cache-6`` in ``tests/session.test``.
   * - G5
     - low
     - An abort during a resumed run is worded "simulation aborted" and was not seen as an abort.
       Integrals would then have been cut at the end of the data without a word, since ngspice
       prints the shorter interval with a normal value. That wording and "matrix is singular" now
       void the point, and a measure whose printed end lies before the end asked for fails. An
       average prints the first time point at or after its end, so only an earlier end counts.
       The reviewer proposed voiding on any ``doAnalyses`` line too, but a run that recovered from
       a step without convergence printed one at a normal pause, so that line alone is no abort.
     - ``session-abort-1``, ``session-abort-2``, ``session-fake-1`` to ``session-fake-3`` in
       ``tests/session.test``, ``measure-parse-4`` in ``tests/core.test``. The min and max
       measures print ``0 at 0`` past the data with no interval, which this check cannot see. The
       drivers end every min and max at the pause.
   * - G6
     - low
     - Every point's plot stayed in memory until its bench ended, and the characterisation
       processes reached 1.3 to 1.4 GB. The plot is now freed once the point's work is read. The
       ngspice process of a TT characterisation then held 48 MB in its arc grid.
     - ``session-least-2`` in ``tests/session.test``.
   * - G7
     - low
     - The hold and capacitance drivers and the retry ladder had no test through the session, and
       the stand-in simulator differed from ngspice 45 in its measure intervals, abort wording,
       question and number reading. The stand-in was brought to ngspice 45's output as probed,
       and the missing tests were added.
     - ``session-hold-1`` to ``session-hold-3``, ``session-capacitance-1`` and
       ``session-ladder-1`` in ``tests/session.test``.
   * - G8
     - low
     - The cost report summed every account in a corner's folder, also of a cell built earlier,
       and named the commit at report time. With ``-cells`` it now reads the named cells only,
       and each must have both accounts. The commit of the report and of the accounts are the same
       in ``make check``. The wall times in ``reports/cost.md`` come from the run it names.
     - ``cost-cells-1`` to ``cost-cells-3`` in ``tests/cost.test``.
   * - G9
     - low
     - A record with a point printed twice was kept, the writer and hold stops were whole steps
       only by their constants, and the progress line counted voided points as done. The record
       error now fails the bench, both stops go through the whole-step rounding, and the progress
       line names the voided points.
     - ``session-progress-2`` in ``tests/session.test``.

The reviewer found the pauses sound. A run paused and resumed on the tick node took the same time
points as an uninterrupted run, its window integrals and peak current agreed to every printed
digit, and the tick node changed no value. The hold resumed past 32 us gave the same first six
means as the old uninterrupted 128 us run and the last two within 0.007 %. A settled state is now
compared at its 32 us value, where the old rerun took every state to 128 us. Points reused within
a process could be read by the bookkeeping check, a cached rerun started no ngspice, and a crash, a
failed source, a missing include and a missing input each failed with the bench named. The three
other corners, a real abort in a resumed run, a real crash and the command set were not part of the
review. No bound was eased by the changes.

5. Review of the Clock-Gate Changes
===================================

The clock-gate issue characterised ICGx1 at both sample corners and changed the design in the
places listed below. One reviewer who had no part in the changes read them with the code, the
models and written libraries of a development run at both sample corners, and the own, kit and
block reports, and ran ngspice probes of the gate at 1 GHz with ENA toggling, per-edge runs at
ff_0p77v_0c and ss_0p567v_125c, and OpenSTA on the gate and the gated bank.

=====  ===================================================================================
Item   Description
=====  ===================================================================================
K1     The clock gate is written as a ``clock_gating_integrated_cell`` with a latch group,
       the ``clock_gate_*_pin`` flags and GCLK = CLK * IQ with one combinational positive
       unate arc from CLK. OpenSTA 3.1 and Yosys 0.69 read a latch group and the kit's
       statetable alike (GCLK activity, timing through the gate, ``clockgate`` selection).
K2     Each (pin, when, edge) group books the event from the state whose stored value its
       data input gives. The excess of an armed CLK fall, which flips the latch, over what
       OpenSTA charges it is booked on the ENA or SE edge with CLK high that armed it. Held
       tables are sums of signed terms, and a table that an excess makes negative stops
       the run.
K3     An arc with several side states is timed by the slowest, by its delays summed over
       the four corners of the grid, and its energy is that of the slowest settled state.
K4     The settle test of a held window uses the larger of the drawn and returned peak
       currents, and a held window that meets neither rule after four extensions closes
       at the fourth when that extension moved less than 0.005 fJ.
K5     Every event bench starts from the state writer's node voltages held through the
       operating point, not from the DC state.
K6     Held tables are checked term by term (bookkeeping, off-grid, second simulation),
       and a new check runs each armed cycle (the arming edge and the flipping CLK fall)
       in one transient against what the written groups charge.
K7     The charged-per-state check holds GCLK by its pin activity and toggles it where
       the clock's edges are GCLK's arcs.
K8     The kit medians compare each library's charge for an event, and arming and enabled
       clock cycles as wholes.
K9     The 1 GHz block check gains the clock-gated bank with ENA high, ENA low and test
       mode, each low or test case with and without GCLK's activity on the gate's pin.
K10    The timed path check gains an ICG to DFF block, and Yosys maps a clock-gated bank
       with ``clockgate -liberty`` onto the written ICGx1.
K11    After the review: the halving test also runs one point of every held event (7.5 ps,
       0.72 fF). With K5, DFFHQNx1 at ff_0p77v_0c stopped in its held index points on a
       step artefact that the arcs' point did not show.
K12    The flip to 1 moves to the enabling CLK fall groups, read at its longest window, and
       GCLK's fall takes it back, replacing R12 and K2. The flip to 0's excess is read at
       one clock slew (H4, H8).
K13    A flop's returning data edge (D fall under (CLK * QN)) books the excess of the next
       CLK fall, simulated after that edge, at one clock slew. Data glitches are checked in
       one run, repeated glitches as a listed check.
K14    A returning data edge books half the next CLK fall's excess less half the data edge
       back's saving, replacing K13's booking: the least worst error a per-edge table gives.
       D sequences are also judged by the specification's allowance.
=====  ===================================================================================

The reviewer's findings, with the fix made and the test or run that covers each, are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Row
     - Severity
     - Finding and fix
     - Covered by
   * - H1
     - high
     - The second simulation missed at both corners on the GCLK rise at 40 ps and 5.76 fF (2.80 %
       at tt_0p70v_25c, 1.95 % at ss_0p63v_125c, bound 1 % or 0.001 fJ). The GCLK rise is 0.066 fJ
       after its load's C V\ :sup:`2` and gains about 0.0004 fJ at every extension, under the
       0.001 fJ floor, so its window closed at once and the longest window read 2.7 % more. The
       step was not the cause (0.06615 and 0.06620 fJ at 0.5 and 0.25 ps). An arc whose window
       converges only under the absolute floor is now read at the longest window.
     - ``window-close-15`` to ``window-close-19`` in ``tests/power.test``, and the second
       simulation at both sample corners in ``make check``.
   * - H2
     - high
     - A normal clock-gate workload, ENA toggling every cycle 150 ps after the CLK rise at 1 GHz,
       was not in the block check. OpenSTA's clock-gate rule gives GCLK the density CLK x P(ENA)
       plus ENA x P(CLK), 1.5e9 against 1.0e9 in the circuit, and read +39.4 % on the gated bank at
       tt_0p70v_25c (+0.86 % with GCLK annotated).
     - The block cases ``gated_ena_toggle`` (listed at +39.4 and +39.5 %) and
       ``gated_ena_toggle_gclk`` (+0.8 and +0.9 %) of ``bin/egwatt block`` at both sample corners.
   * - H3
     - medium
     - The first gated CLK rise after a disabling flip returns about 0.05 fJ less than booked
       (0.242 against 0.292 fJ at tt_0p70v_25c, 500 ps after the flip), so an enable and disable
       pair draws about 0.057 fJ (2 %) more than its booking at both corners. Not fixed: the
       booking writes one gated rise. The error is shown by the toggling block case.
     - The visited weighting of ``gated_ena_toggle_gclk`` (+0.4 % at ss_0p63v_125c, +0.5 % at
       tt_0p70v_25c), which holds the effect within the block bound but does not isolate it.
   * - H4
     - medium
     - The armed-cycle check compares what the tables already hold, at equal slews of the two
       edges and a full window apart, so it cannot see the booking's slew pairing. The flip is
       booked at ENA's slew: with ENA at 320 ps and CLK at 20 ps (tt_0p70v_25c) the ENA rise group
       charges 1.6095 fJ against 1.4232 fJ measured (+13 %), and the ENA fall 0.1890 against
       0.3095 fJ. Not fixed: a table on ENA's slew cannot hold the clock's slew. Named as a miss.
     - Not covered. The figures are the reviewer's direct runs.
   * - H5
     - medium
     - The listed ENA-low block rows quoted the figures and cause of a run before K5, and the
       stated cause (the clock's activity for every clock-network pin) was wrong. With ENA held
       low the rule gives GCLK no activity and the flops keep the clock's own, while at an ENA
       duty of 0.01 they take the propagated 2e7 a second. The rows, comments and documents now
       give the current figures and cause. The verdict still does not compare a row's figures
       with the run.
     - ``signoff/pending`` rows of ``gated_ena_low``, read by ``bin/egwatt block``.
   * - H6
     - medium
     - The divide-by-2 passes at +9.8 and +9.9 % for the same cause that made it miss before
       (OpenSTA's independent weighting, about 10.7 % above the visited weighting), after K5 lowered
       the flop's held energies. It now stands as a pass close to its bound, with the cause stated
       in ``doc/method.rst`` section 11.
     - ``bin/egwatt block`` at both sample corners.
   * - H7
     - low
     - The figures in ``doc/method.rst`` section 3 and the signoff report predated K5, and the
       pending list still held the ICGx1 liberty rows. The documents now give the figures of the
       run named in the accuracy report, the liberty rows are gone, and signoff's two energy items
       of ENA and SE stand as ``tool:`` rows.
     - ``signoff run signoff/sample.toml`` in ``make check``.
   * - H8
     - low
     - The ENA fall (!SE * CLK) table is thin at the release corners: 0.300 and 0.110 fJ at 20
       and 320 ps at ff_0p77v_0c, with a trend that crosses zero near 500 ps, where OpenSTA's
       extrapolation would turn negative. Not fixed.
     - Not covered in CI. ICGx1 at ff_0p77v_0c in the development tree (accuracy report, section
       8): 0.298 fJ at 5 ps and 0.105 fJ at 320 ps.
   * - H9
     - low
     - The events that the booking does not make exact were listed without their cost. An ENA
       glitch of 1, 0, 1 while CLK is high is charged 1.595 fJ against about 0.46 fJ in the
       circuit. Not fixed: the cost is stated in ``doc/method.rst`` section 3.
     - Not covered.

The reviewer did not review the timed path and Yosys mapping (K10) or the kit comparison (K8)
beyond its report. No bound was eased by the changes.
