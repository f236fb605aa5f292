# Accuracy of the CI Sample

The figures below come from a run of `.ci/run` on a clean clone of commit 400fbfc on 2026-12-20, with
the locked specification folder beside it, HOME empty, and the run held to two cores by
`taskset -c 0,1`. The cell is DFFHQNx1_ASAP7_75t_R, characterised afresh at both sample corners
with its arcs, its 14 held events (clock and data edges with QN held), leakage and capacitance.
`make -j2 check` took 865 s and the whole of `.ci/run` 14 min 30 s, against the 60-minute limit of
CI.

## 1. Own Checks

Each row gives the worst error and the median error of the check, as the check printed them. Every
check passed at both corners.

| Check | Bound | ss_0p63v_125c worst | ss median | tt_0p70v_25c worst | tt median |
|---|---|---|---|---|---|
| delay against direct runs (9 points an edge) | 5 % or 2 ps | 1.06 % (1.7 ps) | 0.33 % | 1.12 % (1.2 ps) | 0.41 % |
| slew against direct runs | 5 % or 2 ps | 0.90 % | 0.23 % | 0.75 % | 0.19 % |
| arc energy against direct runs, rise and fall apart | 5 % or 0.01 fJ | 0.28 % | 0.07 % | 0.22 % | 0.10 % |
| held energy against direct runs, rises (3 points a table) | 5 % or 0.01 fJ | 1.18 % | 0.11 % | 1.08 % | 0.29 % |
| held energy against direct runs, falls | 5 % or 0.01 fJ | 0.39 % | 0.10 % | 1.62 % (0.0015 fJ) | 0.13 % |
| second simulation arc energy (2 points an edge) | 1 % or 0.001 fJ | 0.32 % | 0.14 % | 0.36 % | 0.25 % |
| second simulation held energy (40 ps, each pin's rise and fall) | 1 % or 0.001 fJ | 0.34 % | 0.12 % | 0.24 % | 0.09 % |
| second simulation peak VDD current | 5 % | 0.11 % | 0.05 % | 0.16 % | 0.05 % |
| leakage against the long hold (8 states) | 5 % or 1 pW | 0.013 % | 0.002 % | 0.15 % | 0.05 % |
| bench bookkeeping, arcs (98 grid points) | 0.1 % | 0.00006 % | 0.00003 % | 0.0005 % | 0.00004 % |
| bench bookkeeping, held (98 points) | 0.1 % | 0.0002 % | 0.00004 % | 0.0004 % | 0.00004 % |
| leakage states (8 whens) | 0.1 % | 0.0001 % | 0.00004 % | 0.0003 % | 0.0002 % |
| charged per state in OpenSTA, held events (8 groups) | 1 % | 0.0002 % | 0.00004 % | 0.0004 % | 0.00006 % |
| charged per state in OpenSTA, leakage (8 states) | 1 % | 0.0001 % | 0.00004 % | 0.0003 % | 0.0002 % |
| kit arc energy median (98 entries) | median 40 % | not shipped | | 5.05 % | 1.36 % |
| kit held energy median (98 entries) | median 40 % | not shipped | | 10.6 % | 1.51 % |
| kit leakage median (8 states) | median 40 % | not shipped | | 30.4 % | 27.0 % |
| timed path, DFFHQNx1 to DFFHQNx1, 3 fF wire | 10 % | 0.87 % (fall) | | 0.73 % (fall) | |

Kit energies are twice the kit's VDD group and kit leakage its VDD and VSS groups summed (method,
section 10). The histograms are in `reports/kit_median_tt_0p70v_25c.txt`. The bookkeeping,
leakage-state and charged-per-state errors are the rounding of the six-digit Liberty numbers.

## 2. Block Power at 1 GHz

OpenSTA internal plus switching power of one DFFHQNx1 against the ngspice VDD power less the
leakage of a clock-stopped span of the same run, in uW.

| Block, corner | ngspice dynamic | OpenSTA | Error | Visited weighting | Verdict |
|---|---|---|---|---|---|
| held flop, ss_0p63v_125c | 0.92473 | 0.96558 | +4.42 % | 0.96559 (+4.42 %) | pass |
| divide-by-2, ss_0p63v_125c | 1.9371 | 2.1362 | +10.28 % | 1.9237 (-0.69 %) | listed miss |
| held flop, tt_0p70v_25c | 1.1699 | 1.2162 | +3.96 % | 1.2162 (+3.96 %) | pass |
| divide-by-2, tt_0p70v_25c | 2.4326 | 2.6845 | +10.35 % | 2.4173 (-0.63 %) | listed miss |

