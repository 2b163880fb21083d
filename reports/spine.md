# pisublib spine report: sg13g2_inv_1 and sg13g2_nand2_1, cornerMOSlv mos_tt, 25 C

Made by `make samples` on 2026-12-17 at commit 467c8c6; every figure below comes from that run's
ngspice, OpenSTA, Yosys, Magic and netgen runs. Plain (not extracted) kit netlists.

## Gates
| gate | subject | verdict | summary |
|---|---|---|---|
| lint | 1p20V | PASS | no problems |
| unseen points | 1p20V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.6781 at sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 A input fall delay at (4.851e-10 s, 1.702e-14 F) |
| entry types | 1p20V | PASS | entry types (30% on capacitances): PASS, worst 0.1091 at sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/B rise_capacitance rise (written 3.6971e-15, measured 3.5799e-15, error 3.3%) |
| OpenSTA reads Liberty and SDF | 1p20V | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 1p20V | PASS | 20 sg13g2_inv_1, 28 sg13g2_nand2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| lint | 0p30V | PASS | no problems |
| unseen points | 0p30V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.5136 at sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A input fall delay at (6.085e-06 s, 5.572e-15 F) |
| entry types | 0p30V | PASS | entry types (30% on capacitances): PASS, worst 0.1289 at sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/A fall_capacitance fall (written 3.1809e-15, measured 3.0625e-15, error 3.9%) |
| OpenSTA reads Liberty and SDF | 0p30V | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 0p30V | PASS | 20 sg13g2_inv_1, 28 sg13g2_nand2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| timed paths | both supplies | PASS | worst 6.93 % at ('chain', '0p30V', 'fall') |
| kit median | 1p20V | PASS | kit median (plain netlists, 25 %): PASS, worst 0.06315 at sg13g2_inv_1 A->Y fall_transition |
| layout vs netlist | kit GDS | PASS | 4 cells of 2 written libraries match the netlist characterised |
| device playback | five corners | PASS | 58 device sets; worst 3.87% (sg13_lv_nmos W0.74u L0.143u ng1 at mos_ff, at Vgs/Vds/Vsb (0.3, 0.29, 0.0)) |
| stack nodes (reported, not gated) | mos_tt | PASS | 18 rows: simulated stack nodes and the closed forms of Eqs. (11) and (16) |
| parameter checks | five corners | PASS | parameter checks: PASS, 290 rows |
| corner order | five corners | PASS | ff above tt above ss for both devices; sf and fs slow and fast on the right device |

## Index grids
The specification asks that the index grids match the shipped header's. Each written template holds
every index value of the shipped TIMING_DELAY_7x7ds1 template exactly (at a supply below the nominal
one, its input transitions times the stated factor), and more: a refinement pass, run before the
final sweep, inserts the geometric midpoint of each interval where the interpolation of the nodes
misses a training point on a grid line by more than half the specification's bound (2.5 % or 1 ps),
over a fixed number of rounds with a fixed cap of inserted values per axis. Round 1 trains on the
shipped (or scaled) grid itself; its worst miss, below, is what bilinear interpolation on that grid
alone gives at those points in this run.

### sg13g2_pisublib_tt_1p20V_25C (1.2 V)
- Input-transition index: the shipped one (the nominal supply).
- Template TIMING_DELAY_9x10_1p20V, 9 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.04239*, 0.06399*, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 2.199*, 4.837*, 10.64*, 23.4, 39, 64.8, 108, 180, 300
- Round 1 inserted 0.04239 ns into index_1
  (interval 0.0186 to 0.0966): sg13g2_inv_1 A input fall delay at (4.239e-11 s, 1e-15 F): interpolated 2.548e-11, run 2.798e-11, error 8.94 % (2.50 of half the bound).
- Round 1 inserted 4.837 fF into index_2
  (interval 1 to 23.4): sg13g2_inv_1 A input fall delay at (2.507e-09 s, 4.837e-15 F): interpolated 1.72e-10, run 2.08e-10, error 17.30 % (6.92 of half the bound).
