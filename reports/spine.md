# pisublib spine report: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8, cornerMOSlv mos_tt, 25 C

Made by `make samples` on 2026-12-18 at commit a47c5af; every figure below comes from that run's
ngspice, OpenSTA, Yosys, Magic and netgen runs. Plain (not extracted) kit netlists.

## Gates
| gate | subject | verdict | summary |
|---|---|---|---|
| lint | 1p20V | PASS | no problems |
| unseen points | 1p20V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.6781 at sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (4.851e-10 s, 1.702e-14 F) |
| entry types | 1p20V | PASS | entry types (30% on capacitances): PASS, worst 0.1672 at sg13g2_pisublib_tt_1p20V_25C sg13g2_nor2_1/A fall_capacitance fall (written 2.8045e-15, measured 2.6705e-15, error 5.0%) |
| OpenSTA reads Liberty and SDF | 1p20V | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 1p20V | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| lint | 0p30V | PASS | no problems |
| unseen points | 0p30V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.8801 at sg13g2_pisublib_tt_0p30V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (3.212e-07 s, 3.463e-15 F) |
| entry types | 0p30V | PASS | entry types (30% on capacitances): PASS, worst 0.3663 at sg13g2_pisublib_tt_0p30V_25C sg13g2_nor2_1/A fall_capacitance fall (written 2.3846e-15, measured 2.1485e-15, error 11.0%) |
| OpenSTA reads Liberty and SDF | 0p30V | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 0p30V | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| timed paths | both supplies | PASS | worst 9.81 % at ('adder_carry', '1p20V', 'rise') |
| kit median | 1p20V | PASS | kit median (plain netlists, 25 %): PASS, worst 0.07858 at sg13g2_buf_8 A->X cell_fall |
| layout vs netlist | kit GDS | PASS | 14 cells of 2 written libraries match the netlist characterised |
| device playback | five corners | PASS | 44 device sets; worst 4.84% (sg13_lv_pmos W0.84u L0.13u ng1 at mos_tt, at Vgs/Vds/Vsb (0.11, 0.3, 0.075)) |
| stack nodes (reported, not gated) | mos_tt | PASS | 18 rows: simulated stack nodes and the closed forms of Eqs. (11) and (16) |
| parameter checks | five corners | PASS | parameter checks: PASS, 220 rows |
| corner order | five corners | PASS | ff above tt above ss for both devices; sf and fs slow and fast on the right device |
| scale: unseen supplies | 0.22, 0.25, 0.28 V | PASS | 0.22 V worst 0.933 of the bound; 0.25 V worst 0.957 of the bound; 0.28 V worst 0.649 of the bound |
| lint | 0p25V scaled | PASS | no problems |
| OpenSTA reads Liberty and SDF | 0p25V_scaled | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain_inv_nand2.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 0p25V_scaled | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| timed paths (scaled) | 0p25V | PASS | worst 9.13 % at ('chain_inv_nand2', '0p25V', 'fall') over chain_inv_nand2 |
| OpenSTA reads Liberty | references and every scaled library | PASS | 5 libraries read with no warning or error: sg13g2_pisublib_tt_0p20V_25C.lib, sg13g2_pisublib_tt_0p30V_25C.lib, sg13g2_pisublib_tt_0p22V_25C.lib, sg13g2_pisublib_tt_0p25V_25C.lib, sg13g2_pisublib_tt_0p28V_25C.lib |

## Index grids
The specification asks that the index grids match the shipped header's. The cells fall in families by
the load index their shipped tables give (sg13g2_buf_8's own reaches 2.4 pF), one template a family.
Each written template holds every index value of its family's shipped grid exactly (the
TIMING_DELAY_7x7ds1 input transitions, at a supply below the nominal one times the stated factor; the
family's shipped loads), and more: a refinement pass, run before the
final sweep, inserts the geometric midpoint of each interval where the interpolation of the nodes
misses a training point on a grid line by more than half the specification's bound (2.5 % or 1 ps),
over a fixed number of rounds with a fixed cap of inserted values per axis. Round 1 trains on the
shipped (or scaled) grid itself; its worst miss, below, is what bilinear interpolation on that grid
alone gives at those points in this run.

### sg13g2_pisublib_tt_1p20V_25C (1.2 V)
- Input-transition index: the shipped one (the nominal supply).
- Timing groups: 23 (6 positive_unate, 14 negative_unate, 3 non_unate; 9 of them when-conditioned).
- sg13g2_mux2_1 A0: one unconditioned group over the states (!A1 * !S), (A1 * !S) (one drive network), written as their worst; the states differ by up to 8.21 % in delay and 39.78 % in transition at one node of this run.
- sg13g2_mux2_1 A1: one unconditioned group over the states (!A0 * S), (A0 * S) (one drive network), written as their worst; the states differ by up to 8.20 % in delay and 39.77 % in transition at one node of this run.
- Template TIMING_DELAY_9x10_1p20V (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1), 9 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.04239*, 0.06399*, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 2.199*, 4.837*, 10.64*, 23.4, 39, 64.8, 108, 180, 300
  - Round 1 inserted 0.04239 ns into index_1
    (interval 0.0186 to 0.0966): sg13g2_nor2_1 B (!A) input fall transition at (4.239e-11 s, 1e-15 F): interpolated 3.332e-11, run 3.007e-11, error 10.80 % (3.25 of half the bound).
  - Round 1 inserted 4.837 fF into index_2
    (interval 1 to 23.4): sg13g2_inv_1 A input fall delay at (2.507e-09 s, 4.837e-15 F): interpolated 1.72e-10, run 2.08e-10, error 17.31 % (6.92 of half the bound).
  - Round 2 inserted 0.06399 ns into index_1
    (interval 0.04239 to 0.0966): sg13g2_a21oi_1 B1 ((A1 * !A2)) input rise transition at (6.399e-11 s, 4.837e-15 F): interpolated 3.207e-11, run 3.095e-11, error 3.64 % (1.13 of half the bound).
  - Round 2 inserted 10.64 fF into index_2
    (interval 4.837 to 23.4): sg13g2_inv_1 A input fall delay at (2.507e-09 s, 1.064e-14 F): interpolated 3.008e-10, run 3.222e-10, error 6.63 % (2.65 of half the bound).
  - Round 2 inserted 2.199 fF into index_2
    (interval 1 to 4.837): sg13g2_inv_1 A input fall delay at (2.507e-09 s, 2.199e-15 F): interpolated 1.36e-10, run 1.405e-10, error 3.25 % (1.30 of half the bound).
  - After the last round no training point missed half the bound.
  - Round 1, on the shipped grid: worst training-point error 17.31 %: sg13g2_inv_1 A input fall delay at (2.507e-09 s, 4.837e-15 F): interpolated 1.72e-10, run 2.08e-10, error 17.31 % (6.92 of half the bound).
  - Rounds: round 1 on a 7x7 grid, 84 training points an arc and edge, 420 misses; round 2 on a 8x8 grid, 112 training points an arc and edge, 240 misses; round 3 on a 9x10 grid, 161 training points an arc and edge, 0 misses.
- Template TIMING_DELAY_7x10_1p20V_2p4pF (sg13g2_buf_8), 7 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 13.68*, 50.61*, 97.34*, 187.2, 312, 518.4, 864, 1440, 2400
  - Round 1 inserted 13.68 fF into index_2
    (interval 1 to 187.2): sg13g2_buf_8 A input fall delay at (1.86e-11 s, 1.368e-14 F): interpolated 5.594e-11, run 5.906e-11, error 5.28 % (2.11 of half the bound).
  - Round 2 inserted 50.61 fF into index_2
    (interval 13.68 to 187.2): sg13g2_buf_8 A input rise transition at (3.294e-10 s, 5.061e-14 F): interpolated 4.56e-11, run 4.288e-11, error 6.33 % (2.53 of half the bound).
  - Round 3 inserted 97.34 fF into index_2
    (interval 50.61 to 187.2): sg13g2_buf_8 A input rise transition at (6.408e-10 s, 9.734e-14 F): interpolated 7.287e-11, run 7.061e-11, error 3.19 % (1.28 of half the bound).
  - After the last round no training point missed half the bound.
  - Round 1, on the shipped grid: worst training-point error 5.48 %: sg13g2_buf_8 A input rise transition at (9.66e-11 s, 1.368e-14 F): interpolated 1.925e-11, run 1.825e-11, error 5.48 % (1.00 of half the bound).
  - Rounds: round 1 on a 7x7 grid, 84 training points an arc and edge, 16 misses; round 2 on a 7x8 grid, 97 training points an arc and edge, 16 misses; round 3 on a 7x9 grid, 110 training points an arc and edge, 2 misses; round 4 on a 7x10 grid, 123 training points an arc and edge, 0 misses.
- ngspice cost of this run, every family (points = state x edge x point; transients include both passes and retries):
  the shipped grids alone (round 1's node sweeps) 2058 points, 4188 transients, 254.6 CPU s;
  with refinement: domain probe 378 points, 94.8 CPU s;
  refinement rounds 10426 points, 893.4 CPU s;
  final tables: 3740 points taken from the refinement's runs at the final grid's nodes, 0 points run afresh (0 transients, 0.0 CPU s).

### sg13g2_pisublib_tt_0p30V_25C (0.3 V)
- Input-transition index: input-transition index = shipped index x 4000: the greater ratio of sg13g2_inv_1 output transitions at 0.3 V and 1.2 V driving 0.3 pF from a 0.0186 ns input (fall 3539.66 ns at 0.3 V, rise 1435.39 ns at 0.3 V, fall 0.895306 ns at 1.2 V, rise 1.20559 ns at 1.2 V), rounded up to two significant digits.
- Timing groups: 23 (6 positive_unate, 14 negative_unate, 3 non_unate; 9 of them when-conditioned).
- sg13g2_mux2_1 A0: one unconditioned group over the states (!A1 * !S), (A1 * !S) (one drive network), written as their worst; the states differ by up to 8.45 % in delay and 36.16 % in transition at one node of this run.
- sg13g2_mux2_1 A1: one unconditioned group over the states (!A0 * S), (A0 * S) (one drive network), written as their worst; the states differ by up to 7.99 % in delay and 36.14 % in transition at one node of this run.
- Template TIMING_DELAY_16x13_0p30V (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1), 16 x 13 (* inserted by this run):
  - index_1 (ns): 74.4, 112.3*, 169.6*, 256*, 386.4, 518.6*, 696, 957.6*, 1317.6, 1838*, 2563.2, 3599*, 5052, 7118*, 8449*, 10029.6
  - index_2 (fF): 1, 1.483*, 2.199*, 2.955*, 3.972*, 7.173*, 12.96*, 23.4, 39, 64.8, 108, 180, 300
  - Round 1 inserted 169.6 ns into index_1
    (interval 74.4 to 386.4): sg13g2_a21oi_1 B1 ((!A1 * A2)) input rise transition at (1.696e-07 s, 1.483e-15 F): interpolated 6.323e-08, run 5.17e-08, error 22.30 % (8.92 of half the bound).
  - Round 1 inserted 7118 ns into index_1
    (interval 5052 to 10029.6): sg13g2_inv_1 A input fall delay at (7.118e-06 s, 2.199e-15 F): interpolated 2.037e-07, run 2.219e-07, error 8.22 % (3.29 of half the bound).
  - Round 1 inserted 957.6 ns into index_1
    (interval 696 to 1317.6): sg13g2_mux2_1 S ((!A0 * A1)) input rise transition at (9.576e-07 s, 1e-15 F): interpolated 6.74e-08, run 6.238e-08, error 8.05 % (3.22 of half the bound).
  - Round 1 inserted 3599 ns into index_1
    (interval 2563.2 to 5052): sg13g2_inv_1 A input fall delay at (3.599e-06 s, 2.199e-15 F): interpolated 3.641e-07, run 3.788e-07, error 3.88 % (1.55 of half the bound).
  - Round 1 inserted 518.6 ns into index_1
    (interval 386.4 to 696): sg13g2_xor2_1 B (!A) input rise transition at (5.186e-07 s, 1e-15 F): interpolated 5.609e-08, run 5.405e-08, error 3.79 % (1.51 of half the bound).
  - Round 1 inserted 1838 ns into index_1
    (interval 1317.6 to 2563.2): sg13g2_inv_1 A input fall transition at (1.838e-06 s, 1.08e-13 F): interpolated 6.701e-07, run 6.49e-07, error 3.26 % (1.30 of half the bound).
  - Round 1 inserted 7.173 fF into index_2
    (interval 2.199 to 23.4): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 7.173e-15 F): interpolated 5.219e-07, run 7.619e-07, error 31.51 % (12.60 of half the bound).
  - Round 2 inserted 256 ns into index_1
    (interval 169.6 to 386.4): sg13g2_xor2_1 B (A) input fall transition at (2.56e-07 s, 1.483e-15 F): interpolated 5.83e-08, run 5.383e-08, error 8.31 % (3.32 of half the bound).
  - Round 2 inserted 112.3 ns into index_1
    (interval 74.4 to 169.6): sg13g2_nand2_1 A (B) input fall transition at (1.123e-07 s, 2.199e-15 F): interpolated 3.11e-08, run 2.879e-08, error 8.01 % (3.20 of half the bound).
  - Round 2 inserted 8449 ns into index_1
    (interval 7118 to 10029.6): sg13g2_inv_1 A input fall delay at (8.449e-06 s, 2.199e-15 F): interpolated 1.319e-07, run 1.367e-07, error 3.55 % (1.42 of half the bound).
  - Round 2 inserted 3.972 fF into index_2
    (interval 2.199 to 7.173): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 3.972e-15 F): interpolated 2.877e-07, run 3.249e-07, error 11.46 % (4.59 of half the bound).
  - Round 2 inserted 12.96 fF into index_2
    (interval 7.173 to 23.4): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 1.296e-14 F): interpolated 1.254e-06, run 1.364e-06, error 8.06 % (3.22 of half the bound).
  - Round 3 inserted 2.955 fF into index_2
    (interval 2.199 to 3.972): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 2.955e-15 F): interpolated 1.529e-07, run 1.597e-07, error 4.28 % (1.71 of half the bound).
  - Inserted 2.199 fF into index_2 as the declared load floor of sg13g2_inv_1 (below).
  - Inserted 2.199 fF into index_2 as the declared load floor of sg13g2_nand2_1 (below).
  - Inserted 1.483 fF into index_2 as the declared load floor of sg13g2_nor2_1 (below).
  - Inserted 1.483 fF into index_2 as the declared load floor of sg13g2_a21oi_1 (below).
  - After the last round no training point missed half the bound.
  - Round 1, on the shipped (scaled) grid with the declared floors: worst training-point error 31.51 %: sg13g2_inv_1 A input fall delay at (1.003e-05 s, 7.173e-15 F): interpolated 5.219e-07, run 7.619e-07, error 31.51 % (12.60 of half the bound).
  - Rounds: round 1 on a 7x9 grid, 110 training points an arc and edge, 687 misses; round 2 on a 13x10 grid, 237 training points an arc and edge, 469 misses; round 3 on a 16x12 grid, 356 training points an arc and edge, 1 misses; round 4 on a 16x13 grid, 387 training points an arc and edge, 0 misses.
