# Accuracy of the CI Sample

The figures below come from runs of `.ci/run` on clean clones of commits 7dcee88 and 8081177 on
2026-12-20, with the locked specification folder beside them, HOME empty, and each run held to two cores by
`taskset -c 0,1`. Both runs printed the same figures. `make -j2 check` took 928 s in the first and
1053 s in the second, while other simulations ran on the remaining cores of the machine. The cell
is DFFHQNx1_ASAP7_75t_R, characterised afresh at both sample corners.

## 1. Own Checks

Each row gives the worst error and the median error of the check, as the check printed them. Every
check passed at both corners.

| Check | Bound | ss_0p63v_125c worst | ss median | tt_0p70v_25c worst | tt median |
|---|---|---|---|---|---|
| delay against direct runs (9 points an edge) | 5 % or 2 ps | 1.06 % (1.7 ps) | 0.33 % | 1.12 % (1.2 ps) | 0.41 % |
| slew against direct runs | 5 % or 2 ps | 0.90 % | 0.23 % | 0.75 % | 0.19 % |
| energy against direct runs, rise and fall apart | 5 % or 0.01 fJ | 0.28 % | 0.07 % | 0.22 % | 0.10 % |
| second simulation energy (2 points an edge) | 1 % or 0.001 fJ | 0.32 % | 0.14 % | 0.36 % | 0.25 % |
| second simulation peak VDD current | 5 % | 0.11 % | 0.04 % | 0.14 % | 0.05 % |
| leakage against the long hold (8 states) | 5 % or 1 pW | 0.014 % | 0.002 % | 0.15 % | 0.05 % |
| bench bookkeeping (98 grid points) | 0.1 % | 0.00006 % | 0.00003 % | 0.0005 % | 0.00004 % |
| leakage states (8 whens) | 0.1 % | 0.0001 % | 0.00004 % | 0.0003 % | 0.0002 % |
| kit energy median (98 entries) | median 40 % | not shipped | | 13.3 % | 11.1 % |
| kit leakage median (8 states) | median 40 % | not shipped | | 30.4 % | 27.0 % |
| timed path, DFFHQNx1 to DFFHQNx1, 3 fF wire | 10 % | 0.87 % (fall) | | 0.73 % (fall) | |

The kit figure of an entry is the sum of its VDD and VSS groups at the same when. The written
energies lie 10 to 14 % below the kit's and the written leakage 20 to 30 % below, all on the same
side. The bookkeeping and leakage-state errors are the rounding of the six-digit Liberty numbers.

## 2. Sign-off

`signoff run signoff/sample.toml` ended in SIGNOFF OPEN. The only failing items were the two
`liberty` items of ICGx1 (not in the library), which stand on `signoff/pending`. The `arcs` check
passed 28 of 28 items, `reference` passed, and both planted faults were caught.

## 3. Index Points and Step

No index point was added at either corner: every probe at the interval middles met half the
bound of the off-grid check. The halving test chose a 1 ps step at both corners.

## 4. Time

`make -j2 check` took 928 s and 1053 s in the runs above. The two corners are characterised side by
side, and the SS corner is the longer: in a separate `make -j2 sample` on this machine the pair took
606 s of wall time. The 60-minute limit of CI is therefore met with more than 40 minutes to spare on
two cores.

## 5. Other Corners

`make` characterises DFFHQNx1 at the three other corners of `config/corners.tcl` as well. These
corners are not part of CI. They were run on 2026-12-20 in the development tree (commits after
7dcee88), with `bin/egwatt check` at each corner and `signoff run signoff/egwatt.toml`, which ended
in SIGNOFF OPEN with only the five cells not built yet failing (`arcs` 73 of 73, `reference` 3 of 3).

| Check | ss_0p567v_125c worst | ss_0p63v_100c worst | ff_0p77v_0c worst |
|---|---|---|---|
| delay against direct runs | 1.07 % | 1.07 % | 1.16 % |
| slew against direct runs | 1.05 % | 0.92 % | 0.73 % |
| energy against direct runs | 0.23 % | 0.23 % | 0.99 % |
| second simulation energy | 0.39 % | 0.33 % | 0.30 % |
| second simulation peak VDD current | 0.10 % | 0.11 % | 0.70 % |
| leakage against the long hold | 0.010 % | 0.036 % | 0.54 % |
| bench bookkeeping | 0.00008 % | 0.00007 % | 0.0004 % |
| kit energy median | not shipped | 11.4 % | 11.6 % |
| kit leakage median | not shipped | 23.9 % | 19.9 % |

At ff_0p77v_0c one leakage hold did not settle in 32 us and settled in the extended hold to 128 us.
The halving test chose a 2 ps step at ff_0p77v_0c and 1 ps elsewhere. No index point was added at
any corner.