- Round 2 inserted 0.06399 ns into index_1
  (interval 0.04239 to 0.0966): sg13g2_nand2_1 A input rise transition at (6.399e-11 s, 4.837e-15 F): interpolated 4.339e-11, run 4.227e-11, error 2.65 % (1.06 of half the bound).
- Round 2 inserted 10.64 fF into index_2
  (interval 4.837 to 23.4): sg13g2_inv_1 A input fall delay at (2.507e-09 s, 1.064e-14 F): interpolated 3.008e-10, run 3.222e-10, error 6.63 % (2.65 of half the bound).
- Round 2 inserted 2.199 fF into index_2
  (interval 1 to 4.837): sg13g2_inv_1 A input fall delay at (2.507e-09 s, 2.199e-15 F): interpolated 1.36e-10, run 1.405e-10, error 3.25 % (1.30 of half the bound).
- After the last round no training point missed half the bound.
- Round 1, on the shipped grid: worst training-point error 17.30 %: sg13g2_inv_1 A input fall delay at (2.507e-09 s, 4.837e-15 F): interpolated 1.72e-10, run 2.08e-10, error 17.30 % (6.92 of half the bound).
- Rounds: round 1 on a 7x7 grid, 84 training points an arc and edge, 78 misses; round 2 on a 8x8 grid, 112 training points an arc and edge, 77 misses; round 3 on a 9x10 grid, 161 training points an arc and edge, 0 misses.
- ngspice cost of this run (points = arc x edge x point; transients include both passes and retries):
  the shipped grid alone (round 1's node sweep) 294 points, 599 transients, 27.0 CPU s;
  with refinement: domain probe 54 points, 9.8 CPU s;
  refinement rounds 1506 points, 139.1 CPU s;
  final sweep 540 points, 1091 transients, 53.0 CPU s.

### sg13g2_pisublib_tt_0p30V_25C (0.3 V)
- Input-transition index: input-transition index = shipped index x 4000: the greater ratio of sg13g2_inv_1 output transitions at 0.3 V and 1.2 V driving 0.3 pF from a 0.0186 ns input (fall 3539.66 ns at 0.3 V, rise 1435.39 ns at 0.3 V, fall 0.895306 ns at 1.2 V, rise 1.20559 ns at 1.2 V), rounded up to two significant digits.
- Template TIMING_DELAY_16x12_0p30V, 16 x 12 (* inserted by this run):
  - index_1 (ns): 74.4, 112.3*, 169.6*, 256*, 386.4, 518.6*, 696, 957.6*, 1317.6, 1838*, 2563.2, 3599*, 5052, 7118*, 8449*, 10029.6
  - index_2 (fF): 1, 2.199*, 2.955*, 3.972*, 7.173*, 12.96*, 23.4, 39, 64.8, 108, 180, 300
- Round 1 inserted 169.6 ns into index_1
  (interval 74.4 to 386.4): sg13g2_inv_1 A input rise transition at (1.696e-07 s, 2.199e-15 F): interpolated 6.301e-08, run 5.158e-08, error 22.16 % (8.87 of half the bound).
- Round 1 inserted 7118 ns into index_1
  (interval 5052 to 10029.6): sg13g2_inv_1 A input fall delay at (7.118e-06 s, 2.199e-15 F): interpolated 2.037e-07, run 2.219e-07, error 8.23 % (3.29 of half the bound).
- Round 1 inserted 3599 ns into index_1
  (interval 2563.2 to 5052): sg13g2_inv_1 A input fall delay at (3.599e-06 s, 2.199e-15 F): interpolated 3.641e-07, run 3.788e-07, error 3.88 % (1.55 of half the bound).
- Round 1 inserted 518.6 ns into index_1
  (interval 386.4 to 696): sg13g2_nand2_1 B input rise transition at (5.186e-07 s, 2.199e-15 F): interpolated 1.458e-07, run 1.41e-07, error 3.40 % (1.36 of half the bound).
- Round 1 inserted 957.6 ns into index_1
  (interval 696 to 1317.6): sg13g2_nand2_1 B input fall transition at (9.576e-07 s, 3.9e-14 F): interpolated 3.105e-07, run 3.005e-07, error 3.32 % (1.33 of half the bound).
- Round 1 inserted 1838 ns into index_1
  (interval 1317.6 to 2563.2): sg13g2_nand2_1 A input fall transition at (1.838e-06 s, 1.08e-13 F): interpolated 6.74e-07, run 6.527e-07, error 3.26 % (1.30 of half the bound).
- Round 1 inserted 7.173 fF into index_2
  (interval 2.199 to 23.4): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 7.173e-15 F): interpolated 5.219e-07, run 7.621e-07, error 31.52 % (12.61 of half the bound).
