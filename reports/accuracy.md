# Accuracy of the CI Sample

The figures below come from a run of `.ci/run` on a clean clone of commit 5a6be00 on 2026-12-22,
with the locked specification folder beside it, HOME empty, and the run held to two cores by
`taskset -c 0,1`. Both cells of the sample, DFFHQNx1_ASAP7_75t_R and ICGx1_ASAP7_75t_R, were
characterised afresh at both sample corners with their arcs, held events, leakage and capacitance.
`make -j2 check` took 1839 s and the whole of `.ci/run` 1841 s (30.7 min), against the 60-minute
limit of CI. A `make -j2 sample` after touching `config/corners.tcl` in the same clone took 8.8 s
and ran no bench. `tclsh tests/all.tcl` ended with 864 passed, 0 failed, 0 skipped.

## 1. Own Checks

Each row gives the worst error with its written and reference values, and the median error, as the
check printed them in `build/reports/own_CORNER_CELL.txt`. Every check passed at both corners, but
for the listed sequences of DFFHQNx1 from (CLK * !D * QN), which stand on `signoff/pending` with the
figures of their rows. A worst error above the percentage bound passed by the absolute floor.

### 1.1 DFFHQNx1_ASAP7_75t_R

| Check | Bound | ss_0p63v_125c worst | ss median | tt_0p70v_25c worst | tt median |
|---|---|---|---|---|---|
| leakage states | 0.1 % or 0.0 | 0.0001 % (3914.32 against 3914.32) | 4.2e-05 % | 0.00031 % (163.048 against 163.048) | 0.00017 % |
| bench bookkeeping | 0.1 % or 0.0 | 6.4e-05 % (0.771239 against 0.771239) | 2.8e-05 % | 0.00049 % (1.00117 against 1.00117) | 3.9e-05 % |
| bench bookkeeping, held | 0.1 % or 0.0 | 0.00038 % (0.131099 against 0.131099) | 4.8e-05 % | 0.0005 % (0.100032 against 0.100032) | 4.9e-05 % |
| off-grid delay | 5.0 % or 2.0 | 1.05 % (155.644 against 157.302) | 0.32 % | 1.11 % (107.096 against 108.3) | 0.41 % |
| off-grid slew | 5.0 % or 2.0 | 0.90 % (37.8203 against 38.1638) | 0.23 % | 0.76 % (22.4728 against 22.6442) | 0.19 % |
| off-grid energy | 5.0 % or 0.01 | 0.28 % (0.789575 against 0.787363) | 0.07 % | 0.22 % (0.96282 against 0.960731) | 0.10 % |
| off-grid held energy, rise | 5.0 % or 0.01 | 1.15 % (0.256658 against 0.253734) | 0.11 % | 1.04 % (0.310512 against 0.307306) | 0.30 % |
| off-grid held energy, fall | 5.0 % or 0.01 | 1.32 % (0.0741435 against 0.0751363) | 0.11 % | 2.42 % (0.100443 against 0.102931) | 0.13 % |
| second simulation energy | 1.0 % or 0.001 | 0.32 % (0.763136 against 0.765556) | 0.13 % | 0.36 % (0.954027 against 0.957469) | 0.24 % |
| second simulation held energy | 1.0 % or 0.001 | 0.34 % (0.214235 against 0.214969) | 0.05 % | 0.16 % (0.460472 against 0.461203) | 0.07 % |
| second simulation peak current | 5.0 % or 0.0 | 0.12 % (0.0266357 against 0.026605) | 0.05 % | 0.27 % (7.093e-06 against 7.07368e-06) | 0.06 % |
| data glitches, D rise from (CLK * !D * QN) | 5.0 % or 0.01 | listed 6.90 % (0.60253 against 0.647164) | 6.56 % | listed 7.05 % (0.764585 against 0.822542) | 6.69 % |
| the same, allowance | 5.0 % or 0.05 | 6.54 % (0.670091 against 0.71694) | 6.56 % | listed 6.68 % (0.828109 against 0.887371) | 6.69 % |
| data glitches, D fall from (CLK * D * !QN) | 5.0 % or 0.01 | 1.15 % (0.642285 against 0.649764) | 1.02 % | 1.72 % (0.743556 against 0.756567) | 1.50 % |
| one data edge, D rise from (CLK * !D * QN) | 5.0 % or 0.01 | 0.15 % (0.726791 against 0.725717) | 0.15 % | 0.20 % (0.921191 against 0.919379) | 0.20 % |
| three data edges, D rise from (CLK * !D * QN) | 5.0 % or 0.01 | listed 6.83 % (0.778601 against 0.728827) | 6.83 % | listed 6.57 % (0.980839 against 0.920339) | 6.57 % |
| the same, allowance | 5.0 % or 0.05 | 6.83 % (0.778601 against 0.728827) | 6.83 % | listed 6.57 % (0.980839 against 0.920339) | 6.57 % |
| four data edges, D rise from (CLK * !D * QN) | 5.0 % or 0.01 | 0.68 % (0.654657 against 0.650224) | 0.68 % | 0.48 % (0.821193 against 0.817243) | 0.48 % |
| one data edge, D fall from (CLK * D * !QN) | 5.0 % or 0.01 | 0.47 % (0.98525 against 0.989859) | 0.47 % | 0.73 % (1.24632 against 1.25549) | 0.73 % |
| three data edges, D fall from (CLK * D * !QN) | 5.0 % or 0.01 | 0.33 % (0.995074 against 0.991836) | 0.33 % | 0.22 % (1.25694 against 1.25975) | 0.22 % |
| four data edges, D fall from (CLK * D * !QN) | 5.0 % or 0.01 | 0.05 % (0.584316 against 0.584604) | 0.05 % | 0.39 % (0.740376 against 0.743268) | 0.39 % |
| leakage against hold | 5.0 % or 1.0 | 0.01 % (4530.42 against 4531.04) | 0.0022 % | 0.15 % (162.116 against 162.357) | 0.05 % |
| charged per state, held events | 1.0 % or 0.0 | 0.00045 % (0.100728 against 0.100729) | 3.7e-05 % | 0.0018 % (0.0187436 against 0.018744) | 6.3e-05 % |
| charged per state, leakage | 1.0 % or 0.0 | 0.0001 % (3914.32 against 3914.32) | 4.2e-05 % | 0.00031 % (163.048 against 163.048) | 0.00017 % |