The divider's miss comes from OpenSTA's weighting of the when-states as independent while the
divider holds D equal to QN (method, section 11). The held flop's 4 % comes from the event benches
starting in the DC-settled state: split at its edges, the tenth period of the TT run drew 0.478 and
0.692 fJ against 0.500 and 0.716 fJ written (method, section 11). Both divider cases stand on `signoff/pending`
with these figures. The library written before the held events (commit 021311e) was charged 0 uW
of internal power for the held flop at tt_0p70v_25c, against 1.1699 uW in ngspice.

## 3. Sign-off

`signoff run signoff/sample.toml` ended in SIGNOFF OPEN. The only failing items were the two
`liberty` items of ICGx1 (not in the library), which stand on `signoff/pending`. The `arcs` check
passed 32 of 32 items, among them the rise plus fall energy of CLK and of D at each corner,
`reference` passed, and all three planted faults were caught.

## 4. Index Points and Step

No index point was added at either corner: every probe at the interval middles of the arc and held
tables met half the bound of the off-grid check. The halving test chose a 1 ps step at both
corners. The add-and-rerun path ran in the unit test `events-refine-real-1`, on the held table of
the CLK fall with D unequal to the stored value at tt_0p70v_25c with the index cut to {5, 320} ps,
where the middle at 162.5 ps was added and run.

## 5. Other Corners

`make` characterises DFFHQNx1 at the three other corners of `config/corners.tcl` as well, with the
same arcs and held events. These corners are not part of CI. They were run on 2026-12-20 in the
development tree at commit 9aa7f25 (`make -j3` for the three corners, then `bin/egwatt check` at
each), and every own check passed. No index point was added at any of them.

| Check | ss_0p567v_125c worst | ss_0p63v_100c worst | ff_0p77v_0c worst |
|---|---|---|---|
| delay against direct runs | 1.07 % | 1.07 % | 1.16 % |
| slew against direct runs | 1.05 % | 0.92 % | 0.72 % |
| arc energy against direct runs | 0.23 % | 0.23 % | 0.99 % |
| held energy against direct runs, rises | 0.91 % | 1.04 % | 1.60 % |
| held energy against direct runs, falls | 0.79 % | 1.08 % | 2.81 % (0.0036 fJ) |
| second simulation arc energy | 0.39 % | 0.33 % | 0.30 % |
| second simulation held energy | 0.31 % | 0.32 % | 0.47 % |
| second simulation peak VDD current | 0.10 % | 0.15 % | 0.70 % |
| leakage against the long hold | 0.010 % | 0.037 % | 0.54 % |
| bench bookkeeping, arcs and held | 0.0003 % | 0.0002 % | 0.0004 % |
| charged per state in OpenSTA, held events and leakage | 0.0001 % | 0.0008 % | 0.007 % |
| kit arc energy median | not shipped | 2.28 % | 1.60 % |
| kit held energy median | not shipped | 2.56 % | 1.86 % |
| kit leakage median | not shipped | 23.9 % | 19.9 % |

Runs of `.ci/run` on commits 400fbfc, f041a15 and 9aa7f25 printed the same check lines as the
run named at the top. The last took 782 s for `make -j2 check` and 13 min 6 s in all.

## 6. Runs after the Session Change

The session change (one ngspice process per cell and corner, the window rule tested where the
transient pauses) was run against the libraries written before it. A clean build of commit 57c8376
wrote both sample libraries, and `.ci/run` on a clean clone of commit 35e8626 on 2026-12-21 (held
to two cores, HOME empty, the specification folder beside it) wrote them again. Every index, table
value, capacitance and leakage value of both libraries was equal, with a largest difference of 0 in
every table. The own checks printed the same lines as before the change, apart from the long
leakage hold, which now pauses at 32 us in a run whose own stop lies at 256 us. Its worst state
read 162.357 pW at tt_0p70v_25c, where the run before the change read 162.366 pW (0.006 %), and the
check's worst error moved from 0.154 % to 0.148 % at tt_0p70v_25c and from 0.0134 % to 0.0137 % at
ss_0p63v_125c.

That run took 551 s for `make -j2 check` and 555 s in all, against 782 to 865 s for `make -j2
check` before the change. A `make -j2 sample` after touching `config/corners.tcl` then took 4 s,
and every bench of it was read from the cache with no ngspice started. The work of every bench
against its least work is in `reports/cost.md`.

The three other corners were run again in the development tree at commit 0329df3 (`make -j3` for
the three corners, then `bin/egwatt check` at each). Their libraries equal those written before the
change in every value, and every own check passed with the figures of section 5, apart from the
leakage hold at ff_0p77v_0c (worst 0.55 %, was 0.54 %). There the hold of state (CLK * !D * QN)
had not settled at 32 us and was resumed to 128 us in the same run, the path that replaced the
rerun of the whole session.