- Template TIMING_DELAY_15x10_0p30V_2p4pF (sg13g2_buf_8), 15 x 10 (* inserted by this run):
  - index_1 (ns): 74.4, 169.6*, 256*, 314.5*, 386.4, 447.6*, 518.6*, 696, 957.6*, 1317.6, 2563.2, 3599*, 5052, 7118*, 10029.6
  - index_2 (fF): 1, 13.68*, 50.61*, 97.34*, 187.2, 312, 518.4, 864, 1440, 2400
  - Round 1 inserted 169.6 ns into index_1
    (interval 74.4 to 386.4): sg13g2_buf_8 A input fall transition at (1.696e-07 s, 1e-15 F): interpolated 2.769e-08, run 2.547e-08, error 8.72 % (3.49 of half the bound).
  - Round 1 inserted 518.6 ns into index_1
    (interval 386.4 to 696): sg13g2_buf_8 A input rise transition at (5.186e-07 s, 1e-15 F): interpolated 4.612e-08, run 4.247e-08, error 8.59 % (3.44 of half the bound).
  - Round 1 inserted 7118 ns into index_1
    (interval 5052 to 10029.6): sg13g2_buf_8 A input fall delay at (7.118e-06 s, 1e-15 F): interpolated 1.007e-06, run 1.039e-06, error 3.15 % (1.26 of half the bound).
  - Round 1 inserted 957.6 ns into index_1
    (interval 696 to 1317.6): sg13g2_buf_8 A input rise transition at (9.576e-07 s, 1.872e-13 F): interpolated 1.53e-07, run 1.488e-07, error 2.83 % (1.13 of half the bound).
  - Round 1 inserted 3599 ns into index_1
    (interval 2563.2 to 5052): sg13g2_buf_8 A input fall delay at (3.599e-06 s, 1e-15 F): interpolated 8.974e-07, run 9.225e-07, error 2.73 % (1.09 of half the bound).
  - Round 1 inserted 13.68 fF into index_2
    (interval 1 to 187.2): sg13g2_buf_8 A input fall transition at (6.96e-07 s, 1.368e-14 F): interpolated 7.125e-08, run 6.576e-08, error 8.34 % (3.34 of half the bound).
  - Round 2 inserted 256 ns into index_1
    (interval 169.6 to 386.4): sg13g2_buf_8 A input fall transition at (2.56e-07 s, 1e-15 F): interpolated 2.839e-08, run 2.594e-08, error 9.47 % (3.79 of half the bound).
  - Round 2 inserted 447.6 ns into index_1
    (interval 386.4 to 518.6): sg13g2_buf_8 A input rise transition at (4.476e-07 s, 1e-15 F): interpolated 3.983e-08, run 3.88e-08, error 2.66 % (1.06 of half the bound).
  - Round 2 inserted 50.61 fF into index_2
    (interval 13.68 to 187.2): sg13g2_buf_8 A input rise transition at (6.96e-07 s, 5.061e-14 F): interpolated 7.736e-08, run 7.164e-08, error 7.98 % (3.19 of half the bound).
  - Round 3 inserted 314.5 ns into index_1
    (interval 256 to 386.4): sg13g2_buf_8 A input fall transition at (3.145e-07 s, 1e-15 F): interpolated 2.902e-08, run 2.828e-08, error 2.60 % (1.04 of half the bound).
  - Round 3 inserted 97.34 fF into index_2
    (interval 50.61 to 187.2): sg13g2_buf_8 A input rise transition at (9.576e-07 s, 9.734e-14 F): interpolated 1.105e-07, run 1.066e-07, error 3.59 % (1.44 of half the bound).
  - After the last round no training point missed half the bound.
  - Round 1, on the shipped (scaled) grid with the declared floors: worst training-point error 8.72 %: sg13g2_buf_8 A input fall transition at (1.696e-07 s, 1e-15 F): interpolated 2.769e-08, run 2.547e-08, error 8.72 % (3.49 of half the bound).
  - Rounds: round 1 on a 7x7 grid, 84 training points an arc and edge, 22 misses; round 2 on a 12x8 grid, 172 training points an arc and edge, 27 misses; round 3 on a 14x9 grid, 229 training points an arc and edge, 5 misses; round 4 on a 15x10 grid, 275 training points an arc and edge, 0 misses.