The data-glitch check ran 13 runs from each state at each corner: the D edge, its return and the
CLK fall at three equal slews and eight unequal pairs of data and clock slew, and the two D edges at
(250, 20) and (20, 250) ps with the clock at 28.3 ps. The other sequences ran at 28.3 ps. Every
sequence is also judged against the specification's allowance of 5 % or 0.05 fJ; the allowance
results of the sequences that pass their own bound pass too and are left out of the table. The rise
and fall from (CLK * !D * QN) is charged -6.42 to -7.05 % (tt) and -6.37 to -6.90 % (ss) at its 13
runs, and the rise, fall and rise +6.57 % and +6.83 % (`doc/method.rst` section 3). The second
simulation runs the held tables with an excess term too, the returning D edges of DFFHQNx1, with the
CLK fall and the D edge back after each, and the arming ENA and SE falls of ICGx1.

### 1.2 ICGx1_ASAP7_75t_R

| Check | Bound | ss_0p63v_125c worst | ss median | tt_0p70v_25c worst | tt median |
|---|---|---|---|---|---|
| leakage states | 0.1 % or 0.0 | 0.00028 % (10371.1 against 10371.1) | 3.9e-05 % | 0.00019 % (231.06 against 231.06) | 0.0001 % |
| bench bookkeeping | 0.1 % or 0.0 | 0.00047 % (0.100734 against 0.100734) | 6.2e-05 % | 0.00043 % (-0.105725 against -0.105725) | 6.9e-05 % |
| bench bookkeeping, held | 0.1 % or 0.0 | 0.00046 % (1.01465 against 1.01465) | 6.7e-05 % | 0.00038 % (1.29991 against 1.29991) | 5.9e-05 % |
| off-grid delay | 5.0 % or 2.0 | 1.40 % (52.1365 against 52.8775) | 0.26 % | 1.54 % (36.0091 against 36.5742) | 0.35 % |
| off-grid slew | 5.0 % or 2.0 | 0.66 % (21.7707 against 21.9163) | 0.06 % | 0.46 % (41.0708 against 40.883) | 0.06 % |
| off-grid energy | 5.0 % or 0.01 | 5.42 % (0.0560387 against 0.0531561) | 0.93 % | 2.53 % (0.0994626 against 0.0970058) | 0.98 % |
| off-grid held energy, rise | 5.0 % or 0.01 | 2.27 % (0.059211 against 0.0578972) | 0.20 % | 0.53 % (-0.200705 against -0.201765) | 0.29 % |
| off-grid held energy, fall | 5.0 % or 0.01 | 0.33 % (1.12723 against 1.12356) | 0.06 % | 0.23 % (1.4024 against 1.39913) | 0.09 % |
| second simulation energy | 1.0 % or 0.001 | 0.76 % (-0.0584637 against -0.0589119) | 0.16 % | 0.08 % (0.0679314 against 0.0679874) | 0.02 % |
| second simulation held energy | 1.0 % or 0.001 | 0.42 % (1.21759 against 1.22275) | 0.04 % | 0.89 % (0.885188 against 0.893113) | 0.27 % |
| second simulation peak current | 5.0 % or 0.0 | 0.13 % (0.0236553 against 0.0236869) | 0.01 % | 0.07 % (0.0883642 against 0.0883054) | 0.03 % |
| armed cycles against direct runs | 5.0 % or 0.01 | 3.15 % (1.7644 against 1.82177) | 0.61 % | 2.48 % (2.19883 against 2.25469) | 0.49 % |
| enabled cycles against direct runs | 5.0 % or 0.01 | 0.62 % (0.844626 against 0.839443) | 0.33 % | 0.43 % (1.05424 against 1.0497) | 0.32 % |
| leakage against hold | 5.0 % or 1.0 | 0.01 % (6321.55 against 6320.67) | 0.0029 % | 0.28 % (215.127 against 215.726) | 0.08 % |
| charged per state, held events | 1.0 % or 0.0 | 0.0015 % (0.0053012 against 0.00530112) | 0.00015 % | 0.00056 % (0.0080209 against 0.00802095) | 0.00016 % |
| charged per state, leakage | 1.0 % or 0.0 | 0.00028 % (10371.1 against 10371.1) | 3.9e-05 % | 0.00019 % (231.06 against 231.06) | 0.0001 % |

