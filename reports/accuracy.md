# Accuracy of the CI Sample

The figures below come from a run of `.ci/run` on a clean clone of commit a4b0cc7 on 2026-12-21,
with the locked specification folder beside it, HOME empty, and the run held to two cores by
`taskset -c 0,1`. Both cells of the sample, DFFHQNx1_ASAP7_75t_R and ICGx1_ASAP7_75t_R, were
characterised afresh at both sample corners with their arcs, held events, leakage and capacitance.
`make -j2 check` took 2026 s and the whole of `.ci/run` 2029 s (33.8 min), against the 60-minute
limit of CI. A `make -j2 sample` after touching `config/corners.tcl` in the same clone took 6 s and
ran no bench. `tclsh tests/all.tcl` ended with 784 passed, 0 failed, 0 skipped.

## 1. Own Checks

Each row gives the worst error with its written and reference values, and the median error, as the
check printed them in `build/reports/own_CORNER_CELL.txt`. Every check passed at both corners. A
worst error above the percentage bound passed by the absolute floor.

### 1.1 DFFHQNx1_ASAP7_75t_R

| Check | Bound | ss_0p63v_125c worst | ss median | tt_0p70v_25c worst | tt median |
|---|---|---|---|---|---|
| leakage states | 0.1 % or 0.0 | 0.0001 % (3914.32 against 3914.32) | 4.2e-05 % | 0.0003 % (163.048 against 163.048) | 0.0002 % |
| bench bookkeeping | 0.1 % or 0.0 | 6.4e-05 % (0.771239 against 0.771239) | 2.8e-05 % | 0.0005 % (1.00117 against 1.00117) | 3.9e-05 % |
| bench bookkeeping, held | 0.1 % or 0.0 | 0.0002 % (0.219473 against 0.219473) | 4.6e-05 % | 0.0005 % (0.100032 against 0.100032) | 4.2e-05 % |
| off-grid delay | 5.0 % or 2.0 | 1.05 % (155.644 against 157.302) | 0.32 % | 1.11 % (107.096 against 108.3) | 0.41 % |
| off-grid slew | 5.0 % or 2.0 | 0.90 % (37.8203 against 38.1638) | 0.23 % | 0.76 % (22.4728 against 22.6442) | 0.19 % |
| off-grid energy | 5.0 % or 0.01 | 0.28 % (0.789575 against 0.787363) | 0.07 % | 0.22 % (0.96282 against 0.960731) | 0.10 % |
| off-grid held energy, rise | 5.0 % or 0.01 | 1.15 % (0.256658 against 0.253734) | 0.11 % | 1.04 % (0.310512 against 0.307306) | 0.30 % |
| off-grid held energy, fall | 5.0 % or 0.01 | 1.32 % (0.0741435 against 0.0751363) | 0.11 % | 2.42 % (0.100443 against 0.102931) | 0.13 % |
| second simulation energy | 1.0 % or 0.001 | 0.32 % (0.763136 against 0.765556) | 0.13 % | 0.36 % (0.954027 against 0.957469) | 0.24 % |
| second simulation held energy | 1.0 % or 0.001 | 0.34 % (0.214235 against 0.214969) | 0.05 % | 0.16 % (0.460472 against 0.461203) | 0.09 % |
| second simulation peak current | 5.0 % or 0.0 | 0.12 % (0.0266357 against 0.026605) | 0.05 % | 0.16 % (0.0365375 against 0.0364777) | 0.06 % |
| leakage against hold | 5.0 % or 1.0 | 0.01 % (4530.42 against 4531.04) | 0.0022 % | 0.15 % (162.116 against 162.357) | 0.05 % |
| charged per state, held events | 1.0 % or 0.0 | 0.0006 % (0.0132796 against 0.0132797) | 3.7e-05 % | 0.0021 % (0.0170913 against 0.0170917) | 6.3e-05 % |
| charged per state, leakage | 1.0 % or 0.0 | 0.0001 % (3914.32 against 3914.32) | 4.2e-05 % | 0.0003 % (163.048 against 163.048) | 0.0002 % |

### 1.2 ICGx1_ASAP7_75t_R