- ngspice cost of this run, every family (points = state x edge x point; transients include both passes and retries):
  the shipped (scaled) grids alone, with the declared floors, (round 1's node sweeps) 2618 points, 5304 transients, 320.0 CPU s;
  with refinement: domain probe 378 points, 76.8 CPU s;
  refinement rounds 23844 points, 1967.1 CPU s;
  final tables: 8620 points taken from the refinement's runs at the final grid's nodes, 0 points run afresh (0 transients, 0.0 CPU s).

## Declared load floors (min_capacitance)
At a supply below threshold, a slow input and a light load give delays that change sign (the output
crosses 50 % before the input does), and near that zero line no table meets the relative bound. Each
output pin carries min_capacitance: the grid's first load where every delay of the cell is positive
at the largest input transition over the first load interval, or else the smallest probe load from
which they all are (measured by this run's domain probe). The unseen-points gate covers loads from it
up; the points below it are run and each miss stands on the unmet list.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nor2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_a21oi_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_mux2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_xor2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_tt_1p20V_25C sg13g2_buf_8/X: min_capacitance 1 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1/Y: min_capacitance 2.199 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/Y: min_capacitance 2.199 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nor2_1/Y: min_capacitance 1.483 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_a21oi_1/Y: min_capacitance 1.483 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_mux2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_xor2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_tt_0p30V_25C sg13g2_buf_8/X: min_capacitance 1 fF.
  - sg13g2_inv_1 A input rise at 10029.6 ns: delay 2104.1 ns at 1.483 fF, 2235.14 ns at 2.199 fF.
  - sg13g2_inv_1 A input fall at 10029.6 ns: delay -114.787 ns at 1.483 fF, 24.9779 ns at 2.199 fF.
  - sg13g2_nand2_1 A (B) input rise at 10029.6 ns: delay 2383.21 ns at 1.483 fF, 2504.18 ns at 2.199 fF.
  - sg13g2_nand2_1 A (B) input fall at 10029.6 ns: delay -0.383286 ns at 1.483 fF, 125.929 ns at 2.199 fF.
  - sg13g2_nand2_1 B (A) input rise at 10029.6 ns: delay 2791.27 ns at 1.483 fF, 2921.81 ns at 2.199 fF.
  - sg13g2_nand2_1 B (A) input fall at 10029.6 ns: delay 160.239 ns at 1.483 fF, 278.646 ns at 2.199 fF.
  - sg13g2_nor2_1 A (!B) input rise at 10029.6 ns: delay 2384.77 ns at 1 fF, 2460.58 ns at 1.483 fF.
  - sg13g2_nor2_1 A (!B) input fall at 10029.6 ns: delay 200.498 ns at 1 fF, 294.678 ns at 1.483 fF.
  - sg13g2_nor2_1 B (!A) input rise at 10029.6 ns: delay 2130.71 ns at 1 fF, 2217.95 ns at 1.483 fF.
  - sg13g2_nor2_1 B (!A) input fall at 10029.6 ns: delay -28.0177 ns at 1 fF, 65.46 ns at 1.483 fF.
  - sg13g2_a21oi_1 A1 ((A2 * !B1)) input rise at 10029.6 ns: delay 2606.96 ns at 1 fF, 2681.46 ns at 1.483 fF.
  - sg13g2_a21oi_1 A1 ((A2 * !B1)) input fall at 10029.6 ns: delay 193.048 ns at 1 fF, 286.907 ns at 1.483 fF.
  - sg13g2_a21oi_1 A2 ((A1 * !B1)) input rise at 10029.6 ns: delay 3046.69 ns at 1 fF, 3125.69 ns at 1.483 fF.
  - sg13g2_a21oi_1 A2 ((A1 * !B1)) input fall at 10029.6 ns: delay 375.429 ns at 1 fF, 462.511 ns at 1.483 fF.
  - sg13g2_a21oi_1 B1 ((!A1 * !A2)) input rise at 10029.6 ns: delay 2141.72 ns at 1 fF, 2228.81 ns at 1.483 fF.
  - sg13g2_a21oi_1 B1 ((!A1 * !A2)) input fall at 10029.6 ns: delay -41.8164 ns at 1 fF, 51.0922 ns at 1.483 fF.
  - sg13g2_a21oi_1 B1 ((!A1 * A2)) input rise at 10029.6 ns: delay 2130.72 ns at 1 fF, 2217.96 ns at 1.483 fF.
  - sg13g2_a21oi_1 B1 ((!A1 * A2)) input fall at 10029.6 ns: delay -28.0396 ns at 1 fF, 65.4373 ns at 1.483 fF.
  - sg13g2_a21oi_1 B1 ((A1 * !A2)) input rise at 10029.6 ns: delay 2193.41 ns at 1 fF, 2277.56 ns at 1.483 fF.
  - sg13g2_a21oi_1 B1 ((A1 * !A2)) input fall at 10029.6 ns: delay 199.068 ns at 1 fF, 281.941 ns at 1.483 fF.

## Kit median (1.20 V against the shipped typical corner at the 49 shipped nodes of every table)
- cell_rise: median error 2.2 % over every table of the type (limit 25 %)
- cell_fall: median error 3.0 % over every table of the type (limit 25 %)
- rise_transition: median error 1.4 % over every table of the type (limit 25 %)
- fall_transition: median error 2.7 % over every table of the type (limit 25 %)
- Each table's own median is judged against the same limit: 92 tables, greatest 7.9 %.

| table (cell, related pin -> output, when, type) | median error |
|---|---|
| sg13g2_inv_1 A->Y cell_rise | 3.2 % |
| sg13g2_inv_1 A->Y cell_fall | 4.6 % |
| sg13g2_inv_1 A->Y rise_transition | 4.1 % |
| sg13g2_inv_1 A->Y fall_transition | 6.3 % |
| sg13g2_nand2_1 A->Y cell_rise | 4.3 % |
| sg13g2_nand2_1 A->Y cell_fall | 4.3 % |
| sg13g2_nand2_1 A->Y rise_transition | 3.8 % |
| sg13g2_nand2_1 A->Y fall_transition | 3.4 % |
| sg13g2_nand2_1 B->Y cell_rise | 4.3 % |
| sg13g2_nand2_1 B->Y cell_fall | 3.3 % |
| sg13g2_nand2_1 B->Y rise_transition | 3.7 % |
| sg13g2_nand2_1 B->Y fall_transition | 3.8 % |
| sg13g2_nor2_1 A->Y cell_rise | 1.8 % |
| sg13g2_nor2_1 A->Y cell_fall | 5.8 % |
| sg13g2_nor2_1 A->Y rise_transition | 1.9 % |
| sg13g2_nor2_1 A->Y fall_transition | 5.9 % |
| sg13g2_nor2_1 B->Y cell_rise | 3.3 % |
| sg13g2_nor2_1 B->Y cell_fall | 5.8 % |
| sg13g2_nor2_1 B->Y rise_transition | 2.0 % |
| sg13g2_nor2_1 B->Y fall_transition | 6.8 % |
| sg13g2_a21oi_1 A1->Y cell_rise | 2.2 % |
| sg13g2_a21oi_1 A1->Y cell_fall | 4.2 % |
| sg13g2_a21oi_1 A1->Y rise_transition | 2.0 % |
| sg13g2_a21oi_1 A1->Y fall_transition | 4.2 % |
| sg13g2_a21oi_1 A2->Y cell_rise | 2.0 % |
| sg13g2_a21oi_1 A2->Y cell_fall | 3.1 % |
| sg13g2_a21oi_1 A2->Y rise_transition | 1.9 % |
| sg13g2_a21oi_1 A2->Y fall_transition | 3.4 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_rise | 3.8 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_fall | 5.9 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) rise_transition | 3.4 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) fall_transition | 6.7 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_rise | 3.3 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall | 5.9 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) rise_transition | 2.3 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition | 6.7 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_rise | 3.2 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_fall | 6.0 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) rise_transition | 2.1 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) fall_transition | 6.5 % |
| sg13g2_a21oi_1 B1->Y cell_rise | 3.2 % |
| sg13g2_a21oi_1 B1->Y cell_fall | 6.0 % |
| sg13g2_a21oi_1 B1->Y rise_transition | 2.1 % |
| sg13g2_a21oi_1 B1->Y fall_transition | 6.5 % |
| sg13g2_mux2_1 A0->X cell_rise | 1.6 % |
| sg13g2_mux2_1 A0->X cell_fall | 1.0 % |
| sg13g2_mux2_1 A0->X rise_transition | 1.0 % |
| sg13g2_mux2_1 A0->X fall_transition | 1.9 % |
| sg13g2_mux2_1 A1->X cell_rise | 1.2 % |
| sg13g2_mux2_1 A1->X cell_fall | 1.0 % |
| sg13g2_mux2_1 A1->X rise_transition | 1.2 % |
| sg13g2_mux2_1 A1->X fall_transition | 2.0 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_rise | 1.2 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_fall | 1.0 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) rise_transition | 1.1 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) fall_transition | 1.9 % |
| sg13g2_mux2_1 S->X when (A0 * !A1) cell_rise | 1.0 % |
| sg13g2_mux2_1 S->X when (A0 * !A1) cell_fall | 1.2 % |
| sg13g2_mux2_1 S->X when (A0 * !A1) rise_transition | 1.0 % |
| sg13g2_mux2_1 S->X when (A0 * !A1) fall_transition | 1.8 % |
| sg13g2_mux2_1 S->X cell_rise | 3.9 % |
| sg13g2_mux2_1 S->X cell_fall | 4.2 % |
| sg13g2_mux2_1 S->X rise_transition | 1.1 % |
| sg13g2_mux2_1 S->X fall_transition | 1.8 % |
| sg13g2_xor2_1 A->X when !B cell_rise | 1.0 % |
| sg13g2_xor2_1 A->X when !B cell_fall | 1.0 % |
| sg13g2_xor2_1 A->X when !B rise_transition | 0.5 % |
| sg13g2_xor2_1 A->X when !B fall_transition | 1.4 % |
| sg13g2_xor2_1 A->X when B cell_rise | 2.2 % |
| sg13g2_xor2_1 A->X when B cell_fall | 3.2 % |
| sg13g2_xor2_1 A->X when B rise_transition | 2.0 % |
| sg13g2_xor2_1 A->X when B fall_transition | 3.2 % |
| sg13g2_xor2_1 A->X cell_rise | 2.6 % |
| sg13g2_xor2_1 A->X cell_fall | 3.9 % |
| sg13g2_xor2_1 A->X rise_transition | 2.0 % |
| sg13g2_xor2_1 A->X fall_transition | 3.2 % |
| sg13g2_xor2_1 B->X when !A cell_rise | 0.9 % |
| sg13g2_xor2_1 B->X when !A cell_fall | 1.3 % |
| sg13g2_xor2_1 B->X when !A rise_transition | 0.8 % |
| sg13g2_xor2_1 B->X when !A fall_transition | 1.4 % |
| sg13g2_xor2_1 B->X when A cell_rise | 2.0 % |
| sg13g2_xor2_1 B->X when A cell_fall | 4.1 % |
| sg13g2_xor2_1 B->X when A rise_transition | 2.0 % |
| sg13g2_xor2_1 B->X when A fall_transition | 4.2 % |
| sg13g2_xor2_1 B->X cell_rise | 2.8 % |
| sg13g2_xor2_1 B->X cell_fall | 5.4 % |
| sg13g2_xor2_1 B->X rise_transition | 2.6 % |
| sg13g2_xor2_1 B->X fall_transition | 4.2 % |
| sg13g2_buf_8 A->X cell_rise | 5.9 % |
| sg13g2_buf_8 A->X cell_fall | 7.9 % |
| sg13g2_buf_8 A->X rise_transition | 2.1 % |
| sg13g2_buf_8 A->X fall_transition | 4.0 % |