The worst ICGx1 off-grid energy at ss_0p63v_125c is the GCLK rise at the geometric middles of the
middle slew interval and the first load interval, 0.0029 fJ apart, which passes by the 0.01 fJ
floor. The armed-cycle check ran 46 cycles at each corner, the enabling and disabling cycles of ENA
and of SE at three equal slews and eight unequal pairs, and two disabling cycles at a second load.
Its worst row at both corners is the disabling cycle with ENA at 20 ps and CLK at 320 ps, charged
the excess of the flip at the clock slew of 160 ps (section 7). The enabled-cycle check ran 18
cycles at each corner, six in each enabling state.

## 2. Kit Medians at tt_0p70v_25c

The kit comparison charges each event, or each arming and enabled clock cycle, under each library's
own booking (`doc/method.rst` sections 10.1 and 10.2).

| Cell | Verdict | Entries | Median | Worst | Bound |
|---|---|---:|---:|---:|---|
| DFFHQNx1 | kit arc energy | 98 | 1.32 % | 5.19 % | median 40 % |
| DFFHQNx1 | kit held energy | 98 | 4.03 % | 49.95 % | median 40 % |
| DFFHQNx1 | kit leakage | 8 | 27.00 % | 30.37 % | median 40 % |
| ICGx1 | kit arc energy | 147 | 1.74 % | 15.11 % | median 40 % |
| ICGx1 | kit held energy | 126 | 3.03 % | 6113 % | median 40 % |
| ICGx1 | kit leakage | 12 | 26.30 % | 29.68 % | median 40 % |