| Check | Bound | ss_0p63v_125c worst | ss median | tt_0p70v_25c worst | tt median |
|---|---|---|---|---|---|
| leakage states | 0.1 % or 0.0 | 0.0003 % (10371.1 against 10371.1) | 3.9e-05 % | 0.0002 % (231.06 against 231.06) | 0.0001 % |
| bench bookkeeping | 0.1 % or 0.0 | 0.0005 % (0.100734 against 0.100734) | 3.5e-05 % | 0.0005 % (1.03331 against 1.03331) | 9.0e-05 % |
| bench bookkeeping, held | 0.1 % or 0.0 | 0.0004 % (1.08019 against 1.08019) | 6.9e-05 % | 0.0004 % (-1.31323e-06 against -1.31323e-06) | 5.9e-05 % |
| off-grid delay | 5.0 % or 2.0 | 1.40 % (52.1365 against 52.8775) | 0.26 % | 1.54 % (36.0091 against 36.5742) | 0.35 % |
| off-grid slew | 5.0 % or 2.0 | 0.66 % (21.7707 against 21.9163) | 0.06 % | 0.46 % (41.0708 against 40.883) | 0.06 % |
| off-grid energy | 5.0 % or 0.01 | 5.42 % (0.0560387 against 0.0531561) | 0.50 % | 2.53 % (0.0994626 against 0.0970058) | 0.52 % |
| off-grid held energy, rise | 5.0 % or 0.01 | 0.67 % (-0.130689 against -0.131574) | 0.17 % | 0.53 % (-0.200705 against -0.201765) | 0.19 % |
| off-grid held energy, fall | 5.0 % or 0.01 | 2.75 % (0.154634 against 0.159011) | 0.12 % | 1.39 % (0.209282 against 0.212241) | 0.10 % |
| second simulation energy | 1.0 % or 0.001 | 0.23 % (0.0677054 against 0.0678629) | 0.03 % | 0.08 % (0.0679314 against 0.0679874) | 0.01 % |
| second simulation held energy | 1.0 % or 0.001 | 0.08 % (0.604925 against 0.605439) | 0.02 % | 0.89 % (0.885188 against 0.893113) | 0.03 % |
| second simulation peak current | 5.0 % or 0.0 | 0.13 % (0.0236553 against 0.0236869) | 0.01 % | 0.07 % (0.0883642 against 0.0883054) | 0.03 % |
| armed cycles against direct runs | 5.0 % or 0.01 | 1.20 % (1.07912 against 1.09217) | 0.51 % | 0.84 % (1.38519 against 1.39697) | 0.64 % |
| leakage against hold | 5.0 % or 1.0 | 0.01 % (6321.55 against 6320.67) | 0.0029 % | 0.28 % (215.127 against 215.726) | 0.08 % |
| charged per state, held events | 1.0 % or 0.0 | 0.0015 % (0.0053012 against 0.00530112) | 5.8e-05 % | 0.0006 % (0.0080209 against 0.00802095) | 0.0002 % |
| charged per state, leakage | 1.0 % or 0.0 | 0.0003 % (10371.1 against 10371.1) | 3.9e-05 % | 0.0002 % (231.06 against 231.06) | 0.0001 % |


The worst ICGx1 off-grid energy at ss_0p63v_125c is the GCLK rise at the geometric middles of the
middle slew interval and the first load interval, 0.0029 fJ apart, which passes by the 0.01 fJ
floor. The held tables of ICGx1 that book an armed flip are checked
term by term and, as wholes, by the armed cycles.

## 2. Kit Medians at tt_0p70v_25c

The kit comparison charges each event, or each arming and enabled clock cycle, under each library's
own booking (`doc/method.rst` sections 10.1 and 10.2).

| Cell | Verdict | Entries | Median | Worst | Bound |
|---|---|---:|---:|---:|---|
| DFFHQNx1 | kit arc energy | 98 | 1.32 % | 5.19 % | median 40 % |
| DFFHQNx1 | kit held energy | 98 | 3.37 % | 49.95 % | median 40 % |
| DFFHQNx1 | kit leakage | 8 | 27.00 % | 30.37 % | median 40 % |
| ICGx1 | kit arc energy | 147 | 1.73 % | 15.07 % | median 40 % |
| ICGx1 | kit held energy | 126 | 3.03 % | 6113 % | median 40 % |
| ICGx1 | kit leakage | 12 | 26.30 % | 29.68 % | median 40 % |

The worst held entry of ICGx1 is an ENA rise with SE high, where Egwatt writes 0.00023 fJ and the
kit 0.0000037 fJ. The arming cycles lie within 1.1 to 1.7 % of the kit at their median and 4.6 %
at worst.

