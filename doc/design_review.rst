=========================
Egwatt Design Review
=========================

1. Findings
===========

The table below holds the findings of the plan's review (R1 to R9) and the cases of the second
review of the plan (C1 to C5), with the fix in the design and the test or run that covers each.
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
     - Not built yet: the hidden clock power bench. Listed on ``signoff/pending``.
   * - R2
     - high
     - OpenSTA misreads a clock-pin when that names GCLK or IQ. Clock-pin whens name input pins
       only, flop whens name QN or Q, and the ICG's IQ-dependent fall energy goes to GCLK's fall arc.
     - Leakage whens of this release name CLK, D and QN only (leakage states check). The OpenSTA
       charged-per-state test is not built yet and is listed.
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
       stops under min(0.5 ps, 0.1 |v|) with a 0.05 ps floor and confirms that the point 30 % short
       fails.
     - Not built yet: the constraint bench. Listed.
   * - C1
     - high
     - A setup written at the edge of capture failure lets clock-to-output delay grow without
       bound, and the off-grid check reads the same late sample. A constraint trial must also fail
       when the clock-to-output delay exceeds its relaxed-data value by more than 10 %, in the
       search and in the direct-run check alike.
     - Not built yet: the constraint bench. The rule is part of its description in
       ``doc/method.rst`` and the case is listed.
   * - C2
     - high
     - The ICG constraint search can accept a short pulse on GCLK, because the bench reads its
       output once. A trial that must stay gated fails when GCLK exceeds 10 % of the supply at any
       time in the CLK-high phase, and an enabled trial must give a full pulse.
     - Not built yet: the ICG benches. The rule is in ``doc/method.rst`` and the case is listed.
   * - C3
     - high
     - Latch enable edges had no power booking, and a release ran no power check on latches. The
       event table gains rows for an enable edge that opens the latch with Q held, one that opens it
       with Q switching, and one that closes it, and ``make release`` runs every own check on every
       written cell and corner.
     - Not built yet: the latch benches and ``make release``. The rules are in ``doc/method.rst``
       and the case is listed.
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
     - The own checks ``off-grid energy`` and ``second simulation energy`` in ``make check``.