- Round 2 inserted 112.3 ns into index_1
  (interval 74.4 to 169.6): sg13g2_nand2_1 A input fall transition at (1.123e-07 s, 2.199e-15 F): interpolated 3.11e-08, run 2.879e-08, error 8.02 % (3.21 of half the bound).
- Round 2 inserted 256 ns into index_1
  (interval 169.6 to 386.4): sg13g2_nand2_1 B input fall transition at (2.56e-07 s, 7.173e-15 F): interpolated 7.502e-08, run 7.076e-08, error 6.01 % (2.41 of half the bound).
- Round 2 inserted 8449 ns into index_1
  (interval 7118 to 10029.6): sg13g2_inv_1 A input fall delay at (8.449e-06 s, 2.199e-15 F): interpolated 1.319e-07, run 1.367e-07, error 3.52 % (1.41 of half the bound).
- Round 2 inserted 3.972 fF into index_2
  (interval 2.199 to 7.173): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 3.972e-15 F): interpolated 2.877e-07, run 3.249e-07, error 11.44 % (4.58 of half the bound).
- Round 2 inserted 12.96 fF into index_2
  (interval 7.173 to 23.4): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 1.296e-14 F): interpolated 1.255e-06, run 1.364e-06, error 8.05 % (3.22 of half the bound).
- Round 3 inserted 2.955 fF into index_2
  (interval 2.199 to 3.972): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 2.955e-15 F): interpolated 1.529e-07, run 1.597e-07, error 4.27 % (1.71 of half the bound).