## 3. Block Power at 1 GHz

OpenSTA's internal plus switching power of the block's instances against the ngspice VDD power less
the power of a clock-stopped span of the same run, in uW (`build/reports/block_CORNER.txt`).

| Block, corner | ngspice | OpenSTA | Error | Visited weighting | Visited error | Verdict |
|---|---:|---:|---:|---:|---:|---|
| held flop, ss_0p63v_125c | 0.9247 | 0.9516 | +2.90 % | 0.9516 | +2.90 % | pass |
| divide-by-2, ss | 1.9371 | 2.1274 | +9.83 % | 1.9228 | -0.74 % | pass |
| gated, ENA high, ss | 4.9246 | 5.0058 | +1.65 % | 5.0058 | +1.65 % | pass |
| gated, ENA low, ss | 0.2633 | 3.0893 | +1073 % | 0.2649 | +0.60 % | listed |
| gated, ENA low, GCLK given, ss | 0.2633 | 0.2649 | +0.60 % | 0.2649 | +0.60 % | pass |
| gated, test mode, ss | 4.9246 | 2.8245 | -42.65 % | 5.0058 | +1.65 % | listed |
| gated, test mode, GCLK given, ss | 4.9246 | 5.0058 | +1.65 % | 5.0058 | +1.65 % | pass |
| gated, ENA toggled, ss | 3.2442 | 4.5230 | +39.42 % | 3.2579 | +0.42 % | listed |
| gated, ENA toggled, GCLK given, ss | 3.2442 | 3.2716 | +0.84 % | 3.2579 | +0.42 % | pass |
| held flop, tt_0p70v_25c | 1.1699 | 1.2005 | +2.62 % | 1.2005 | +2.62 % | pass |
| divide-by-2, tt | 2.4326 | 2.6727 | +9.87 % | 2.4133 | -0.79 % | pass |
| gated, ENA high, tt | 6.2305 | 6.3249 | +1.52 % | 6.3249 | +1.52 % | pass |
| gated, ENA low, tt | 0.3293 | 3.9076 | +1087 % | 0.3316 | +0.69 % | listed |
| gated, ENA low, GCLK given, tt | 0.3293 | 0.3316 | +0.69 % | 0.3316 | +0.69 % | pass |
| gated, test mode, tt | 6.2305 | 3.5761 | -42.60 % | 6.3249 | +1.52 % | listed |
| gated, test mode, GCLK given, tt | 6.2305 | 6.3249 | +1.52 % | 6.3249 | +1.52 % | pass |
| gated, ENA toggled, tt | 4.1039 | 5.7231 | +39.46 % | 4.1258 | +0.53 % | listed |
| gated, ENA toggled, GCLK given, tt | 4.1039 | 4.1418 | +0.92 % | 4.1258 | +0.53 % | pass |

The listed cases stand on `signoff/pending` with these figures. Each misses by OpenSTA's own
activities for GCLK and the flops behind it, and passes with GCLK's activity set on the gate's pin.
The divide-by-2 passes close to its bound (`doc/method.rst` section 11).

## 4. Timed Paths and Mapping

OpenSTA `report_checks` against a transistor-level run of the same block, arrivals in ps from the
clock port (bound 10 %).

| Block | Figure | ss OpenSTA | ss ngspice | ss error | tt OpenSTA | tt ngspice | tt error |
|---|---|---:|---:|---:|---:|---:|---:|
| dff_path | u2/D rise | 104.249 | 103.507 | +0.72 % | 69.927 | 69.466 | +0.66 % |
| dff_path | u2/D fall | 107.355 | 107.201 | +0.14 % | 69.928 | 69.578 | +0.50 % |
| gated_path | u2/D rise | 104.249 | 103.410 | +0.81 % | 69.927 | 69.391 | +0.77 % |
| gated_path | u2/D fall | 107.355 | 107.478 | -0.11 % | 69.928 | 69.753 | +0.25 % |
| gated_path | GCLK rise at u2/CLK, first launch | 42.863 | 42.005 | +2.04 % | 28.795 | 28.264 | +1.88 % |
| gated_path | GCLK rise at u2/CLK, second launch | 42.863 | 42.013 | +2.02 % | 28.795 | 28.265 | +1.87 % |
| gated_path | u2/QN rise | 153.901 | 154.975 | -0.69 % | 100.034 | 100.430 | -0.39 % |
| gated_path | u2/QN fall | 157.419 | 157.836 | -0.26 % | 100.295 | 100.256 | +0.04 % |

