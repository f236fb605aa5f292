# Accuracy of the CI Sample

The figures below come from a run of `.ci/run` on a clean clone of commit 9b2d97c on 2026-12-21,
with the locked specification folder beside it, HOME empty, and the run held to two cores by
`taskset -c 0,1`. Both cells of the sample, DFFHQNx1_ASAP7_75t_R and ICGx1_ASAP7_75t_R, were
characterised afresh at both sample corners with their arcs, held events, leakage and capacitance.
`make -j2 check` took 2062 s and the whole of `.ci/run` 2065 s (34.4 min), against the 60-minute
limit of CI. A `make -j2 sample` after touching `config/corners.tcl` in the same clone took 7.1 s
and ran no bench. `tclsh tests/all.tcl` ended with 853 passed, 0 failed, 0 skipped.

## 1. Own Checks

Each row gives the worst error with its written and reference values, and the median error, as the
check printed them in `build/reports/own_CORNER_CELL.txt`. Every check passed at both corners, but
for the listed check of repeated data glitches, which stands on `signoff/pending` at both corners
with the figures of its rows. A worst error above the percentage bound passed by the absolute floor.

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
| data glitches against direct runs | 5.0 % or 0.01 | 1.02 % (0.650813 against 0.644234) | 0.40 % | 0.69 % (0.751374 against 0.756567) | 0.43 % |
| repeated data glitches | 5.0 % or 0.01 | listed 15.63 % (0.751851 against 0.650224) | 7.49 % | listed 14.94 % (0.93933 against 0.817243) | 7.36 % |
| leakage against hold | 5.0 % or 1.0 | 0.01 % (4530.42 against 4531.04) | 0.0022 % | 0.15 % (162.116 against 162.357) | 0.05 % |
| charged per state, held events | 1.0 % or 0.0 | 0.00045 % (0.100728 against 0.100729) | 3.7e-05 % | 0.0018 % (0.0187436 against 0.018744) | 6.3e-05 % |
| charged per state, leakage | 1.0 % or 0.0 | 0.0001 % (3914.32 against 3914.32) | 4.2e-05 % | 0.00031 % (163.048 against 163.048) | 0.00017 % |

The data-glitch check ran 22 sequences at each corner, from (CLK * !D * QN) and from
(CLK * D * !QN), the D edge, its return and the CLK fall at three equal slews and eight unequal pairs.
The repeated glitches charge the rise, fall and rise from (CLK * !D * QN) +12.99 % (tt) and +13.50 %
(ss), and two rises and falls +14.94 % and +15.63 % (`doc/method.rst` section 3). The second
simulation runs the held tables with an excess term too, the returning D edges of DFFHQNx1 and the
arming ENA and SE falls of ICGx1.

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
| DFFHQNx1 | kit held energy | 98 | 3.33 % | 80.76 % | median 40 % |
| DFFHQNx1 | kit leakage | 8 | 27.00 % | 30.37 % | median 40 % |
| ICGx1 | kit arc energy | 147 | 1.74 % | 15.11 % | median 40 % |
| ICGx1 | kit held energy | 126 | 3.03 % | 6113 % | median 40 % |
| ICGx1 | kit leakage | 12 | 26.30 % | 29.68 % | median 40 % |

The worst held entry of DFFHQNx1 is the D fall with CLK and QN high, which holds the excess of the
CLK fall after it (`doc/method.rst` sections 3 and 10). The worst held entry of ICGx1 is an ENA rise
with SE high, where Egwatt writes 0.00023 fJ and the kit 0.0000037 fJ. The arming cycles lie within
2.0 to 2.2 % of the kit at their median and 6.5 % at worst.

## 3. Block Power at 1 GHz

OpenSTA's internal plus switching power of the block's instances against the ngspice VDD power less
the power of a clock-stopped span of the same run, in uW (`build/reports/block_CORNER.txt`).