## Unseen points
Direct runs (an ngspice deck of the check's own, measured by `.meas`) at the gate's fixed positions:
at least one point in every interval of each axis of the refined grid, the four corner cells among
them, at fractions that neither the refinement pass nor the leave-out check ran.
- 1p20V: 1564 gated comparisons over 92 tables (17 to 17 a table); worst error 4.89 % (0.68 of the bound, at sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (4.851e-10 s, 1.702e-14 F)).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): 736 comparisons, worst 4.89 %.
  - Below the declared floors: no point (no floor above the grid's first load).
  - Worst a cell: sg13g2_inv_1 3.39 % (0.68 of the bound); sg13g2_nand2_1 3.27 % (0.65 of the bound); sg13g2_nor2_1 3.18 % (0.64 of the bound); sg13g2_a21oi_1 3.18 % (0.64 of the bound); sg13g2_mux2_1 1.54 % (0.31 of the bound); sg13g2_xor2_1 2.57 % (0.51 of the bound); sg13g2_buf_8 1.74 % (0.35 of the bound).
  - At 4 grid nodes (368 comparisons) the same decks agree with the tables within 0.013 % (0.0596 ps at most).
- 0p30V: 2896 gated comparisons over 92 tables (28 to 32 a table); worst error 4.40 % (0.88 of the bound, at sg13g2_pisublib_tt_0p30V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (3.212e-07 s, 3.463e-15 F)).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): 1548 comparisons, worst 4.40 %.
  - Below the declared floors: 840 comparisons, 3 miss, worst 7.15 % (each miss on the unmet list).
  - Worst a cell: sg13g2_inv_1 2.57 % (0.51 of the bound); sg13g2_nand2_1 2.50 % (0.50 of the bound); sg13g2_nor2_1 2.27 % (0.45 of the bound); sg13g2_a21oi_1 2.30 % (0.46 of the bound); sg13g2_mux2_1 1.82 % (0.36 of the bound); sg13g2_xor2_1 4.40 % (0.88 of the bound); sg13g2_buf_8 2.21 % (0.44 of the bound).
  - At 4 grid nodes (368 comparisons) the same decks agree with the tables within 0.082 % (202 ps at most).

## Pin capacitance (written, from the transient sweeps' input charge)
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1/A: rise 2.807 fF, fall 2.708 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/A: rise 2.776 fF, fall 2.696 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/B: rise 2.893 fF, fall 2.696 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nor2_1/A: rise 2.794 fF, fall 2.804 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nor2_1/B: rise 2.781 fF, fall 2.638 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_a21oi_1/A1: rise 2.767 fF, fall 2.784 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_a21oi_1/A2: rise 2.886 fF, fall 2.79 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_a21oi_1/B1: rise 2.792 fF, fall 2.667 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_mux2_1/A0: rise 2.57 fF, fall 2.505 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_mux2_1/A1: rise 2.57 fF, fall 2.505 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_mux2_1/S: rise 4.801 fF, fall 4.7 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_xor2_1/A: rise 5.247 fF, fall 5.065 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_xor2_1/B: rise 5.097 fF, fall 4.696 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_buf_8/A: rise 7.527 fF, fall 7.222 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1/A: rise 2.207 fF, fall 2.311 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/A: rise 2.201 fF, fall 2.298 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/B: rise 2.27 fF, fall 2.279 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nor2_1/A: rise 2.207 fF, fall 2.385 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nor2_1/B: rise 2.205 fF, fall 2.289 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_a21oi_1/A1: rise 2.201 fF, fall 2.348 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_a21oi_1/A2: rise 2.271 fF, fall 2.343 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_a21oi_1/B1: rise 2.206 fF, fall 2.292 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_mux2_1/A0: rise 2.073 fF, fall 2.212 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_mux2_1/A1: rise 2.073 fF, fall 2.212 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_mux2_1/S: rise 3.785 fF, fall 4.071 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_xor2_1/A: rise 4.087 fF, fall 4.195 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_xor2_1/B: rise 3.964 fF, fall 4.034 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_buf_8/A: rise 5.591 fF, fall 5.9 fF

## Timed paths
Arrival at the output, OpenSTA against ngspice on the same netlist, stimulus and load; limit 10 %; error = (OpenSTA - ngspice) / ngspice.

| path | supply | input edge | output edge | OpenSTA (s) | ngspice (s) | error |
|---|---|---|---|---|---|---|
| chain | 1p20V | rise | fall | 3.9069e-10 | 4.3033e-10 | -9.21 % |
| chain | 1p20V | fall | rise | 3.8213e-10 | 4.2168e-10 | -9.38 % |
| adder_carry | 1p20V | rise | rise | 4.2585e-10 | 4.7218e-10 | -9.81 % |
| adder_carry | 1p20V | fall | fall | 4.6881e-10 | 4.9984e-10 | -6.21 % |
| when_chain | 1p20V | rise | rise | 1.1884e-09 | 1.221e-09 | -2.67 % |
| when_chain | 1p20V | fall | fall | 1.252e-09 | 1.2695e-09 | -1.37 % |
| chain | 0p30V | rise | fall | 1.4819e-06 | 1.6203e-06 | -8.54 % |
| chain | 0p30V | fall | rise | 1.5263e-06 | 1.6569e-06 | -7.88 % |
| adder_carry | 0p30V | rise | rise | 1.8117e-06 | 1.9392e-06 | -6.58 % |
| adder_carry | 0p30V | fall | fall | 2.1636e-06 | 2.2787e-06 | -5.05 % |
| when_chain | 0p30V | rise | rise | 3.7795e-06 | 3.7545e-06 | +0.67 % |
| when_chain | 0p30V | fall | fall | 3.4857e-06 | 3.6258e-06 | -3.86 % |

## Device extractor (sub-threshold parameters, five corners)
`pisublib extract` at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, 25 C: ngspice sweeps of every sg13_lv_nmos and
sg13_lv_pmos size of the specification's six cells and of L at 0.9 and 1.1 times 0.13 um, one ngspice
session a corner. Model: I = I0 exp((Vgs - Vth0 - gamma Vsb + eta Vds) / (m Vt)) (1 - exp(-Vds / Vt)); magnitudes of voltages and current for the PMOS (the reference paper on sub-threshold delay variability of NMOS and PMOS stacks, section 2.1, Eqs. (2) and (7)). Vth0: maximum-transconductance extrapolation of Id-Vg at |Vds| = 50 mV, Vgs 0 to 1.2 V in 10 mV steps: the tangent at the greatest gm meets zero current at Vgs0; Vth0 = Vgs0 - Vds / 2. Fit: least squares on ln(Id) of I0, m, eta and gamma (linear in ln I0, 1/(m Vt), gamma/(m Vt), eta/(m Vt)), Vth0 held at its criterion, bounded: every fit point's error within 4.5%, or within the least worst error the form reaches at the fit points (scipy.optimize.linprog, HiGHS) when that is more; a primal active set solves the bounded least squares. Box (magnitudes):
Vgs 0.05-0.3 V, Vds 0.01-0.3 V, Vsb 0.0-0.1 V; fit at Vsb 0.0, 0.05, 0.1 V.
The leave-out check plays each set back at 5433 distinct biases (5433 sweep points); the
gate each written set at 7620 other distinct biases (7794 sweep points: an Id-Vd point on
the Id-Vg grid repeats a bias), bound 5.00 %.

| corner | sets written | left out | worst at the gate's points | median of the sets' medians |
|---|---|---|---|---|
| mos_tt | 13 | 0 | 4.84 % (sg13_lv_pmos W0.84u L0.13u ng1) | 1.25 % |
| mos_ss | 7 | 6 | 4.29 % (sg13_lv_pmos W0.84u L0.13u ng1) | 0.69 % |
| mos_ff | 5 | 8 | 4.38 % (sg13_lv_nmos W0.55u L0.13u ng1) | 1.31 % |
| mos_sf | 6 | 7 | 4.33 % (sg13_lv_nmos W0.55u L0.13u ng1) | 1.94 % |
| mos_fs | 13 | 0 | 4.43 % (sg13_lv_nmos W0.74u L0.117u ng1) | 0.86 % |

Parameters of the cells' main sizes (gate playback worst / median):

| corner | device | I0 (A) | m | Vth0 (V) | eta | gamma | gate worst / median |
|---|---|---|---|---|---|---|---|
| mos_tt | sg13_lv_nmos W0.74u L0.13u ng1 | 1.105e-05 | 1.426 | 0.553 | 0.0856 | 0.1535 | 4.36 % / 1.20 % |
| mos_tt | sg13_lv_pmos W1.12u L0.13u ng1 | 2.558e-06 | 1.494 | 0.469 | 0.0544 | 0.1853 | 4.57 % / 1.30 % |
| mos_ss | sg13_lv_pmos W1.12u L0.13u ng1 | 2.11e-06 | 1.393 | 0.534 | 0.0445 | 0.1827 | 4.17 % / 0.69 % |
| mos_ff | sg13_lv_nmos W0.74u L0.13u ng1 | 8.077e-06 | 1.469 | 0.483 | 0.0880 | 0.1462 | 4.32 % / 1.31 % |
| mos_sf | sg13_lv_nmos W0.74u L0.13u ng1 | 1.206e-05 | 1.362 | 0.582 | 0.0780 | 0.1512 | 4.30 % / 1.94 % |
| mos_fs | sg13_lv_nmos W0.74u L0.13u ng1 | 9.531e-06 | 1.446 | 0.518 | 0.0875 | 0.1531 | 4.30 % / 0.94 % |
| mos_fs | sg13_lv_pmos W1.12u L0.13u ng1 | 2.362e-06 | 1.442 | 0.502 | 0.0478 | 0.1850 | 4.28 % / 0.76 % |