Yosys mapped `synth/bank.v` onto four DFFHQNx1, and `synth/clock_gated_bank.v` with `clockgate
-liberty` onto one ICGx1 and four DFFHQNx1, with SE tied low, at both corners. OpenSTA linked both
mapped netlists with no warning.

## 5. Sign-off

`signoff run signoff/sample.toml` ended in SIGNOFF OPEN. The checks lock, rebuilt, liberty,
reference, logic and faults passed. In arcs 67 of 69 items passed, and the two that failed are the
energy items of ENA and SE of ICGx1 at tt_0p70v_25c, which stand on `signoff/pending` as `tool:`
rows: signoff reads the rise plus fall of the arming groups (!SE * CLK) and (!ENA * CLK) as the
energy of the data edges alone (0.39 to 0.52 fJ), while those groups also hold the latch flip that
the edges arm (written 1.621 and 1.664 fJ at 5 ps). The own armed-cycle check stands in for them.
Signoff noted that the library leaves out the setup and hold arcs of D, ENA and SE, which the
constraint benches will add.

## 6. Step and Index Points

The halving test chose 1 ps for DFFHQNx1 at both corners and for ICGx1 at ss_0p63v_125c (energy
moved 0.0040 fJ from 1 to 0.5 ps), and 0.5 ps for ICGx1 at tt_0p70v_25c (0.0126 fJ from 1 to 0.5
ps, 0.0029 fJ from 0.5 to 0.25 ps). No index point was added to any table. The commits after
a4b0cc7 add a point of every held event to the halving test, which leaves these steps as they are.

## 7. DFFHQNx1 Against the Previous Library

Every event bench now starts from the state writer's node voltages (`doc/method.rst` section 4),
so DFFHQNx1's tables moved against the library written before this issue (a clean build of commit
57c8376, equal in every value to that of 9f2ba35). The largest differences are given below.

| Kind | ss_0p63v_125c | tt_0p70v_25c |
|---|---|---|
| energy | 0.0515 fJ, CLK fall under (!D * QN) at 320 ps (0.6694 to 0.6180) | 0.0567 fJ, the same table (0.8249 to 0.7682) |
| delay | 0.485 ps, QN fall (214.614 to 215.099) | 0.428 ps, QN fall (141.162 to 141.590) |
| slew | 0.144 ps, QN fall | 0.118 ps, QN fall |
| capacitance, leakage | equal | equal |

The held flop of the block check moved from +4.4 and +4.0 % to +2.9 and +2.6 %, and the divider
from +10.3 and +10.4 % (listed) to +9.8 and +9.9 % (pass).

## 8. Other Corners

In the development tree at commit 97ec610, `make -j5 all` characterised both cells at all five
corners, and `bin/egwatt check CORNER CELL` ran every own check of each cell at the three corners
outside the CI sample. Every check passed. The halving test chose 1 ps for DFFHQNx1 at every corner
(2 ps at ff_0p77v_0c before the held point joined the test, where the held D fall then stopped its
index points) and 1 ps for ICGx1, 0.5 ps at ff_0p77v_0c. No index point was added.

| Corner | Cell | Checks passed | Worst off-grid delay | Kit medians: arc, held, leakage |
|---|---|---:|---:|---|
| ss_0p567v_125c | DFFHQNx1 | 14 of 14 | 1.06 % | not shipped |
| ss_0p567v_125c | ICGx1 | 15 of 15 | 1.50 % | not shipped |
| ss_0p63v_100c | DFFHQNx1 | 17 of 17 | 1.06 % | 2.11, 4.28, 23.9 % |
| ss_0p63v_100c | ICGx1 | 18 of 18 | 1.43 % | 2.17, 3.67, 22.6 % |
| ff_0p77v_0c | DFFHQNx1 | 17 of 17 | 1.15 % | 1.51, 3.80, 19.9 % |
| ff_0p77v_0c | ICGx1 | 18 of 18 | 1.80 % | 2.18, 3.67, 20.4 % |

The ICGx1 ENA fall under (!SE * CLK) at ff_0p77v_0c falls from 0.298 fJ at 5 ps to 0.105 fJ at
320 ps (Egwatt Design Review, section 5, H8). The block check, the timed paths and signoff were not
run at these corners.