The worst held entry of DFFHQNx1 is the D rise with CLK and QN high at 80 ps, -0.0418 fJ against the
kit's -0.0835 fJ. The D fall with CLK and QN high, which holds half the recharge of the CLK fall
after it less half the saving of the D rise after it (`doc/method.rst` sections 3 and 10), lies 13.0
to 13.7 % above the kit's entries. The worst held entry of ICGx1 is an ENA rise
with SE high, where Egwatt writes 0.00023 fJ and the kit 0.0000037 fJ. The arming cycles lie within
2.0 to 2.2 % of the kit at their median and 6.5 % at worst.

## 3. Block Power at 1 GHz

OpenSTA's internal plus switching power of the block's instances against the ngspice VDD power less
the power of a clock-stopped span of the same run, in uW (`build/reports/block_CORNER.txt`).

| Block, corner | ngspice | OpenSTA | Error | Visited weighting | Visited error | Verdict |
|---|---:|---:|---:|---:|---:|---|
| held flop, ss_0p63v_125c | 0.9247 | 0.9516 | +2.90 % | 0.9516 | +2.90 % | pass |
| divide-by-2, ss | 1.9371 | 2.1290 | +9.91 % | 1.9290 | -0.42 % | pass |
| gated, ENA high, ss | 4.9246 | 5.0061 | +1.66 % | 5.0061 | +1.66 % | pass |
| gated, ENA low, ss | 0.2633 | 3.0893 | +1073 % | 0.2649 | +0.60 % | listed |
| gated, ENA low, GCLK given, ss | 0.2633 | 0.2649 | +0.60 % | 0.2649 | +0.60 % | pass |
| gated, test mode, ss | 4.9246 | 3.8383 | -22.06 % | 5.0060 | +1.65 % | listed |
| gated, test mode, GCLK given, ss | 4.9246 | 5.0060 | +1.65 % | 5.0060 | +1.65 % | pass |
| gated, ENA toggled, ss | 3.2442 | 4.2782 | +31.87 % | 3.2748 | +0.94 % | listed |
| gated, ENA toggled, GCLK given, ss | 3.2442 | 3.2801 | +1.11 % | 3.2748 | +0.94 % | pass |
| held flop, tt_0p70v_25c | 1.1699 | 1.2005 | +2.62 % | 1.2005 | +2.62 % | pass |
| divide-by-2, tt | 2.4326 | 2.6739 | +9.92 % | 2.4183 | -0.59 % | pass |
| gated, ENA high, tt | 6.2305 | 6.3248 | +1.51 % | 6.3248 | +1.51 % | pass |
| gated, ENA low, tt | 0.3293 | 3.9076 | +1087 % | 0.3316 | +0.69 % | listed |
| gated, ENA low, GCLK given, tt | 0.3293 | 0.3316 | +0.69 % | 0.3316 | +0.69 % | pass |
| gated, test mode, tt | 6.2305 | 4.8677 | -21.87 % | 6.3246 | +1.51 % | listed |
| gated, test mode, GCLK given, tt | 6.2305 | 6.3246 | +1.51 % | 6.3246 | +1.51 % | pass |
| gated, ENA toggled, tt | 4.1039 | 5.4067 | +31.75 % | 4.1392 | +0.86 % | listed |
| gated, ENA toggled, GCLK given, tt | 4.1039 | 4.1485 | +1.09 % | 4.1392 | +0.86 % | pass |