- Inserted 2.199 fF into index_2 as the declared load floor of sg13g2_inv_1 (below).
- Inserted 2.199 fF into index_2 as the declared load floor of sg13g2_nand2_1 (below).
- After the last round no training point missed half the bound.
- Round 1, on the shipped (scaled) grid with the declared floors: worst training-point error 31.52 %: sg13g2_inv_1 A input fall delay at (1.003e-05 s, 7.173e-15 F): interpolated 5.219e-07, run 7.621e-07, error 31.52 % (12.61 of half the bound).
- Rounds: round 1 on a 7x8 grid, 84 training points an arc and edge, 121 misses; round 2 on a 13x9 grid, 187 training points an arc and edge, 134 misses; round 3 on a 16x11 grid, 294 training points an arc and edge, 2 misses; round 4 on a 16x12 grid, 325 training points an arc and edge, 0 misses.
- ngspice cost of this run (points = arc x edge x point; transients include both passes and retries):
  the shipped (scaled) grid alone, with the declared floors, (round 1's node sweep) 336 points, 683 transients, 33.7 CPU s;
  with refinement: domain probe 54 points, 9.8 CPU s;
  refinement rounds 3102 points, 288.5 CPU s;
  final sweep 1152 points, 2315 transients, 104.2 CPU s.

## Declared load floors (min_capacitance)
At a supply below threshold, a slow input and a light load give delays that change sign (the output
crosses 50 % before the input does), and near that zero line no table meets the relative bound. Each
output pin carries min_capacitance: the grid's first load where every delay of the cell is positive
at the largest input transition over the first load interval, or else the smallest probe load from
which they all are (measured by this run's domain probe). The unseen-points gate covers loads from it
up; the points below it are run and each miss stands on the unmet list.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1/Y: min_capacitance 2.199 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/Y: min_capacitance 2.199 fF.
  - sg13g2_inv_1 A input rise at 10029.6 ns: delay 2104.1 ns at 1.483 fF, 2235.14 ns at 2.199 fF.
  - sg13g2_inv_1 A input fall at 10029.6 ns: delay -114.787 ns at 1.483 fF, 24.9779 ns at 2.199 fF.
  - sg13g2_nand2_1 A input rise at 10029.6 ns: delay 2383.21 ns at 1.483 fF, 2504.18 ns at 2.199 fF.
  - sg13g2_nand2_1 A input fall at 10029.6 ns: delay -0.383286 ns at 1.483 fF, 125.929 ns at 2.199 fF.
  - sg13g2_nand2_1 B input rise at 10029.6 ns: delay 2791.27 ns at 1.483 fF, 2921.81 ns at 2.199 fF.
  - sg13g2_nand2_1 B input fall at 10029.6 ns: delay 160.239 ns at 1.483 fF, 278.646 ns at 2.199 fF.

## Kit median (1.20 V against the shipped typical corner at the 49 shipped nodes of every table)
- cell_rise: median error 3.8 % over every table of the type (limit 25 %)
- cell_fall: median error 4.3 % over every table of the type (limit 25 %)
- rise_transition: median error 4.1 % over every table of the type (limit 25 %)
- fall_transition: median error 4.1 % over every table of the type (limit 25 %)
- Each table's own median is judged against the same limit: 12 tables, greatest 6.3 %.

## Unseen points
Direct runs (an ngspice deck of the check's own, measured by `.meas`) at the gate's fixed positions:
at least one point in every interval of each axis of the refined grid, the four corner cells among
them, at fractions that neither the refinement pass nor the leave-out check ran.
- 1p20V: 204 gated comparisons over 12 tables (17 to 17 a table); worst error 4.13 % (0.68 of the bound, at sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 A input fall delay at (4.851e-10 s, 1.702e-14 F)).
  - Inside the shipped first load interval (1 fF to 23.4 fF): 96 comparisons, worst 4.13 %.
  - Below the declared floors: no point (no floor above the grid's first load).
  - At 4 grid nodes (48 comparisons) the same decks agree with the tables within 0.012 % (0.0255 ps at most).
- 0p30V: 384 gated comparisons over 12 tables (32 to 32 a table); worst error 2.57 % (0.51 of the bound, at sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A input fall delay at (6.085e-06 s, 5.572e-15 F)).
  - Inside the shipped first load interval (1 fF to 23.4 fF): 192 comparisons, worst 2.57 %.
  - Below the declared floors: 180 comparisons, 2 miss, worst 29.66 % (each miss on the unmet list).
  - At 4 grid nodes (48 comparisons) the same decks agree with the tables within 0.011 % (91.2 ps at most).

## Pin capacitance (written, from the transient sweeps' input charge)
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1/A: rise 3.75 fF, fall 3.751 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/A: rise 3.752 fF, fall 3.751 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/B: rise 3.697 fF, fall 3.615 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1/A: rise 3.179 fF, fall 3.181 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/A: rise 3.181 fF, fall 3.181 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/B: rise 3.097 fF, fall 3.036 fF

## Timed paths
Arrival at the output, OpenSTA against ngspice on the same netlist, stimulus and load; limit 10 %; error = (OpenSTA - ngspice) / ngspice.

| path | supply | input edge | output edge | OpenSTA (s) | ngspice (s) | error |
|---|---|---|---|---|---|---|
| chain | 1p20V | rise | fall | 2.5316e-10 | 2.4758e-10 | +2.26 % |
| chain | 1p20V | fall | rise | 3.1533e-10 | 3.0489e-10 | +3.43 % |
| adder_carry | 1p20V | rise | rise | 5.3934e-10 | 5.3351e-10 | +1.09 % |
| adder_carry | 1p20V | fall | fall | 5.3715e-10 | 5.3443e-10 | +0.51 % |
| chain | 0p30V | rise | fall | 1.2801e-06 | 1.2497e-06 | +2.43 % |
| chain | 0p30V | fall | rise | 1.436e-06 | 1.343e-06 | +6.93 % |
| adder_carry | 0p30V | rise | rise | 2.562e-06 | 2.4954e-06 | +2.67 % |
| adder_carry | 0p30V | fall | fall | 2.2877e-06 | 2.1996e-06 | +4.00 % |

## Device extractor (sub-threshold parameters, five corners)
`pisublib extract` at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, 25 C: ngspice sweeps of every sg13_lv_nmos and
sg13_lv_pmos size of the specification's six cells and of L at 0.9 and 1.1 times 0.13 um, one ngspice
session a corner. Model: I = I0 exp((Vgs - Vth0 - gamma Vsb + eta Vds) / (m Vt)) (1 - exp(-Vds / Vt)); magnitudes of voltages and current for the PMOS (the reference paper on sub-threshold delay variability of NMOS and PMOS stacks, section 2.1, Eqs. (2) and (7)). Vth0: maximum-transconductance extrapolation of Id-Vg at |Vds| = 50 mV, Vgs 0 to 1.2 V in 10 mV steps: the tangent at the greatest gm meets zero current at Vgs0; Vth0 = Vgs0 - Vds / 2. Fit: scipy.optimize.least_squares (Levenberg-Marquardt) on ln(Id) of I0, m, eta and gamma, Vth0 held at its criterion. Box (magnitudes):
Vgs 0.1-0.3 V, Vds 0.06-0.3 V, Vsb 0.0-0.1 V; fit at Vsb 0.0, 0.05, 0.1 V.
The leave-out check plays each set back at 497-497 points; the gate at 723-723 other points
(every set), bound 5.00 %.

| corner | sets written | left out | worst at the gate's points | median of the sets' medians |
|---|---|---|---|---|
| mos_tt | 13 | 0 | 3.55 % | 0.57 % |
| mos_ss | 13 | 0 | 3.68 % | 0.48 % |
| mos_ff | 6 | 7 | 3.87 % | 0.82 % |
| mos_sf | 13 | 0 | 3.60 % | 0.72 % |
| mos_fs | 13 | 0 | 3.47 % | 0.49 % |

Parameters of the cells' main sizes (gate playback worst / median):

| corner | device | I0 (A) | m | Vth0 (V) | eta | gamma | gate worst / median |
|---|---|---|---|---|---|---|---|
| mos_tt | sg13_lv_nmos W0.74u L0.13u ng1 | 1.127e-05 | 1.421 | 0.553 | 0.0860 | 0.1490 | 3.38 % / 0.64 % |
| mos_tt | sg13_lv_pmos W1.12u L0.13u ng1 | 2.708e-06 | 1.488 | 0.469 | 0.0462 | 0.1815 | 2.84 % / 0.54 % |
| mos_ss | sg13_lv_nmos W0.74u L0.13u ng1 | 1.32e-05 | 1.293 | 0.611 | 0.0752 | 0.1447 | 3.63 % / 0.64 % |
| mos_ss | sg13_lv_pmos W1.12u L0.13u ng1 | 2.161e-06 | 1.390 | 0.534 | 0.0429 | 0.1786 | 2.76 % / 0.47 % |
| mos_ff | sg13_lv_nmos W0.74u L0.13u ng1 | 8.402e-06 | 1.463 | 0.483 | 0.0880 | 0.1469 | 2.91 % / 0.82 % |
| mos_sf | sg13_lv_nmos W0.74u L0.13u ng1 | 1.218e-05 | 1.357 | 0.582 | 0.0805 | 0.1470 | 3.53 % / 0.65 % |
| mos_sf | sg13_lv_pmos W1.12u L0.13u ng1 | 3.26e-06 | 1.535 | 0.444 | 0.0481 | 0.1820 | 3.21 % / 0.75 % |
| mos_fs | sg13_lv_nmos W0.74u L0.13u ng1 | 9.733e-06 | 1.441 | 0.518 | 0.0870 | 0.1481 | 3.20 % / 0.69 % |
| mos_fs | sg13_lv_pmos W1.12u L0.13u ng1 | 2.429e-06 | 1.439 | 0.502 | 0.0444 | 0.1802 | 2.83 % / 0.48 % |

I0 against W/L (the paper's Eq. (4): I0 proportional to W/L), sizes at L 0.13 um, greatest deviation
of I0/(W/L) from its mean over the sizes: mos_tt sg13_lv_nmos 5.52 % (4 sizes); mos_tt sg13_lv_pmos 2.83 % (5 sizes); mos_ss sg13_lv_nmos 5.98 % (4 sizes); mos_ss sg13_lv_pmos 2.73 % (5 sizes); mos_ff sg13_lv_nmos 5.06 % (4 sizes); mos_sf sg13_lv_nmos 5.74 % (4 sizes); mos_sf sg13_lv_pmos 2.84 % (5 sizes); mos_fs sg13_lv_nmos 5.31 % (4 sizes); mos_fs sg13_lv_pmos 2.88 % (5 sizes).

Left out (each on the unmet list):
- sg13_lv_pmos W0.84u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 6.01% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- sg13_lv_pmos W1u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.99% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- sg13_lv_pmos W1.12u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.98% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- sg13_lv_pmos W3.36u L0.13u ng3 at mos_ff, 25 C: left out of the parameter file, worst error 5.98% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- sg13_lv_pmos W8.96u L0.13u ng8 at mos_ff, 25 C: left out of the parameter file, worst error 5.98% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- sg13_lv_pmos W1.12u L0.117u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.70% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- sg13_lv_pmos W1.12u L0.143u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 6.31% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points

## Stack-node closed forms (reported, not gated)
The specification, paragraph 'How we will know it works': the Vx closed form is reported against the
simulated stack node and not gated. Simulated: ngspice operating points of the kit netlist's cells at
cornerMOSlv mos_tt, 25 C, read at the net between the stack's two series transistors.
Closed forms from the reference paper on sub-threshold delay variability of NMOS and PMOS stacks:
section 2.1, Eq. (11), for the NMOS stack (node from ground); section 2.2, Eq. (16), for the PMOS
stack (node from ground, and its distance below VDD). Relative: closed form minus simulation over
the simulated node voltage.

| VDD (V) | condition | simulated (mV) | closed form (mV) | closed - simulated (mV) | relative | below VDD, simulated / closed form (mV) |
|---|---|---|---|---|---|---|
| 0.20 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 25.8 | 24.6 | -1.2 | -4.7 % | - |
| 0.25 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 28.0 | 26.5 | -1.5 | -5.4 % | - |
| 0.30 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 30.3 | 28.5 | -1.8 | -6.0 % | - |
| 0.35 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 32.7 | 30.5 | -2.2 | -6.7 % | - |
| 0.40 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 35.7 | 32.7 | -3.0 | -8.4 % | - |
| 1.20 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 191.9 | 74.1 | -117.8 | -61.4 % | - |
| 0.20 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 176.3 | 192.7 | +16.5 | +9.3 % | 23.7 / 7.3 |
| 0.25 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 225.3 | 240.9 | +15.7 | +7.0 % | 24.7 / 9.1 |
| 0.30 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 274.1 | 289.1 | +15.0 | +5.5 % | 25.9 / 10.9 |
| 0.35 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 322.3 | 337.3 | +15.0 | +4.7 % | 27.7 / 12.7 |
| 0.40 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 368.9 | 385.5 | +16.6 | +4.5 % | 31.1 / 14.5 |
| 1.20 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 972.0 | 1156.5 | +184.5 | +19.0 % | 228.0 / 43.5 |
| 0.20 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 25.2 | none applies | - | - | - |
| 0.25 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 27.0 | none applies | - | - | - |
| 0.30 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 28.7 | none applies | - | - | - |
| 0.35 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 30.3 | none applies | - | - | - |
| 0.40 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 31.9 | none applies | - | - | - |
| 1.20 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 49.0 | none applies | - | - | - |

## Liberty reading speed (Liberty reading benchmark, 2026-12-17T21:00:01Z, commit 467c8c6)
Command: `.venv/bin/python bench/liberty_readers.py --out build/reports/bench.json --work build/bench/sta`

Machine: 8 CPUs (AMD EPYC), Python 3.11.7, load average at start 3.18 3.53 2.94, at end 2.03 3.17 2.85.

Each reader read each of the 6 shipped corners 3 times, interleaved; a cell is the median of a corner's reads in seconds, the total the sum of those medians. OpenSTA's time is read_liberty alone, measured in Tcl; the Python readers' time runs from the path to the tree, the file read included, each read after an untimed gc.collect().

- `parse_file`: pisublib.liberty.parse.parse_file(path): syntax tree
- `read_library`: pisublib.liberty.reader.read_library(path): parse + meaning
- `liberty-parser`: liberty.parser.parse_liberty(text), liberty-parser 0.0.29
- `OpenSTA`: OpenSTA 3.1.0 read_liberty, one sta process per read, Tcl clock around read_liberty

| corner | MB | parse_file | read_library | liberty-parser | OpenSTA |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.72 | 0.349 | 0.442 | 1.130 | 0.088 |
| typ_1p50V_25C | 1.72 | 0.295 | 0.297 | 0.753 | 0.091 |
| slow_1p08V_125C | 1.72 | 0.236 | 0.297 | 0.744 | 0.060 |
| slow_1p35V_125C | 1.71 | 0.299 | 0.288 | 0.731 | 0.095 |
| fast_1p32V_m40C | 1.72 | 0.215 | 0.278 | 0.750 | 0.087 |
| fast_1p65V_m40C | 1.72 | 0.340 | 0.351 | 0.910 | 0.092 |
| total (6) |  | 1.734 | 1.955 | 5.018 | 0.513 |

- ratio liberty-parser/parse_file (totals): 2.89
- ratio parse_file/OpenSTA (totals): 3.38
- ratio liberty-parser/read_library (totals): 2.57
- ratio read_library/OpenSTA (totals): 3.81
- round trip of parse_file (parse, write_text, parse_text, compare): kept on 6/6 corners
- goal (liberty-parser/parse_file >= 2 with the round trip kept): MET in this run (liberty-parser/parse_file = 2.89)

## Measured misses of this run (each stands on the unmet list)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A input fall delay at (9.555e-06 s, 1.36e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 A input fall delay at (9.555e-06 s, 1.36e-15 F): error 29.7 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- device playback (five corners): sg13_lv_pmos W0.84u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 6.01% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- device playback (five corners): sg13_lv_pmos W1u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.99% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.98% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- device playback (five corners): sg13_lv_pmos W3.36u L0.13u ng3 at mos_ff, 25 C: left out of the parameter file, worst error 5.98% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- device playback (five corners): sg13_lv_pmos W8.96u L0.13u ng8 at mos_ff, 25 C: left out of the parameter file, worst error 5.98% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.117u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.70% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.143u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 6.31% (bound 5%) at Vgs/Vds/Vsb (0.3, 0.06, 0.025) V over 497 leave-out check points