| Block, corner | ngspice | OpenSTA | Error | Visited weighting | Visited error | Verdict |
|---|---:|---:|---:|---:|---:|---|
| held flop, ss_0p63v_125c | 0.9247 | 0.9516 | +2.90 % | 0.9516 | +2.90 % | pass |
| divide-by-2, ss | 1.9371 | 2.1356 | +10.25 % | 1.9556 | +0.95 % | listed |
| gated, ENA high, ss | 4.9246 | 5.0061 | +1.66 % | 5.0061 | +1.66 % | pass |
| gated, ENA low, ss | 0.2633 | 3.0893 | +1073 % | 0.2649 | +0.60 % | listed |
| gated, ENA low, GCLK given, ss | 0.2633 | 0.2649 | +0.60 % | 0.2649 | +0.60 % | pass |
| gated, test mode, ss | 4.9246 | 3.8383 | -22.06 % | 5.0060 | +1.65 % | listed |
| gated, test mode, GCLK given, ss | 4.9246 | 5.0060 | +1.65 % | 5.0060 | +1.65 % | pass |
| gated, ENA toggled, ss | 3.2442 | 4.2782 | +31.87 % | 3.2748 | +0.94 % | listed |
| gated, ENA toggled, GCLK given, ss | 3.2442 | 3.2801 | +1.11 % | 3.2748 | +0.94 % | pass |
| held flop, tt_0p70v_25c | 1.1699 | 1.2005 | +2.62 % | 1.2005 | +2.62 % | pass |
| divide-by-2, tt | 2.4326 | 2.6823 | +10.26 % | 2.4517 | +0.79 % | listed |
| gated, ENA high, tt | 6.2305 | 6.3248 | +1.51 % | 6.3248 | +1.51 % | pass |
| gated, ENA low, tt | 0.3293 | 3.9076 | +1087 % | 0.3316 | +0.69 % | listed |
| gated, ENA low, GCLK given, tt | 0.3293 | 0.3316 | +0.69 % | 0.3316 | +0.69 % | pass |
| gated, test mode, tt | 6.2305 | 4.8677 | -21.87 % | 6.3246 | +1.51 % | listed |
| gated, test mode, GCLK given, tt | 6.2305 | 6.3246 | +1.51 % | 6.3246 | +1.51 % | pass |
| gated, ENA toggled, tt | 4.1039 | 5.4067 | +31.75 % | 4.1392 | +0.86 % | listed |
| gated, ENA toggled, GCLK given, tt | 4.1039 | 4.1485 | +1.09 % | 4.1392 | +0.86 % | pass |

The listed cases stand on `signoff/pending` with these figures. The gated cases miss by OpenSTA's
own activities for GCLK and the flops behind it, and pass with GCLK's activity set on the gate's
pin. The divide-by-2 misses by OpenSTA's independent weighting of the when-states, which charges a
quarter of its D edges the excess of the returning D fall (`doc/method.rst` section 11).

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

## 7. Data Glitches and Cycles at the Five Release Corners

In the development tree at commit 9b2d97c, `make -j6 all` characterised both cells at all five
corners, and `bin/egwatt check CORNER CELL` ran every own check of each cell at each corner. Every
check passed at every corner, but for the listed check of repeated data glitches.

The data-glitch check runs, from (CLK * !D * QN) and from (CLK * D * !QN), the D edge, its return and
the CLK fall in one ngspice run at 11 pairs of data and clock slews. The same check was run on the
libraries written before the returning edges were booked. The repeated glitches are the rise, fall
and rise (three edges) and two rises and falls (four edges) before the CLK fall from (CLK * !D * QN)
at 28.3 ps. The excess after the D fall is read at 80 ps at every corner (`doc/method.rst` section 3).

| Corner | Glitches before: rows missed, worst | Glitches now: worst | Three edges | Four edges | Written excess (fJ) |
|---|---|---:|---:|---:|---:|
| tt_0p70v_25c | 11 of 22, -9.13 % | -0.69 % | +12.99 % | +14.94 % | 0.0745 |
| ss_0p63v_125c | 11 of 22, -9.41 % | +1.02 % | +13.50 % | +15.63 % | 0.0628 |
| ss_0p567v_125c | 11 of 22, -9.56 % | +1.14 % | +13.55 % | +15.75 % | 0.0507 |
| ss_0p63v_100c | 11 of 22, -9.46 % | +1.02 % | +13.57 % | +15.76 % | 0.0623 |
| ff_0p77v_0c | 11 of 22, -8.73 % | -0.67 % | +12.21 % | +13.95 % | 0.0900 |

The rows that missed before were the 11 of the sequence from (CLK * !D * QN); the mirrored sequence
was within 0.91 % then and is within 0.69 % now. The repeated sequences from (CLK * D * !QN) are
within 1.86 %.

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

The same development run checked both cells at the three corners outside the CI sample. Every check
passed, but for the listed check of repeated data glitches of DFFHQNx1, which stands on
`signoff/pending` at each corner. The halving test chose 1 ps for DFFHQNx1 at every corner and 1 ps
for ICGx1, 0.5 ps at ff_0p77v_0c. No index point was added.

| Corner | Cell | Checks passed | Worst off-grid delay | Kit medians: arc, held, leakage |
|---|---|---:|---:|---|
| ss_0p567v_125c | DFFHQNx1 | 15 of 16, 1 listed | 1.06 % | not shipped |
| ss_0p567v_125c | ICGx1 | 16 of 16 | 1.50 % | not shipped |
| ss_0p63v_100c | DFFHQNx1 | 18 of 19, 1 listed | 1.06 % | 2.11, 3.94, 23.9 % |
| ss_0p63v_100c | ICGx1 | 19 of 19 | 1.43 % | 2.19, 3.63, 22.6 % |
| ff_0p77v_0c | DFFHQNx1 | 18 of 19, 1 listed | 1.15 % | 1.51, 3.65, 19.9 % |
| ff_0p77v_0c | ICGx1 | 19 of 19 | 1.80 % | 2.20, 3.92, 20.4 % |

The worst ICGx1 off-grid energy at ff_0p77v_0c is GCLK's fall at the geometric middles of the last
slew and load intervals, -0.0480 against -0.0406 fJ, 0.0074 fJ apart, which passes by the 0.01 fJ
floor. The block check, the timed paths and signoff were not run at these corners.