The listed cases stand on `signoff/pending` with these figures. The gated cases miss by OpenSTA's
own activities for GCLK and the flops behind it, and pass with GCLK's activity set on the gate's
pin. The divide-by-2 lies 0.08 % under its bound by OpenSTA's independent weighting of the
when-states, and 0.0019 uW of it (tt) is the part of the recharge that the returning D fall holds
(`doc/method.rst` section 11).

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
reference, logic and faults passed. In arcs 65 of 69 items passed. The four that failed stand on
`signoff/pending` as `tool:` rows. The energy items of ENA and SE of ICGx1 at tt_0p70v_25c read the
rise plus fall of the arming groups (!SE * CLK) and (!ENA * CLK) as the energy of the data edges
alone (0.39 to 0.52 fJ), while those groups also hold the excess of the latch flip to 0 that the
edges arm (written 1.644 and 1.688 fJ at 5 ps). The energy items of GCLK at both corners read
GCLK's rise plus fall as the enabled clock edges alone (0.91 to 1.61 fJ), while GCLK's fall holds
the enabled fall less the flip to 1 that the CLK fall groups under the enabling whens hold (written
-0.118 and -0.171 fJ at 5 ps). The own armed-cycle check, the enabled-cycle check and the block case
with ENA high stand in for them. Signoff noted that the library leaves out the setup and hold arcs of
D, ENA and SE, which the constraint benches will add.

## 6. Step and Index Points

The halving test chose 1 ps for DFFHQNx1 at both corners and for ICGx1 at ss_0p63v_125c (energy
moved 0.0040 fJ from 1 to 0.5 ps), and 0.5 ps for ICGx1 at tt_0p70v_25c (0.0126 fJ from 1 to 0.5
ps, 0.0029 fJ from 0.5 to 0.25 ps). No index point was added to any table.

## 7. D Sequences and Cycles at the Five Release Corners

In the development tree at commit b7756ee, `make -j6 all` characterised both cells at all five
corners, and `bin/egwatt check CORNER CELL` ran every own check of DFFHQNx1 at each corner. Every
check passed at every corner, but for the listed sequences from (CLK * !D * QN). The ICGx1 checks
below ran in the same tree on the libraries of commit 5a8f51a, whose ICGx1 tables are the same.

The sequences from (CLK * !D * QN) are charged as below, in % of one ngspice run of all their edges:
the rise and fall over its 13 runs, the others at 28.3 ps, and the worst row in fJ. The CLK fall's
excess E_a is read at 80 ps at every corner, and the D fall under (CLK * QN) books half of it less
half the D rise's saving E_b (`doc/method.rst` section 3).

| Corner | One edge | Rise and fall | Rise, fall and rise | Two rises and falls | Worst (fJ) | Allowance |
|---|---:|---:|---:|---:|---:|---|
| tt_0p70v_25c | +0.20 % | -6.42 to -7.05 % | +6.57 % | +0.48 % | +0.0605 | past, listed |
| ss_0p63v_125c | +0.15 % | -6.37 to -6.90 % | +6.83 % | +0.68 % | +0.0498 | within |
| ss_0p567v_125c | +0.12 % | -6.36 to -7.04 % | +6.84 % | +0.72 % | +0.0401 | within |
| ss_0p63v_100c | +0.18 % | -6.44 to -7.05 % | +6.87 % | +0.69 % | +0.0499 | within |
| ff_0p77v_0c | +0.17 % | -5.54 to -6.76 % | +6.16 % | +0.37 % | +0.0719 | past, listed |

The rise and fall and the rise, fall and rise miss the own bound at every corner and stand on
`signoff/pending`. The sequences from (CLK * D * !QN) are charged within 1.73 % at every corner.