I0 against W/L (the paper's Eq. (4): I0 proportional to W/L), sizes at L 0.13 um, greatest deviation
of I0/(W/L) from its mean over the written sizes: mos_tt sg13_lv_nmos 5.38 % at sg13_lv_nmos W0.55u L0.13u ng1 (4 sizes); mos_tt sg13_lv_pmos 2.56 % at sg13_lv_pmos W0.84u L0.13u ng1 (5 sizes); mos_ss sg13_lv_nmos none written (4 sizes left out); mos_ss sg13_lv_pmos 2.57 % at sg13_lv_pmos W0.84u L0.13u ng1 (5 sizes); mos_ff sg13_lv_nmos 4.75 % at sg13_lv_nmos W0.55u L0.13u ng1 (4 sizes); mos_ff sg13_lv_pmos none written (5 sizes left out); mos_sf sg13_lv_nmos 5.55 % at sg13_lv_nmos W0.55u L0.13u ng1 (4 sizes); mos_sf sg13_lv_pmos none written (5 sizes left out); mos_fs sg13_lv_nmos 5.20 % at sg13_lv_nmos W0.55u L0.13u ng1 (4 sizes); mos_fs sg13_lv_pmos 2.71 % at sg13_lv_pmos W0.84u L0.13u ng1 (5 sizes).

Left out (each on the unmet list):
- sg13_lv_nmos W0.55u L0.13u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.42% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- sg13_lv_nmos W0.74u L0.13u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.46% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- sg13_lv_nmos W2.22u L0.13u ng3 at mos_ss, 25 C: left out of the parameter file, worst error 5.46% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- sg13_lv_nmos W5.92u L0.13u ng8 at mos_ss, 25 C: left out of the parameter file, worst error 5.46% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- sg13_lv_nmos W0.74u L0.117u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.23% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- sg13_lv_nmos W0.74u L0.143u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.52% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- sg13_lv_pmos W0.84u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.82% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.69% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1.12u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.61% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W3.36u L0.13u ng3 at mos_ff, 25 C: left out of the parameter file, worst error 8.61% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W8.96u L0.13u ng8 at mos_ff, 25 C: left out of the parameter file, worst error 8.61% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_nmos W0.74u L0.117u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.03% (bound 5%) at Vgs/Vds/Vsb (0.115, 0.01, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1.12u L0.117u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.57% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1.12u L0.143u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.72% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W0.84u L0.13u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 6.12% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.01, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1u L0.13u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.95% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1.12u L0.13u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.85% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W3.36u L0.13u ng3 at mos_sf, 25 C: left out of the parameter file, worst error 5.85% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W8.96u L0.13u ng8 at mos_sf, 25 C: left out of the parameter file, worst error 5.85% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1.12u L0.117u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.89% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.01, 0.1) V over 5433 leave-out check points
- sg13_lv_pmos W1.12u L0.143u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.79% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points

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
| 0.20 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 25.8 | 24.5 | -1.3 | -5.0 % | - |
| 0.25 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 28.0 | 26.4 | -1.6 | -5.7 % | - |
| 0.30 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 30.3 | 28.4 | -1.9 | -6.3 % | - |
| 0.35 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 32.7 | 30.4 | -2.3 | -7.1 % | - |
| 0.40 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 35.7 | 32.5 | -3.1 | -8.8 % | - |
| 1.20 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 191.9 | 73.6 | -118.4 | -61.7 % | - |
| 0.20 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 176.3 | 191.6 | +15.3 | +8.7 % | 23.7 / 8.4 |
| 0.25 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 225.3 | 239.5 | +14.2 | +6.3 % | 24.7 / 10.5 |
| 0.30 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 274.1 | 287.4 | +13.3 | +4.9 % | 25.9 / 12.6 |
| 0.35 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 322.3 | 335.3 | +13.0 | +4.0 % | 27.7 / 14.7 |
| 0.40 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 368.9 | 383.2 | +14.3 | +3.9 % | 31.1 / 16.8 |
| 1.20 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 972.0 | 1149.6 | +177.6 | +18.3 % | 228.0 / 50.4 |
| 0.20 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 25.2 | none applies | - | - | - |
| 0.25 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 27.0 | none applies | - | - | - |
| 0.30 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 28.7 | none applies | - | - | - |
| 0.35 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 30.3 | none applies | - | - | - |
| 0.40 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 31.9 | none applies | - | - | - |
| 1.20 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 49.0 | none applies | - | - | - |

## scale: the written form and the specification's form at unseen supplies
References: 0.2, 0.3 V. Leave-out check at 0.22, 0.23, 0.245, 0.25, 0.255, 0.27, 0.28 V (its position lists, every arc); gate at 0.22, 0.25, 0.28 V (the gate's positions, the written arcs). Error = |model - ngspice| / ngspice; bound 5 % or 2 ps.

| arc class | quantity | written form, gate: worst (of the bound) | written form, leave-out check: worst | specification's form, leave-out check: K | worst | points past the bound |
|---|---|---|---|---|---|---|
| one of two parallel NMOS | delay | 2.55 % (0.51) | 2.71 % | 5.857e-08 | 58.0 % | 1121 of 1256 |
| one of two parallel NMOS | transition | 4.71 % (0.94) | 4.75 % | 4.272e-08 | 19.0 % | 1148 of 1256 |
| one of two parallel PMOS | delay | 4.62 % (0.92) | 4.69 % | 1.138e-07 | 73.4 % | 988 of 1256 |
| one of two parallel PMOS | transition | 4.71 % (0.94) | 4.78 % | 1.046e-07 | 34.2 % | 1169 of 1256 |
| single NMOS after one stage | delay | left out | 12.46 % | 2.244e-08 | 250.1 % | 2352 of 2440 |
| single NMOS after one stage | transition | left out | 1.36 % | 3.53e-08 | 32.7 % | 2440 of 2440 |
| single NMOS after two stages | delay | 1.91 % (0.38) | 5.14 % | 2.897e-08 | 44.8 % | 1350 of 1395 |
| single NMOS after two stages | transition | 1.27 % (0.25) | 1.30 % | 3.478e-08 | 20.0 % | 1395 of 1395 |
| single NMOS | delay | 2.51 % (0.50) | 2.71 % | 6.071e-08 | 63.5 % | 2807 of 3140 |
| single NMOS | transition | 4.76 % (0.95) | 4.80 % | 4.286e-08 | 18.9 % | 2986 of 3140 |
| single PMOS after one stage | delay | 3.03 % (0.61) | 3.09 % | 2.75e-07 | 166.4 % | 1380 of 1440 |
| single PMOS after one stage | transition | 2.65 % (0.53) | 2.70 % | 1.429e-07 | 66.9 % | 1429 of 1440 |
| single PMOS after two stages | delay | 2.30 % (0.46) | 9.39 % | 2.122e-07 | 367.5 % | 1335 of 1395 |
| single PMOS after two stages | transition | 3.02 % (0.60) | 3.21 % | 1.504e-07 | 72.6 % | 1395 of 1395 |
| single PMOS | delay | 4.23 % (0.85) | 4.47 % | 1.172e-07 | 51.7 % | 491 of 628 |
| single PMOS | transition | 4.47 % (0.89) | 4.60 % | 1.051e-07 | 34.5 % | 586 of 628 |
| two series NMOS | delay | 1.93 % (0.39) | 1.96 % | 3.393e-07 | 28.7 % | 3949 of 4512 |
| two series NMOS | transition | 4.24 % (0.85) | 4.38 % | 2.861e-07 | 15.9 % | 3335 of 4512 |
| two series PMOS | delay | left out | 5.17 % | 1.479e-07 | 65.4 % | 886 of 1256 |
| two series PMOS | transition | left out | 4.99 % | 1.427e-07 | 34.5 % | 1197 of 1256 |
| two series PMOS, the other with a parallel partner off after one stage | delay | 1.37 % (0.27) | 1.89 % | 2.917e-07 | 127.7 % | 1629 of 1695 |
| two series PMOS, the other with a parallel partner off after one stage | transition | 1.00 % (0.20) | 1.26 % | 1.553e-07 | 36.4 % | 1295 of 1298 |
| two series PMOS, the other with a parallel partner off | delay | left out | 5.18 % | 1.339e-07 | 61.4 % | 1291 of 1884 |
| two series PMOS, the other with a parallel partner off | transition | left out | 5.02 % | 1.399e-07 | 25.3 % | 1795 of 1884 |
| two series PMOS, the other with a parallel partner on | delay | 4.10 % (0.82) | 4.29 % | 2.234e-07 | 55.6 % | 446 of 628 |
| two series PMOS, the other with a parallel partner on | transition | 4.24 % (0.85) | 4.30 % | 2.173e-07 | 27.5 % | 595 of 628 |
| two series PMOS, the switching one with a parallel partner | delay | 4.79 % (0.96) | 5.44 % | 1.538e-07 | 51.3 % | 2030 of 2561 |
| two series PMOS, the switching one with a parallel partner | transition | 4.55 % (0.91) | 5.04 % | 1.434e-07 | 36.8 % | 2809 of 2958 |

The specification's form is not written: it scales the 1.20 V tables, whose shape is not the sub-threshold one (the switching point moves from mid-supply, slow-input delays follow the input ramp and change sign at light loads), by one factor a class; its greatest error, 367.5 % (single PMOS after two stages delay), lies at sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (A0 * !A1) output rise, input fall (state (A0 * !A1)), delay at (7.051e-05 s, 1.98e-13 F).

single NMOS after one stage delay: the written form's worst at the leave-out check is 12.46 %; the class's arcs are left out (an arc goes when any of its delay or transition points misses the bound).

single NMOS after one stage transition: the written form's worst at the leave-out check is 1.36 %; the class's arcs are left out (an arc goes when any of its delay or transition points misses the bound).

two series PMOS delay: the written form's worst at the leave-out check is 5.17 %; the class's arcs are left out (an arc goes when any of its delay or transition points misses the bound). Its current takes the upper device's |Vds| from Eq. (16), the PMOS-stack node of the reference paper on sub-threshold delay variability of NMOS and PMOS stacks (section 2.2), which the stack-node section of this report shows well off the simulated node.

two series PMOS transition: the written form's worst at the leave-out check is 4.99 %; the class's arcs are left out (an arc goes when any of its delay or transition points misses the bound). Its current takes the upper device's |Vds| from Eq. (16), the PMOS-stack node of the reference paper on sub-threshold delay variability of NMOS and PMOS stacks (section 2.2), which the stack-node section of this report shows well off the simulated node.

two series PMOS, the other with a parallel partner off delay: the written form's worst at the leave-out check is 5.18 %; the class's arcs are left out (an arc goes when any of its delay or transition points misses the bound). Its current takes the upper device's |Vds| from Eq. (16), the PMOS-stack node of the reference paper on sub-threshold delay variability of NMOS and PMOS stacks (section 2.2), which the stack-node section of this report shows well off the simulated node.

two series PMOS, the other with a parallel partner off transition: the written form's worst at the leave-out check is 5.02 %; the class's arcs are left out (an arc goes when any of its delay or transition points misses the bound). Its current takes the upper device's |Vds| from Eq. (16), the PMOS-stack node of the reference paper on sub-threshold delay variability of NMOS and PMOS stacks (section 2.2), which the stack-node section of this report shows well off the simulated node.

Left out by the leave-out check (each on the unmet list with its error):
- sg13g2_a21oi_1 A2 output rise delay at 0.22 V: 5.01 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.22 V: 9.39 %
- sg13g2_xor2_1 A when !B output fall delay at 0.22 V: 9.39 %
- sg13g2_xor2_1 B when !A output fall delay at 0.22 V: 12.46 %
- sg13g2_buf_8 A output fall delay at 0.22 V: 9.07 %
- sg13g2_nor2_1 A output rise delay at 0.23 V: 5.05 %
- sg13g2_nor2_1 B output rise delay at 0.23 V: 5.09 %
- sg13g2_a21oi_1 A1 output rise delay at 0.23 V: 5.24 %
- sg13g2_a21oi_1 A2 output rise delay at 0.23 V: 5.44 %
- sg13g2_a21oi_1 B1 when (!A1 * A2) output rise delay at 0.23 V: 5.10 %
- sg13g2_a21oi_1 B1 when (A1 * !A2) output rise delay at 0.23 V: 5.07 %
- sg13g2_a21oi_1 B1 output rise delay at 0.23 V: 5.07 %
- sg13g2_mux2_1 A0 output fall delay at 0.23 V: 6.17 %
- sg13g2_mux2_1 A1 output fall delay at 0.23 V: 6.20 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.23 V: 9.09 %
- sg13g2_xor2_1 A when !B output fall delay at 0.23 V: 5.86 %
- sg13g2_xor2_1 A when B output rise delay at 0.23 V: 5.01 %
- sg13g2_xor2_1 B when !A output fall delay at 0.23 V: 6.33 %
- sg13g2_buf_8 A output fall delay at 0.23 V: 9.20 %
- sg13g2_nor2_1 A output rise delay at 0.245 V: 5.12 %
- sg13g2_nor2_1 B output rise delay at 0.245 V: 5.17 %
- sg13g2_a21oi_1 A1 output rise delay at 0.245 V: 5.22 %
- sg13g2_a21oi_1 A2 output rise delay at 0.245 V: 5.42 %
- sg13g2_a21oi_1 B1 when (!A1 * A2) output rise delay at 0.245 V: 5.18 %
- sg13g2_a21oi_1 B1 when (A1 * !A2) output rise delay at 0.245 V: 5.15 %
- sg13g2_a21oi_1 B1 output rise delay at 0.245 V: 5.15 %
- sg13g2_mux2_1 A0 output fall delay at 0.245 V: 6.96 %
- sg13g2_mux2_1 A1 output fall delay at 0.245 V: 6.99 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.245 V: 7.50 %
- sg13g2_xor2_1 A when !B output fall delay at 0.245 V: 6.00 %
- sg13g2_xor2_1 A when B output rise delay at 0.245 V: 5.06 %
- sg13g2_xor2_1 B when !A output fall delay at 0.245 V: 6.54 %
- sg13g2_buf_8 A output fall delay at 0.245 V: 5.37 %
- sg13g2_mux2_1 S when (!A0 * A1) output fall delay at 0.245 V: 5.14 %
- sg13g2_nor2_1 A output rise delay at 0.25 V: 5.06 %
- sg13g2_nor2_1 B output rise delay at 0.25 V: 5.06 %
- sg13g2_a21oi_1 A1 output rise delay at 0.25 V: 5.09 %
- sg13g2_a21oi_1 A2 output rise delay at 0.25 V: 5.27 %
- sg13g2_a21oi_1 B1 when (!A1 * A2) output rise delay at 0.25 V: 5.07 %
- sg13g2_a21oi_1 B1 when (A1 * !A2) output rise delay at 0.25 V: 5.05 %
- sg13g2_a21oi_1 B1 output rise delay at 0.25 V: 5.05 %
- sg13g2_mux2_1 A0 output fall delay at 0.25 V: 6.75 %
- sg13g2_mux2_1 A1 output fall delay at 0.25 V: 6.79 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.25 V: 6.85 %
- sg13g2_xor2_1 A when !B output fall delay at 0.25 V: 5.96 %
- sg13g2_xor2_1 B when !A output fall delay at 0.25 V: 6.52 %
- sg13g2_buf_8 A output fall delay at 0.25 V: 5.31 %
- sg13g2_a21oi_1 A2 output rise delay at 0.255 V: 5.08 %
- sg13g2_mux2_1 A0 output fall delay at 0.255 V: 6.29 %
- sg13g2_mux2_1 A1 output fall delay at 0.255 V: 6.33 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.255 V: 6.18 %
- sg13g2_xor2_1 A when !B output fall delay at 0.255 V: 5.54 %
- sg13g2_xor2_1 B when !A output fall delay at 0.255 V: 6.07 %

## CPU share of the characterise step
`pisublib characterise` on 7 cells with 8 jobs, 2026-12-18 09:08 UTC: CPU seconds (the process, its pool workers and every ngspice run) over wall seconds times cores (the issue's goal: at least 85 %).

| supply | wall (s) | CPU (s) | share of the cores | the machine busy (every process) |
|---|---|---|---|---|
| sg13g2_pisublib_tt_1p20V_25C | 144 | 1068 | 92 % of 8 | 95 % |
| sg13g2_pisublib_tt_0p30V_25C | 330 | 2165 | 82 % of 8 | 94 % |
| total | 474 | 3232 | 85 % of 8 | 94 % |

## Liberty reading speed (Liberty reading benchmark: lark, the project's reader, against liberty-parser and OpenSTA; 2026-12-18T09:42:40Z, commit a47c5af)
Command: `.venv/bin/python bench/liberty_readers.py --out build/reports/bench.json --work build/bench/sta`

Machine: 8 CPUs (AMD EPYC), Python 3.11.7, load average at start 10.37 9.72 8.20, at end 8.31 9.27 8.11.

Each reader read each of the 6 shipped corners 3 times, interleaved; a cell is the median of a corner's reads in seconds, the total the sum of those medians. OpenSTA's time is read_liberty alone, measured in Tcl; the Python readers' time runs from the path to the tree, the file read included, each read after an untimed gc.collect().

- `lark`: the project's reader, pisublib.liberty.parse.parse_file(path): lark 1.3.1 LALR, custom lexer, inline transformer; syntax tree
- `read_library`: pisublib.liberty.reader.read_library(path): the lark reader + meaning
- `liberty-parser`: liberty.parser.parse_liberty(text), liberty-parser 0.0.29
- `OpenSTA`: OpenSTA 3.1.0 read_liberty, one sta process per read, Tcl clock around read_liberty

| corner | MB | lark | read_library | liberty-parser | OpenSTA |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.72 | 0.267 | 0.315 | 0.861 | 0.058 |
| typ_1p50V_25C | 1.72 | 0.335 | 0.335 | 0.879 | 0.092 |
| slow_1p08V_125C | 1.72 | 0.403 | 0.398 | 0.754 | 0.086 |
| slow_1p35V_125C | 1.71 | 0.264 | 0.297 | 0.777 | 0.088 |
| fast_1p32V_m40C | 1.72 | 0.232 | 0.309 | 0.746 | 0.079 |
| fast_1p65V_m40C | 1.72 | 0.281 | 0.302 | 0.734 | 0.081 |
| total (6) |  | 1.783 | 1.955 | 4.751 | 0.485 |

- ratio liberty-parser/lark (totals): 2.67
- ratio lark/OpenSTA (totals): 3.67
- ratio liberty-parser/read_library (totals): 2.43
- ratio read_library/OpenSTA (totals): 4.03
- round trip of the lark reader (parse_file, write_text, parse_text, compare): kept on 6/6 corners
- goal (liberty-parser/lark >= 1.5 with the round trip kept): MET in this run (liberty-parser/lark = 2.67)

## scale's speed (run of 2026-12-18 09:47 UTC, supply 0.25 V, 7 cells)
- scale: 1.67 CPU s (median of 5; wall 1.67 s), reading its inputs included
- characterise at the same supply on the same grid: 1163 ngspice CPU s (8620 points; wall 246.4 s on 8 workers)
- characterise over scale: 696 (goal at least 1000)
- the references, once: 0.2 V 1044 CPU s (9700 points), 0.3 V 155.8 CPU s (9700 points)

## Measured misses of this run (each stands on the unmet list)
- sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 pin A2 output rise (input fall, state (A1 * !B1)) delay at (3.219e+04 ns, 49.32 fF): error 5.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.22 V)
- sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (7.051e+04 ns, 198 fF): error 9.4 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.22 V)
- sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 pin A when !B output fall (input fall, state !B) delay at (7.051e+04 ns, 71.28 fF): error 9.4 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.22 V)
- sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 pin B when !A output fall (input fall, state !A) delay at (7.051e+04 ns, 71.28 fF): error 12.5 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.22 V)
- sg13g2_pisublib_tt_0p22V_25C sg13g2_buf_8 pin A output fall (input fall) delay at (6.908e+04 ns, 343 fF): error 9.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.22 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_nor2_1 pin A output rise (input fall, state !B) delay at (2.571e+04 ns, 79.92 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_nor2_1 pin B output rise (input fall, state !A) delay at (2.53e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_a21oi_1 pin A1 output rise (input fall, state (A2 * !B1)) delay at (2.53e+04 ns, 49.32 fF): error 5.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_a21oi_1 pin A2 output rise (input fall, state (A1 * !B1)) delay at (2.53e+04 ns, 49.32 fF): error 5.4 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_a21oi_1 pin B1 when (!A1 * A2) output rise (input fall, state (!A1 * A2)) delay at (2.53e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_a21oi_1 pin B1 when (A1 * !A2) output rise (input fall, state (A1 * !A2)) delay at (2.53e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_a21oi_1 pin B1 output rise (input fall, state (A1 * !A2)) delay at (2.53e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_mux2_1 pin A0 output fall (input fall, state (A1 * !S)) delay at (5.541e+04 ns, 198 fF): error 6.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_mux2_1 pin A1 output fall (input fall, state (A0 * S)) delay at (5.541e+04 ns, 198 fF): error 6.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (5.541e+04 ns, 198 fF): error 9.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_xor2_1 pin A when !B output fall (input fall, state !B) delay at (5.362e+04 ns, 133.2 fF): error 5.9 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_xor2_1 pin A when B output rise (input fall, state B) delay at (5.317e+04 ns, 136.8 fF): error 5.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_xor2_1 pin B when !A output fall (input fall, state !A) delay at (5.362e+04 ns, 133.2 fF): error 6.3 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_buf_8 pin A output fall (input fall) delay at (5.428e+04 ns, 343 fF): error 9.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_nor2_1 pin A output rise (input fall, state !B) delay at (1.756e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_nor2_1 pin B output rise (input fall, state !A) delay at (1.756e+04 ns, 49.32 fF): error 5.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_a21oi_1 pin A1 output rise (input fall, state (A2 * !B1)) delay at (1.756e+04 ns, 49.32 fF): error 5.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_a21oi_1 pin A2 output rise (input fall, state (A1 * !B1)) delay at (1.756e+04 ns, 49.32 fF): error 5.4 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_a21oi_1 pin B1 when (!A1 * A2) output rise (input fall, state (!A1 * A2)) delay at (1.756e+04 ns, 49.32 fF): error 5.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_a21oi_1 pin B1 when (A1 * !A2) output rise (input fall, state (A1 * !A2)) delay at (1.756e+04 ns, 49.32 fF): error 5.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_a21oi_1 pin B1 output rise (input fall, state (A1 * !A2)) delay at (1.756e+04 ns, 49.32 fF): error 5.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_mux2_1 pin A0 output fall (input fall, state (A1 * !S)) delay at (3.846e+04 ns, 198 fF): error 7.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_mux2_1 pin A1 output fall (input fall, state (A0 * S)) delay at (3.846e+04 ns, 198 fF): error 7.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (3.846e+04 ns, 198 fF): error 7.5 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_xor2_1 pin A when !B output fall (input fall, state !B) delay at (3.69e+04 ns, 136.8 fF): error 6.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_xor2_1 pin A when B output rise (input fall, state B) delay at (3.69e+04 ns, 136.8 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_xor2_1 pin B when !A output fall (input fall, state !A) delay at (3.24e+04 ns, 118.8 fF): error 6.5 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_buf_8 pin A output fall (input fall) delay at (3.767e+04 ns, 950.4 fF): error 5.4 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p245V_25C sg13g2_mux2_1 pin S when (!A0 * A1) output fall (input fall, state (!A0 * A1)) delay at (3.846e+04 ns, 198 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.245 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 pin A output rise (input fall, state !B) delay at (1.578e+04 ns, 79.92 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 pin B output rise (input fall, state !A) delay at (1.553e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 pin A1 output rise (input fall, state (A2 * !B1)) delay at (2.222e+04 ns, 79.92 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 pin A2 output rise (input fall, state (A1 * !B1)) delay at (1.553e+04 ns, 49.32 fF): error 5.3 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 pin B1 when (!A1 * A2) output rise (input fall, state (!A1 * A2)) delay at (1.553e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 pin B1 when (A1 * !A2) output rise (input fall, state (A1 * !A2)) delay at (1.553e+04 ns, 49.32 fF): error 5.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 pin B1 output rise (input fall, state (A1 * !A2)) delay at (1.553e+04 ns, 49.32 fF): error 5.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 pin A0 output fall (input fall, state (!A1 * !S)) delay at (3.402e+04 ns, 198 fF): error 6.8 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 pin A1 output fall (input fall, state (!A0 * S)) delay at (3.402e+04 ns, 198 fF): error 6.8 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (3.402e+04 ns, 198 fF): error 6.9 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 pin A when !B output fall (input fall, state !B) delay at (3.292e+04 ns, 133.2 fF): error 6.0 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 pin B when !A output fall (input fall, state !A) delay at (3.292e+04 ns, 133.2 fF): error 6.5 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p25V_25C sg13g2_buf_8 pin A output fall (input fall) delay at (3.13e+04 ns, 639.4 fF): error 5.3 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.25 V)
- sg13g2_pisublib_tt_0p255V_25C sg13g2_a21oi_1 pin A2 output rise (input fall, state (A1 * !B1)) delay at (1.373e+04 ns, 49.32 fF): error 5.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.255 V)
- sg13g2_pisublib_tt_0p255V_25C sg13g2_mux2_1 pin A0 output fall (input fall, state (!A1 * !S)) delay at (3.008e+04 ns, 198 fF): error 6.3 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.255 V)
- sg13g2_pisublib_tt_0p255V_25C sg13g2_mux2_1 pin A1 output fall (input fall, state (!A0 * S)) delay at (3.008e+04 ns, 198 fF): error 6.3 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.255 V)
- sg13g2_pisublib_tt_0p255V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (3.008e+04 ns, 198 fF): error 6.2 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.255 V)
- sg13g2_pisublib_tt_0p255V_25C sg13g2_xor2_1 pin A when !B output fall (input fall, state !B) delay at (2.887e+04 ns, 136.8 fF): error 5.5 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.255 V)
- sg13g2_pisublib_tt_0p255V_25C sg13g2_xor2_1 pin B when !A output fall (input fall, state !A) delay at (2.887e+04 ns, 136.8 fF): error 6.1 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.255 V)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A output rise, input fall, delay at (8.05e-06 s, 1.145e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A output rise, input fall, delay at (9.555e-06 s, 1.698e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (9.555e-06 s, 1.145e-15 F): error 7.2 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- device playback (five corners): sg13_lv_nmos W0.55u L0.13u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.42% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_nmos W0.74u L0.13u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.46% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_nmos W2.22u L0.13u ng3 at mos_ss, 25 C: left out of the parameter file, worst error 5.46% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_nmos W5.92u L0.13u ng8 at mos_ss, 25 C: left out of the parameter file, worst error 5.46% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_nmos W0.74u L0.117u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.23% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_nmos W0.74u L0.143u ng1 at mos_ss, 25 C: left out of the parameter file, worst error 5.52% (bound 5%) at Vgs/Vds/Vsb (0.05, 0.0125, 0.0) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W0.84u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.82% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.69% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.13u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.61% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W3.36u L0.13u ng3 at mos_ff, 25 C: left out of the parameter file, worst error 8.61% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W8.96u L0.13u ng8 at mos_ff, 25 C: left out of the parameter file, worst error 8.61% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_nmos W0.74u L0.117u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 5.03% (bound 5%) at Vgs/Vds/Vsb (0.115, 0.01, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.117u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.57% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.143u ng1 at mos_ff, 25 C: left out of the parameter file, worst error 8.72% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W0.84u L0.13u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 6.12% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.01, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1u L0.13u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.95% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.13u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.85% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W3.36u L0.13u ng3 at mos_sf, 25 C: left out of the parameter file, worst error 5.85% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W8.96u L0.13u ng8 at mos_sf, 25 C: left out of the parameter file, worst error 5.85% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.117u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.89% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.01, 0.1) V over 5433 leave-out check points
- device playback (five corners): sg13_lv_pmos W1.12u L0.143u ng1 at mos_sf, 25 C: left out of the parameter file, worst error 5.79% (bound 5%) at Vgs/Vds/Vsb (0.055, 0.3, 0.1) V over 5433 leave-out check points
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (8.71e-06 s, 1.145e-15 F): error 5.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.061e-05 s, 1.338e-15 F): error 11.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.585e-05 s, 1.841e-15 F): error 19.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.368e-05 s, 2.426e-15 F): error 7.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.905e-05 s, 3.667e-15 F): error 7.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (3.324e-05 s, 4.932e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (4.084e-05 s, 6.213e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (5.605e-05 s, 1.007e-14 F): error 6.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.585e-05 s, 1.841e-15 F): error 10.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (6.653e-05 s, 1.818e-14 F): error 15.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.585e-05 s, 1.841e-15 F): error 9.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.368e-05 s, 2.426e-15 F): error 13.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.905e-05 s, 3.667e-15 F): error 12.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (3.324e-05 s, 4.932e-15 F): error 11.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (4.084e-05 s, 6.213e-15 F): error 8.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (5.605e-05 s, 1.007e-14 F): error 10.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (3.449e-06 s, 4.932e-15 F): error 7.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (4.118e-06 s, 1.122e-14 F): error 7.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (6.33e-06 s, 4.932e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (5.954e-06 s, 1.818e-14 F): error 8.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (8.71e-06 s, 2.808e-14 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (5.413e-05 s, 2.728e-15 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (6.653e-05 s, 1.241e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (6.425e-05 s, 3.667e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (3.449e-06 s, 4.932e-15 F): error 7.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (4.118e-06 s, 1.122e-14 F): error 7.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (6.33e-06 s, 4.932e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (5.954e-06 s, 1.818e-14 F): error 8.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (8.71e-06 s, 2.808e-14 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (5.413e-05 s, 2.728e-15 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (6.653e-05 s, 1.241e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (6.425e-05 s, 3.667e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output fall, input fall (state (!A0 * A1)), transition at (4.679e-05 s, 1.698e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output fall, input fall (state (!A0 * A1)), transition at (5.413e-05 s, 2.728e-15 F): error 7.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output fall, input fall (state (!A0 * A1)), transition at (6.653e-05 s, 1.241e-15 F): error 9.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S output fall, input fall (state (!A0 * A1)), transition at (6.425e-05 s, 3.667e-15 F): error 8.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.136e-05 s, 1.241e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.689e-05 s, 1.145e-15 F): error 57.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (2.069e-05 s, 1.984e-15 F): error 114.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (3.115e-05 s, 2.577e-15 F): error 14.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (4.679e-05 s, 3.26e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (5.413e-05 s, 6.213e-15 F): error 7.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (6.425e-05 s, 1.122e-14 F): error 14.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (1.408e-06 s, 2.728e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_buf_8 A output rise, input rise, transition at (3.479e-06 s, 7.34e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_buf_8 A output rise, input rise, transition at (1.218e-05 s, 9.876e-15 F): error 5.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (7.645e-06 s, 1.841e-15 F): error 6.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.142e-05 s, 2.426e-15 F): error 17.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.402e-05 s, 3.667e-15 F): error 13.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.604e-05 s, 4.932e-15 F): error 7.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.114e-05 s, 3.463e-15 F): error 27.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.97e-05 s, 6.213e-15 F): error 9.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.797e-05 s, 2.426e-15 F): error 8.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.704e-05 s, 1.007e-14 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (3.1e-05 s, 1.338e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (3.32e-05 s, 1.698e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.142e-05 s, 2.426e-15 F): error 10.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.402e-05 s, 3.667e-15 F): error 9.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.604e-05 s, 4.932e-15 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.114e-05 s, 3.463e-15 F): error 21.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.97e-05 s, 6.213e-15 F): error 7.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.797e-05 s, 2.426e-15 F): error 7.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.704e-05 s, 1.007e-14 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.114e-05 s, 3.463e-15 F): error 68.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.797e-05 s, 2.426e-15 F): error 8.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (3.1e-05 s, 1.338e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (3.32e-05 s, 1.698e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.142e-05 s, 2.426e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.402e-05 s, 3.667e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.114e-05 s, 3.463e-15 F): error 575.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.797e-05 s, 2.426e-15 F): error 10.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (3.1e-05 s, 1.338e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (3.32e-05 s, 1.698e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output fall, input rise (state (A1 * !A2)), transition at (7.141e-06 s, 2.027e-14 F): error 5.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 output fall, input rise (state (A1 * !A2)), transition at (7.141e-06 s, 2.027e-14 F): error 5.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A0 output rise, input rise (state (A1 * !S)), transition at (5.481e-06 s, 2.577e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A1 output rise, input rise (state (A0 * S)), transition at (5.481e-06 s, 2.577e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (1.116e-06 s, 3.463e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (1.664e-06 s, 4.932e-15 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (1.987e-06 s, 1.122e-14 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (3.054e-06 s, 4.932e-15 F): error 12.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (2.872e-06 s, 1.818e-14 F): error 8.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (3.702e-06 s, 3.667e-15 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (4.202e-06 s, 2.808e-14 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (5.12e-06 s, 5.706e-14 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input fall (state (A0 * !A1)), transition at (1.116e-06 s, 3.463e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (1.664e-06 s, 4.932e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (1.987e-06 s, 1.122e-14 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (3.054e-06 s, 4.932e-15 F): error 12.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (2.872e-06 s, 1.818e-14 F): error 8.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (3.702e-06 s, 3.667e-15 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (4.202e-06 s, 2.808e-14 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (5.12e-06 s, 5.706e-14 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output fall, input fall (state (!A0 * A1)), transition at (3.21e-05 s, 1.241e-15 F): error 6.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S output fall, input fall (state (!A0 * A1)), transition at (3.1e-05 s, 3.667e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when !B output rise, input rise (state !B), transition at (4.202e-06 s, 2.426e-15 F): error 6.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when !B output rise, input rise (state !B), transition at (5.12e-06 s, 1.984e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when !B output rise, input rise (state !B), transition at (7.645e-06 s, 1.241e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when !A output rise, input rise (state !A), transition at (4.202e-06 s, 2.426e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when !A output rise, input rise (state !A), transition at (5.12e-06 s, 1.984e-15 F): error 6.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when !A output rise, input rise (state !A), transition at (7.645e-06 s, 1.241e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (7.645e-06 s, 1.241e-15 F): error 9.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.142e-05 s, 1.145e-15 F): error 23.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.402e-05 s, 1.984e-15 F): error 22.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (2.114e-05 s, 2.577e-15 F): error 297.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (2.797e-05 s, 3.26e-15 F): error 43.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (3.1e-05 s, 1.338e-15 F): error 11.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (3.32e-05 s, 4.932e-15 F): error 51.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (3.21e-05 s, 1.007e-14 F): error 9.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), transition at (2.872e-06 s, 3.463e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), transition at (4.202e-06 s, 2.426e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), transition at (5.12e-06 s, 1.984e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), transition at (7.645e-06 s, 1.241e-15 F): error 5.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (2.872e-06 s, 3.463e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (4.202e-06 s, 2.426e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (5.12e-06 s, 1.984e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (7.645e-06 s, 1.241e-15 F): error 5.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_buf_8 A output rise, input rise, transition at (2.11e-06 s, 7.34e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_buf_8 A output rise, input rise, transition at (3.054e-06 s, 2.476e-14 F): error 6.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_buf_8 A output rise, input rise, transition at (6.741e-06 s, 7.397e-14 F): error 6.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_buf_8 A output rise, input rise, transition at (1.142e-05 s, 2.476e-14 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.005e-05 s, 3.463e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.33e-05 s, 2.426e-15 F): error 46.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.474e-05 s, 1.338e-15 F): error 7.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.579e-05 s, 1.698e-15 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.33e-05 s, 2.426e-15 F): error 262.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.474e-05 s, 1.338e-15 F): error 9.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.579e-05 s, 1.698e-15 F): error 9.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.33e-05 s, 2.426e-15 F): error 15.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.474e-05 s, 1.338e-15 F): error 20.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.579e-05 s, 1.698e-15 F): error 19.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.33e-05 s, 2.426e-15 F): error 26.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.474e-05 s, 1.338e-15 F): error 13.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.579e-05 s, 1.698e-15 F): error 14.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (1.452e-06 s, 4.932e-15 F): error 6.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_mux2_1 S when (!A0 * A1) output rise, input rise (state (!A0 * A1)), transition at (1.761e-06 s, 3.667e-15 F): error 7.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (1.452e-06 s, 4.932e-15 F): error 6.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_mux2_1 S output rise, input rise (state (!A0 * A1)), transition at (1.761e-06 s, 3.667e-15 F): error 7.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (5.433e-06 s, 1.145e-15 F): error 5.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.005e-05 s, 2.577e-15 F): error 6.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.33e-05 s, 3.26e-15 F): error 9.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.474e-05 s, 1.338e-15 F): error 169.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.579e-05 s, 4.932e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- timed paths (scaled) (0p25V): timed path chain at 0.25 V not run: sg13g2_nor2_1 lacks A cell_rise, A rise_transition, B cell_rise, B rise_transition
- timed paths (scaled) (0p25V): timed path adder_carry at 0.25 V not run: sg13g2_a21oi_1 lacks A1 cell_rise, A1 rise_transition, A2 cell_rise, A2 rise_transition, B1 when (!A1 * A2) cell_rise, B1 when (!A1 * A2) rise_transition, B1 when (A1 * !A2) cell_rise, B1 when (A1 * !A2) rise_transition, B1 cell_rise, B1 rise_transition; sg13g2_buf_8 lacks A cell_fall, A fall_transition; sg13g2_mux2_1 lacks A0 cell_fall, A0 fall_transition, A1 cell_fall, A1 fall_transition, S when (!A0 * A1) cell_fall, S when (!A0 * A1) fall_transition, S when (A0 * !A1) cell_rise, S when (A0 * !A1) rise_transition; sg13g2_nor2_1 lacks A cell_rise, A rise_transition, B cell_rise, B rise_transition; sg13g2_xor2_1 lacks A when !B cell_fall, A when !B fall_transition, A when B cell_rise, A when B rise_transition, B when !A cell_fall, B when !A fall_transition
- timed paths (scaled) (0p25V): timed path when_chain at 0.25 V not run: sg13g2_a21oi_1 lacks A1 cell_rise, A1 rise_transition, A2 cell_rise, A2 rise_transition, B1 when (!A1 * A2) cell_rise, B1 when (!A1 * A2) rise_transition, B1 when (A1 * !A2) cell_rise, B1 when (A1 * !A2) rise_transition, B1 cell_rise, B1 rise_transition; sg13g2_buf_8 lacks A cell_fall, A fall_transition; sg13g2_mux2_1 lacks A0 cell_fall, A0 fall_transition, A1 cell_fall, A1 fall_transition, S when (!A0 * A1) cell_fall, S when (!A0 * A1) fall_transition, S when (A0 * !A1) cell_rise, S when (A0 * !A1) rise_transition; sg13g2_xor2_1 lacks A when !B cell_fall, A when !B fall_transition, A when B cell_rise, A when B rise_transition, B when !A cell_fall, B when !A fall_transition