The armed and enabled cycles of ICGx1, whose booking this change left alone, are given below in fJ,
at 0.72 fF, for ENA with SE low, charged by the written groups against one ngspice run of both edges
(`build/reports/own_CORNER_ICGx1_ASAP7_75t_R.txt`). The excess of the flip to 0 is read at a clock
slew of 160 ps at every corner. The errors of the cycles of SE lie within 0.09 % of these.

| Corner | Cycle, ENA and CLK slews (ps) | Charged | ngspice | Error |
|---|---|---:|---:|---:|
| ff_0p77v_0c | enable, 250 and 20 | 1.9239 | 1.9291 | -0.27 % |
| ff_0p77v_0c | disable, 250 and 20 | 2.6667 | 2.5938 | +2.81 % |
| ff_0p77v_0c | enable, 7 and 110 | 1.9200 | 1.9217 | -0.09 % |
| ff_0p77v_0c | disable, 20 and 320 | 3.3247 | 3.4507 | -3.65 % |
| ss_0p63v_125c | enable, 250 and 20 | 1.1155 | 1.1174 | -0.17 % |
| ss_0p63v_125c | disable, 250 and 20 | 1.5208 | 1.5014 | +1.29 % |
| ss_0p63v_125c | disable, 20 and 320 | 1.7644 | 1.8218 | -3.15 % |
| tt_0p70v_25c | enable, 250 and 20 | 1.4110 | 1.4166 | -0.39 % |
| tt_0p70v_25c | disable, 250 and 20 | 1.9318 | 1.9182 | +0.71 % |
| tt_0p70v_25c | disable, 20 and 320 | 2.1988 | 2.2547 | -2.48 % |
| ss_0p63v_100c | enable, 250 and 20 | 1.0934 | 1.0974 | -0.37 % |
| ss_0p63v_100c | disable, 20 and 320 | 1.6747 | 1.7193 | -2.59 % |
| ss_0p567v_125c | enable, 250 and 20 | 0.8734 | 0.8755 | -0.25 % |
| ss_0p567v_125c | disable, 20 and 320 | 1.3079 | 1.3366 | -2.15 % |

Every armed cycle passed at every corner. The enabling cycles lie within 0.50 %, and the worst
disabling cycle at each corner is the one with the clock at 320 ps, whose excess lies furthest from
its value at 160 ps. The enabled cycles lie within 0.65 % at every corner.

## 8. Other Corners

The same development run checked both cells at the three corners outside the CI sample. Every
check passed, but for the listed sequences of DFFHQNx1, which stand on `signoff/pending` at each
corner. The halving test chose 1 ps for DFFHQNx1 at every corner and 1 ps for ICGx1, 0.5 ps at
ff_0p77v_0c. No index point was added.

| Corner | Cell | Results passed | Worst off-grid delay | Kit medians: arc, held, leakage |
|---|---|---:|---:|---|
| ss_0p567v_125c | DFFHQNx1 | 28 of 30, 2 listed | 1.06 % | not shipped |
| ss_0p567v_125c | ICGx1 | 16 of 16 | 1.50 % | not shipped |
| ss_0p63v_100c | DFFHQNx1 | 31 of 33, 2 listed | 1.06 % | 2.11, 4.28, 23.9 % |
| ss_0p63v_100c | ICGx1 | 19 of 19 | 1.43 % | 2.19, 3.63, 22.6 % |
| ff_0p77v_0c | DFFHQNx1 | 29 of 33, 4 listed | 1.15 % | 1.51, 4.37, 19.9 % |
| ff_0p77v_0c | ICGx1 | 19 of 19 | 1.80 % | 2.20, 3.92, 20.4 % |

The worst ICGx1 off-grid energy at ff_0p77v_0c is GCLK's fall at the geometric middles of the last
slew and load intervals, -0.0480 against -0.0406 fJ, 0.0074 fJ apart, which passes by the 0.01 fJ
floor. The block check, the timed paths and signoff were not run at these corners.
