# pisublib spine report: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8

Made by `make samples` on 2026-12-18 at commit 6a4e0c3; every figure below comes from that run's
ngspice, OpenSTA, Yosys, Magic and netgen runs. The libraries: sg13g2_pisublib_tt_1p20V_25C (the kit's plain netlist, cornerMOSlv mos_tt, 1.2 V, 25 C); sg13g2_pisublib_tt_0p30V_25C (the kit's plain netlist, cornerMOSlv mos_tt, 0.3 V, 25 C); sg13g2_pisublib_extracted_tt_1p20V_25C (Magic-extracted netlist, cornerMOSlv mos_tt, 1.2 V, 25 C); sg13g2_pisublib_extracted_tt_0p30V_25C (Magic-extracted netlist, cornerMOSlv mos_tt, 0.3 V, 25 C); sg13g2_pisublib_extracted_tt_1p50V_25C (Magic-extracted netlist, cornerMOSlv mos_tt, 1.5 V, 25 C); sg13g2_pisublib_extracted_ff_1p32V_m40C (Magic-extracted netlist, cornerMOSlv mos_ff, 1.32 V, -40 C).

## Gates
| gate | subject | verdict | summary |
|---|---|---|---|
| lint | 1p20V | PASS | no problems |
| unseen points | 1p20V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.6781 at sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (4.851e-10 s, 1.702e-14 F) |
| entry types | 1p20V | PASS | entry types (30% on capacitances): PASS, worst 0.1672 at sg13g2_pisublib_tt_1p20V_25C sg13g2_nor2_1/A fall_capacitance fall (written 2.8045e-15, measured 2.6705e-15, error 5.0%) |
| OpenSTA reads Liberty and SDF | 1p20V | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 1p20V | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| kit median | 1p20V | PASS | kit median (plain netlists, 25 %): PASS, worst 0.07858 at sg13g2_buf_8 A->X cell_fall |
| lint | 0p30V | PASS | no problems |
| unseen points | 0p30V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.8801 at sg13g2_pisublib_tt_0p30V_25C sg13g2_xor2_1 B output rise, input fall (state A), transition at (3.212e-07 s, 3.463e-15 F) |
| entry types | 0p30V | PASS | entry types (30% on capacitances): PASS, worst 0.3663 at sg13g2_pisublib_tt_0p30V_25C sg13g2_nor2_1/A fall_capacitance fall (written 2.3846e-15, measured 2.1485e-15, error 11.0%) |
| OpenSTA reads Liberty and SDF | 0p30V | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 0p30V | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| lint | 1p20V_extracted | PASS | no problems |
| unseen points | 1p20V_extracted | PASS | unseen points (5 % or 2 ps): PASS, worst 0.6596 at sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (4.851e-10 s, 1.702e-14 F) |
| entry types | 1p20V_extracted | PASS | entry types (30% on capacitances): PASS, worst 0.1334 at sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_a21oi_1/A2 fall_capacitance fall (written 3.2352e-15, measured 3.1107e-15, error 4.0%) |
| OpenSTA reads Liberty and SDF | 1p20V_extracted | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 1p20V_extracted | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| kit median | 1p20V_extracted | PASS | kit median (extracted netlists, 10 %): PASS, worst 0.08121 at sg13g2_mux2_1 A1->X cell_fall |
| lint | 0p30V_extracted | PASS | no problems |
| unseen points | 0p30V_extracted | PASS | unseen points (5 % or 2 ps): PASS, worst 0.8818 at sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_xor2_1 B output rise, input rise (state !A), transition at (3.212e-07 s, 3.463e-15 F) |
| entry types | 0p30V_extracted | PASS | entry types (30% on capacitances): PASS, worst 0.2836 at sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nor2_1/A fall_capacitance fall (written 2.7962e-15, measured 2.577e-15, error 8.5%) |
| OpenSTA reads Liberty and SDF | 0p30V_extracted | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 0p30V_extracted | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| lint | 1p50V_extracted | PASS | no problems |
| unseen points | 1p50V_extracted | PASS | unseen points (5 % or 2 ps): PASS, worst 0.8839 at sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output fall, input rise (state (!A1 * A2)), delay at (2.134e-09 s, 2.99e-15 F) |
| entry types | 1p50V_extracted | PASS | entry types (30% on capacitances): PASS, worst 0.1242 at sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1/S rise_capacitance rise (written 5.7763e-15, measured 5.9999e-15, error 3.7%) |
| OpenSTA reads Liberty and SDF | 1p50V_extracted | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 1p50V_extracted | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| kit median | 1p50V_extracted | PASS | kit median (extracted netlists, 10 %): PASS, worst 0.08737 at sg13g2_mux2_1 A1->X cell_fall |
| lint | ff_1p32V_m40C_extracted | PASS | no problems |
| unseen points | ff_1p32V_m40C_extracted | PASS | unseen points (5 % or 2 ps): PASS, worst 0.6315 at sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nand2_1 A output rise, input fall (state B), delay at (4.851e-10 s, 1.702e-14 F) |
| entry types | ff_1p32V_m40C_extracted | PASS | entry types (30% on capacitances): PASS, worst 0.1366 at sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1/S rise_capacitance rise (written 5.8345e-15, measured 6.0838e-15, error 4.1%) |
| OpenSTA reads Liberty and SDF | ff_1p32V_m40C_extracted | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | ff_1p32V_m40C_extracted | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| kit median | ff_1p32V_m40C_extracted | PASS | kit median (extracted netlists, 10 %): PASS, worst 0.08401 at sg13g2_xor2_1 B->X when !A cell_fall |
| timed paths | every library | PASS | worst 9.91 % at ('adder_carry', '1p20V_extracted', 'rise'); 3 paths not run (listed) |
| layout vs netlist | kit GDS | PASS | 42 cells of 6 written libraries match the netlist characterised |
| device playback | five corners | PASS | 44 device sets; worst 4.84% (sg13_lv_pmos W0.84u L0.13u ng1 at mos_tt, at Vgs/Vds/Vsb (0.11, 0.3, 0.075)) |
| stack nodes (reported, not gated) | mos_tt | PASS | 18 rows: simulated stack nodes and the closed forms of Eqs. (11) and (16) |
| parameter checks | five corners | PASS | parameter checks: PASS, 220 rows |
| corner order | five corners | PASS | ff above tt above ss for both devices; sf and fs slow and fast on the right device |
| scale: unseen supplies | 0.2, 0.22, 0.25, 0.28 V | PASS | 0.2 V worst 0.798 of the bound; 0.22 V worst 0.626 of the bound; 0.25 V worst 0.630 of the bound; 0.28 V worst 0.678 of the bound |
| lint | 0p25V scaled | PASS | no problems |
| OpenSTA reads Liberty and SDF | 0p25V_scaled | PASS | PASS: all 12 items (exit code, warning/error lines, end marker, 5 sections, time unit, chain.sdf written and annotating the path, read back on 2 edges) |
| Yosys maps the adder, proved equal to the RTL | 0p25V_scaled | PASS | 12 sg13g2_nand2_1, 8 sg13g2_xor2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| timed paths (scaled) | 0p25V | PASS | worst 9.66 % at ('chain_inv_nand2', '0p25V', 'fall') over chain, chain_inv_nand2 |
| OpenSTA reads Liberty | every scaled library | PASS | 4 libraries read with no warning or error: sg13g2_pisublib_tt_0p20V_25C.lib, sg13g2_pisublib_tt_0p22V_25C.lib, sg13g2_pisublib_tt_0p25V_25C.lib, sg13g2_pisublib_tt_0p28V_25C.lib |
| variability: series source | sg13g2_inv_1 devices | PASS | 2008 points, Id-Vg with the series source against the shifted Id-Vg (1 %): sg13_lv_nmos worst -9.07e-10 at delta-Vth +50 mV, /Vgs/ 0.059 V; sg13_lv_pmos worst -1.20e-10 at delta-Vth +50 mV, /Vgs/ 0.073 V |
| variability: model sigma | 0.3 and 0.25 V | PASS | 168 rows, 100 samples; worst sigma error 3.6 % at sg13g2_a21oi_1 A1 when (A2 * !B1) input rise at 0.3 V, middle (9.576e-07 s, 1.296e-14 F); 168 within 10% |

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

### sg13g2_pisublib_tt_1p20V_25C (1.2 V, cornerMOSlv mos_tt, 25 C)
- Input-transition index: the shipped one (of the shipped file of its point).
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
  the shipped grids alone (round 1's node sweeps) 2058 points, 4188 transients, 399.0 CPU s;
  with refinement: domain probe 378 points, 146.7 CPU s;
  refinement rounds 10426 points, 1421.0 CPU s;
  final tables: 3740 points taken from the refinement's runs at the final grid's nodes, 0 points run afresh (0 transients, 0.0 CPU s).

### sg13g2_pisublib_tt_0p30V_25C (0.3 V, cornerMOSlv mos_tt, 25 C)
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
  the shipped (scaled) grids alone, with the declared floors, (round 1's node sweeps) 2618 points, 5304 transients, 365.8 CPU s;
  with refinement: domain probe 378 points, 94.1 CPU s;
  refinement rounds 23844 points, 2507.7 CPU s;
  final tables: 8620 points taken from the refinement's runs at the final grid's nodes, 0 points run afresh (0 transients, 0.0 CPU s).

### sg13g2_pisublib_extracted_tt_1p20V_25C (1.2 V, cornerMOSlv mos_tt, 25 C)
- Input-transition index: the shipped one (of the shipped file of its point).
- Timing groups: 23 (6 positive_unate, 14 negative_unate, 3 non_unate; 9 of them when-conditioned).
- sg13g2_mux2_1 A0: one unconditioned group over the states (!A1 * !S), (A1 * !S) (one drive network), written as their worst; the states differ by up to 5.96 % in delay and 29.74 % in transition at one node of this run.
- sg13g2_mux2_1 A1: one unconditioned group over the states (!A0 * S), (A0 * S) (one drive network), written as their worst; the states differ by up to 6.01 % in delay and 30.55 % in transition at one node of this run.
- Template TIMING_DELAY_9x10_1p20V (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1), 9 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.04239*, 0.06399*, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 2.199*, 4.837*, 10.64*, 23.4, 39, 64.8, 108, 180, 300
  - No refinement of its own: the refined grid of sg13g2_pisublib_tt_1p20V_25C (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
- Template TIMING_DELAY_7x10_1p20V_2p4pF (sg13g2_buf_8), 7 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 13.68*, 50.61*, 97.34*, 187.2, 312, 518.4, 864, 1440, 2400
  - No refinement of its own: the refined grid of sg13g2_pisublib_tt_1p20V_25C (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
- ngspice cost of this run, every family (points = state x edge x point; transients include both passes and retries):
  with refinement: domain probe 378 points, 165.6 CPU s;
  refinement rounds 0 points, 0.0 CPU s;
  final tables: 0 points taken from the refinement's runs at the final grid's nodes, 3740 points run afresh (7552 transients, 743.6 CPU s).

### sg13g2_pisublib_extracted_tt_0p30V_25C (0.3 V, cornerMOSlv mos_tt, 25 C)
- Input-transition index: input-transition index = shipped index x 4000: the greater ratio of sg13g2_inv_1 output transitions at 0.3 V and 1.2 V driving 0.3 pF from a 0.0186 ns input (fall 3545.12 ns at 0.3 V, rise 1437.6 ns at 0.3 V, fall 0.896678 ns at 1.2 V, rise 1.20745 ns at 1.2 V), rounded up to two significant digits.
- Timing groups: 23 (6 positive_unate, 14 negative_unate, 3 non_unate; 9 of them when-conditioned).
- sg13g2_mux2_1 A0: one unconditioned group over the states (!A1 * !S), (A1 * !S) (one drive network), written as their worst; the states differ by up to 5.95 % in delay and 24.65 % in transition at one node of this run.
- sg13g2_mux2_1 A1: one unconditioned group over the states (!A0 * S), (A0 * S) (one drive network), written as their worst; the states differ by up to 5.57 % in delay and 31.05 % in transition at one node of this run.
- Template TIMING_DELAY_17x13_0p30V (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1), 17 x 13 (* inserted by this run):
  - index_1 (ns): 74.4, 112.3*, 169.6*, 256*, 386.4, 518.6*, 696, 957.6*, 1123*, 1317.6, 1838*, 2563.2, 3599*, 5052, 7118*, 8449*, 10029.6
  - index_2 (fF): 1, 1.483*, 2.199*, 2.955*, 3.972*, 7.173*, 12.96*, 23.4, 39, 64.8, 108, 180, 300
  - Round 1 inserted 169.6 ns into index_1
    (interval 74.4 to 386.4): sg13g2_a21oi_1 B1 ((!A1 * A2)) input rise transition at (1.696e-07 s, 1e-15 F): interpolated 6.153e-08, run 4.986e-08, error 23.39 % (9.36 of half the bound).
  - Round 1 inserted 957.6 ns into index_1
    (interval 696 to 1317.6): sg13g2_mux2_1 A1 ((!A0 * S)) input rise transition at (9.576e-07 s, 1e-15 F): interpolated 8.693e-08, run 8.063e-08, error 7.81 % (3.12 of half the bound).
  - Round 1 inserted 7118 ns into index_1
    (interval 5052 to 10029.6): sg13g2_a21oi_1 B1 ((!A1 * !A2)) input fall delay at (7.118e-06 s, 1e-15 F): interpolated 2.141e-07, run 2.322e-07, error 7.79 % (3.11 of half the bound).
  - Round 1 inserted 518.6 ns into index_1
    (interval 386.4 to 696): sg13g2_mux2_1 A1 ((!A0 * S)) input fall transition at (5.186e-07 s, 1e-15 F): interpolated 6.948e-08, run 6.687e-08, error 3.91 % (1.56 of half the bound).
  - Round 1 inserted 3599 ns into index_1
    (interval 2563.2 to 5052): sg13g2_nand2_1 A (B) input fall delay at (3.599e-06 s, 1.483e-15 F): interpolated 4.172e-07, run 4.337e-07, error 3.81 % (1.53 of half the bound).
  - Round 1 inserted 1838 ns into index_1
    (interval 1317.6 to 2563.2): sg13g2_nand2_1 A (B) input fall transition at (1.838e-06 s, 1.08e-13 F): interpolated 6.739e-07, run 6.526e-07, error 3.27 % (1.31 of half the bound).
  - Round 1 inserted 7.173 fF into index_2
    (interval 2.199 to 23.4): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 7.173e-15 F): interpolated 5.961e-07, run 8.208e-07, error 27.38 % (10.95 of half the bound).
  - Round 2 inserted 256 ns into index_1
    (interval 169.6 to 386.4): sg13g2_xor2_1 B (A) input fall transition at (2.56e-07 s, 1e-15 F): interpolated 5.771e-08, run 5.313e-08, error 8.63 % (3.45 of half the bound).
  - Round 2 inserted 112.3 ns into index_1
    (interval 74.4 to 169.6): sg13g2_nand2_1 A (B) input fall transition at (1.123e-07 s, 1.483e-15 F): interpolated 2.937e-08, run 2.705e-08, error 8.60 % (3.44 of half the bound).
  - Round 2 inserted 8449 ns into index_1
    (interval 7118 to 10029.6): sg13g2_a21oi_1 B1 ((!A1 * !A2)) input fall delay at (8.449e-06 s, 1e-15 F): interpolated 1.432e-07, run 1.48e-07, error 3.23 % (1.29 of half the bound).
  - Round 2 inserted 1123 ns into index_1
    (interval 957.6 to 1317.6): sg13g2_mux2_1 S ((!A0 * A1)) input rise transition at (1.123e-06 s, 1e-15 F): interpolated 8.209e-08, run 8e-08, error 2.61 % (1.05 of half the bound).
  - Round 2 inserted 3.972 fF into index_2
    (interval 2.199 to 7.173): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 3.972e-15 F): interpolated 3.648e-07, run 3.985e-07, error 8.45 % (3.38 of half the bound).
  - Round 2 inserted 12.96 fF into index_2
    (interval 7.173 to 23.4): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 1.296e-14 F): interpolated 1.303e-06, run 1.409e-06, error 7.47 % (2.99 of half the bound).
  - Round 3 inserted 2.955 fF into index_2
    (interval 2.199 to 3.972): sg13g2_inv_1 A input fall delay at (1.003e-05 s, 2.955e-15 F): interpolated 2.343e-07, run 2.404e-07, error 2.51 % (1.01 of half the bound).
  - Inserted 2.199 fF into index_2 as the declared load floor of sg13g2_inv_1 (below).
  - Inserted 1.483 fF into index_2 as the declared load floor of sg13g2_nand2_1 (below).
  - After the last round no training point missed half the bound.
  - Round 1, on the shipped (scaled) grid with the declared floors: worst training-point error 27.38 %: sg13g2_inv_1 A input fall delay at (1.003e-05 s, 7.173e-15 F): interpolated 5.961e-07, run 8.208e-07, error 27.38 % (10.95 of half the bound).
  - Rounds: round 1 on a 7x9 grid, 110 training points an arc and edge, 705 misses; round 2 on a 13x10 grid, 237 training points an arc and edge, 431 misses; round 3 on a 17x12 grid, 379 training points an arc and edge, 1 misses; round 4 on a 17x13 grid, 412 training points an arc and edge, 0 misses.
- Template TIMING_DELAY_12x10_0p30V_2p4pF (sg13g2_buf_8), 12 x 10 (* inserted by this run):
  - index_1 (ns): 74.4, 386.4, 518.6*, 696, 816.4*, 957.6*, 1317.6, 2563.2, 3599*, 5052, 7118*, 10029.6
  - index_2 (fF): 1, 13.68*, 50.61*, 97.34*, 187.2, 312, 518.4, 864, 1440, 2400
  - Round 1 inserted 518.6 ns into index_1
    (interval 386.4 to 696): sg13g2_buf_8 A input rise transition at (5.186e-07 s, 1e-15 F): interpolated 5.528e-08, run 5.364e-08, error 3.04 % (1.22 of half the bound).
  - Round 1 inserted 7118 ns into index_1
    (interval 5052 to 10029.6): sg13g2_buf_8 A input fall delay at (7.118e-06 s, 1e-15 F): interpolated 1.379e-06, run 1.42e-06, error 2.91 % (1.17 of half the bound).
  - Round 1 inserted 957.6 ns into index_1
    (interval 696 to 1317.6): sg13g2_buf_8 A input rise transition at (9.576e-07 s, 1.872e-13 F): interpolated 1.63e-07, run 1.587e-07, error 2.67 % (1.07 of half the bound).
  - Round 1 inserted 3599 ns into index_1
    (interval 2563.2 to 5052): sg13g2_buf_8 A input fall delay at (3.599e-06 s, 1e-15 F): interpolated 1.137e-06, run 1.167e-06, error 2.62 % (1.05 of half the bound).
  - Round 1 inserted 13.68 fF into index_2
    (interval 1 to 187.2): sg13g2_buf_8 A input fall transition at (6.96e-07 s, 1.368e-14 F): interpolated 7.447e-08, run 6.992e-08, error 6.51 % (2.60 of half the bound).
  - Round 2 inserted 816.4 ns into index_1
    (interval 696 to 957.6): sg13g2_buf_8 A input rise transition at (8.164e-07 s, 1.368e-14 F): interpolated 7.238e-08, run 7.054e-08, error 2.61 % (1.04 of half the bound).
  - Round 2 inserted 50.61 fF into index_2
    (interval 13.68 to 187.2): sg13g2_buf_8 A input rise transition at (9.576e-07 s, 5.061e-14 F): interpolated 9.796e-08, run 9.238e-08, error 6.04 % (2.42 of half the bound).
  - Round 3 inserted 97.34 fF into index_2
    (interval 50.61 to 187.2): sg13g2_buf_8 A input rise transition at (1.318e-06 s, 9.734e-14 F): interpolated 1.377e-07, run 1.34e-07, error 2.71 % (1.09 of half the bound).
  - After the last round no training point missed half the bound.
  - Round 1, on the shipped (scaled) grid with the declared floors: worst training-point error 6.51 %: sg13g2_buf_8 A input fall transition at (6.96e-07 s, 1.368e-14 F): interpolated 7.447e-08, run 6.992e-08, error 6.51 % (2.60 of half the bound).
  - Rounds: round 1 on a 7x7 grid, 84 training points an arc and edge, 12 misses; round 2 on a 11x8 grid, 157 training points an arc and edge, 19 misses; round 3 on a 12x9 grid, 195 training points an arc and edge, 1 misses; round 4 on a 12x10 grid, 218 training points an arc and edge, 0 misses.
- ngspice cost of this run, every family (points = state x edge x point; transients include both passes and retries):
  the shipped (scaled) grids alone, with the declared floors, (round 1's node sweeps) 2618 points, 5305 transients, 418.8 CPU s;
  with refinement: domain probe 378 points, 104.4 CPU s;
  refinement rounds 25732 points, 2802.1 CPU s;
  final tables: 9080 points taken from the refinement's runs at the final grid's nodes, 0 points run afresh (0 transients, 0.0 CPU s).

### sg13g2_pisublib_extracted_tt_1p50V_25C (1.5 V, cornerMOSlv mos_tt, 25 C)
- Input-transition index: the shipped one (of the shipped file of its point).
- Timing groups: 23 (6 positive_unate, 14 negative_unate, 3 non_unate; 9 of them when-conditioned).
- sg13g2_mux2_1 A0: one unconditioned group over the states (!A1 * !S), (A1 * !S) (one drive network), written as their worst; the states differ by up to 5.71 % in delay and 21.33 % in transition at one node of this run.
- sg13g2_mux2_1 A1: one unconditioned group over the states (!A0 * S), (A0 * S) (one drive network), written as their worst; the states differ by up to 7.21 % in delay and 21.58 % in transition at one node of this run.
- Template TIMING_DELAY_9x10_1p50V (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1), 9 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.04239*, 0.06399*, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 2.199*, 4.837*, 10.64*, 23.4, 39, 64.8, 108, 180, 300
  - No refinement of its own: the refined grid of sg13g2_pisublib_tt_1p20V_25C (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
- Template TIMING_DELAY_7x10_1p50V_2p4pF (sg13g2_buf_8), 7 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 13.68*, 50.61*, 97.34*, 187.2, 312, 518.4, 864, 1440, 2400
  - No refinement of its own: the refined grid of sg13g2_pisublib_tt_1p20V_25C (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
- ngspice cost of this run, every family (points = state x edge x point; transients include both passes and retries):
  with refinement: domain probe 378 points, 194.8 CPU s;
  refinement rounds 0 points, 0.0 CPU s;
  final tables: 0 points taken from the refinement's runs at the final grid's nodes, 3740 points run afresh (7536 transients, 791.8 CPU s).

### sg13g2_pisublib_extracted_ff_1p32V_m40C (1.32 V, cornerMOSlv mos_ff, -40 C)
- Input-transition index: the shipped one (of the shipped file of its point).
- Timing groups: 23 (6 positive_unate, 14 negative_unate, 3 non_unate; 9 of them when-conditioned).
- sg13g2_mux2_1 A0: one unconditioned group over the states (!A1 * !S), (A1 * !S) (one drive network), written as their worst; the states differ by up to 5.97 % in delay and 23.93 % in transition at one node of this run.
- sg13g2_mux2_1 A1: one unconditioned group over the states (!A0 * S), (A0 * S) (one drive network), written as their worst; the states differ by up to 6.05 % in delay and 24.72 % in transition at one node of this run.
- Template TIMING_DELAY_9x10_1p32V (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1), 9 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.04239*, 0.06399*, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 2.199*, 4.837*, 10.64*, 23.4, 39, 64.8, 108, 180, 300
  - No refinement of its own: the refined grid of sg13g2_pisublib_tt_1p20V_25C (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
- Template TIMING_DELAY_7x10_1p32V_2p4pF (sg13g2_buf_8), 7 x 10 (* inserted by this run):
  - index_1 (ns): 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
  - index_2 (fF): 1, 13.68*, 50.61*, 97.34*, 187.2, 312, 518.4, 864, 1440, 2400
  - No refinement of its own: the refined grid of sg13g2_pisublib_tt_1p20V_25C (every shipped index value of this point is in it; values marked * are that run's insertions and this run's floors); the unseen-points gate judges this library on it.
- ngspice cost of this run, every family (points = state x edge x point; transients include both passes and retries):
  with refinement: domain probe 378 points, 164.4 CPU s;
  refinement rounds 0 points, 0.0 CPU s;
  final tables: 0 points taken from the refinement's runs at the final grid's nodes, 3740 points run afresh (7539 transients, 712.2 CPU s).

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
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_inv_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_nand2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_nor2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_a21oi_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_xor2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_buf_8/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_inv_1/Y: min_capacitance 2.199 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nand2_1/Y: min_capacitance 1.483 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nor2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_a21oi_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_mux2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_xor2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_buf_8/X: min_capacitance 1 fF.
  - sg13g2_inv_1 A input rise at 10029.6 ns: delay 2193.45 ns at 1.483 fF, 2316.98 ns at 2.199 fF.
  - sg13g2_inv_1 A input fall at 10029.6 ns: delay -19.3885 ns at 1.483 fF, 112.313 ns at 2.199 fF.
  - sg13g2_nand2_1 A (B) input rise at 10029.6 ns: delay 2379.66 ns at 1 fF, 2462.73 ns at 1.483 fF.
  - sg13g2_nand2_1 A (B) input fall at 10029.6 ns: delay -1.03802 ns at 1 fF, 85.737 ns at 1.483 fF.
  - sg13g2_nand2_1 B (A) input rise at 10029.6 ns: delay 2769.26 ns at 1 fF, 2859.31 ns at 1.483 fF.
  - sg13g2_nand2_1 B (A) input fall at 10029.6 ns: delay 126.881 ns at 1 fF, 209.299 ns at 1.483 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_inv_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_nand2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_nor2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_a21oi_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_xor2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_buf_8/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_inv_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nand2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nor2_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_a21oi_1/Y: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_xor2_1/X: min_capacitance 1 fF.
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_buf_8/X: min_capacitance 1 fF.

## Kit median (each library at one of the kit's shipped points against the shipped file of that point, at the 49 shipped nodes of every table)
Limit: 10 % for the extracted netlist, 25 % for the plain one (the specification's); each table's own median is judged.

### 1p20V: PASS (plain, limit 25 %, against sg13g2_stdcell_typ_1p20V_25C.lib)
- cell_rise: median error 2.2 % over every table of the type
- cell_fall: median error 3.0 % over every table of the type
- rise_transition: median error 1.4 % over every table of the type
- fall_transition: median error 2.7 % over every table of the type
- 92 tables, greatest table median 7.9 %.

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

### 1p20V_extracted: PASS (extracted, limit 10 %, against sg13g2_stdcell_typ_1p20V_25C.lib)
- cell_rise: median error 3.1 % over every table of the type
- cell_fall: median error 4.9 % over every table of the type
- rise_transition: median error 1.3 % over every table of the type
- fall_transition: median error 2.4 % over every table of the type
- 84 tables, greatest table median 8.1 %.

| table (cell, related pin -> output, when, type) | median error |
|---|---|
| sg13g2_inv_1 A->Y cell_rise | 4.3 % |
| sg13g2_inv_1 A->Y cell_fall | 5.9 % |
| sg13g2_inv_1 A->Y rise_transition | 4.3 % |
| sg13g2_inv_1 A->Y fall_transition | 6.7 % |
| sg13g2_nand2_1 A->Y cell_rise | 4.3 % |
| sg13g2_nand2_1 A->Y cell_fall | 4.8 % |
| sg13g2_nand2_1 A->Y rise_transition | 5.0 % |
| sg13g2_nand2_1 A->Y fall_transition | 4.3 % |
| sg13g2_nand2_1 B->Y cell_rise | 4.2 % |
| sg13g2_nand2_1 B->Y cell_fall | 3.3 % |
| sg13g2_nand2_1 B->Y rise_transition | 4.7 % |
| sg13g2_nand2_1 B->Y fall_transition | 3.4 % |
| sg13g2_nor2_1 A->Y cell_rise | 1.7 % |
| sg13g2_nor2_1 A->Y cell_fall | 5.6 % |
| sg13g2_nor2_1 A->Y rise_transition | 2.1 % |
| sg13g2_nor2_1 A->Y fall_transition | 5.6 % |
| sg13g2_nor2_1 B->Y cell_rise | 2.9 % |
| sg13g2_nor2_1 B->Y cell_fall | 6.3 % |
| sg13g2_nor2_1 B->Y rise_transition | 2.4 % |
| sg13g2_nor2_1 B->Y fall_transition | 6.1 % |
| sg13g2_a21oi_1 A1->Y cell_rise | 1.6 % |
| sg13g2_a21oi_1 A1->Y cell_fall | 4.1 % |
| sg13g2_a21oi_1 A1->Y rise_transition | 1.5 % |
| sg13g2_a21oi_1 A1->Y fall_transition | 3.8 % |
| sg13g2_a21oi_1 A2->Y cell_rise | 1.9 % |
| sg13g2_a21oi_1 A2->Y cell_fall | 3.0 % |
| sg13g2_a21oi_1 A2->Y rise_transition | 1.2 % |
| sg13g2_a21oi_1 A2->Y fall_transition | 2.9 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_rise | 4.0 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_fall | 6.3 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) rise_transition | 3.4 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) fall_transition | 6.5 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_rise | 3.3 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall | 6.1 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) rise_transition | 2.3 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition | 6.5 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_rise | 3.3 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_fall | 6.1 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) rise_transition | 2.4 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) fall_transition | 6.1 % |
| sg13g2_a21oi_1 B1->Y cell_rise | 3.3 % |
| sg13g2_a21oi_1 B1->Y cell_fall | 6.1 % |
| sg13g2_a21oi_1 B1->Y rise_transition | 2.4 % |
| sg13g2_a21oi_1 B1->Y fall_transition | 6.1 % |
| sg13g2_mux2_1 A0->X cell_rise | 6.0 % |
| sg13g2_mux2_1 A0->X cell_fall | 7.0 % |
| sg13g2_mux2_1 A0->X rise_transition | 0.5 % |
| sg13g2_mux2_1 A0->X fall_transition | 1.0 % |
| sg13g2_mux2_1 A1->X cell_rise | 6.7 % |
| sg13g2_mux2_1 A1->X cell_fall | 8.1 % |
| sg13g2_mux2_1 A1->X rise_transition | 0.4 % |
| sg13g2_mux2_1 A1->X fall_transition | 1.0 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_rise | 3.7 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_fall | 5.1 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) rise_transition | 0.5 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) fall_transition | 1.1 % |
| sg13g2_xor2_1 A->X when !B cell_rise | 2.8 % |
| sg13g2_xor2_1 A->X when !B cell_fall | 6.3 % |
| sg13g2_xor2_1 A->X when !B rise_transition | 0.4 % |
| sg13g2_xor2_1 A->X when !B fall_transition | 1.0 % |
| sg13g2_xor2_1 A->X when B cell_rise | 2.1 % |
| sg13g2_xor2_1 A->X when B cell_fall | 3.0 % |
| sg13g2_xor2_1 A->X when B rise_transition | 1.7 % |
| sg13g2_xor2_1 A->X when B fall_transition | 2.8 % |
| sg13g2_xor2_1 A->X cell_rise | 3.4 % |
| sg13g2_xor2_1 A->X cell_fall | 3.6 % |
| sg13g2_xor2_1 A->X rise_transition | 1.7 % |
| sg13g2_xor2_1 A->X fall_transition | 2.8 % |
| sg13g2_xor2_1 B->X when !A cell_rise | 3.7 % |
| sg13g2_xor2_1 B->X when !A cell_fall | 7.6 % |
| sg13g2_xor2_1 B->X when !A rise_transition | 0.6 % |
| sg13g2_xor2_1 B->X when !A fall_transition | 1.1 % |
| sg13g2_xor2_1 B->X when A cell_rise | 2.1 % |
| sg13g2_xor2_1 B->X when A cell_fall | 4.1 % |
| sg13g2_xor2_1 B->X when A rise_transition | 1.9 % |
| sg13g2_xor2_1 B->X when A fall_transition | 3.5 % |
| sg13g2_xor2_1 B->X cell_rise | 3.4 % |
| sg13g2_xor2_1 B->X cell_fall | 4.8 % |
| sg13g2_xor2_1 B->X rise_transition | 2.4 % |
| sg13g2_xor2_1 B->X fall_transition | 3.5 % |
| sg13g2_buf_8 A->X cell_rise | 2.0 % |
| sg13g2_buf_8 A->X cell_fall | 1.8 % |
| sg13g2_buf_8 A->X rise_transition | 1.0 % |
| sg13g2_buf_8 A->X fall_transition | 1.9 % |

### 1p50V_extracted: PASS (extracted, limit 10 %, against sg13g2_stdcell_typ_1p50V_25C.lib)
- cell_rise: median error 3.1 % over every table of the type
- cell_fall: median error 4.3 % over every table of the type
- rise_transition: median error 1.6 % over every table of the type
- fall_transition: median error 2.7 % over every table of the type
- 84 tables, greatest table median 8.7 %.

| table (cell, related pin -> output, when, type) | median error |
|---|---|
| sg13g2_inv_1 A->Y cell_rise | 3.5 % |
| sg13g2_inv_1 A->Y cell_fall | 4.4 % |
| sg13g2_inv_1 A->Y rise_transition | 4.2 % |
| sg13g2_inv_1 A->Y fall_transition | 6.7 % |
| sg13g2_nand2_1 A->Y cell_rise | 3.6 % |
| sg13g2_nand2_1 A->Y cell_fall | 3.8 % |
| sg13g2_nand2_1 A->Y rise_transition | 4.1 % |
| sg13g2_nand2_1 A->Y fall_transition | 4.4 % |
| sg13g2_nand2_1 B->Y cell_rise | 3.6 % |
| sg13g2_nand2_1 B->Y cell_fall | 2.9 % |
| sg13g2_nand2_1 B->Y rise_transition | 4.4 % |
| sg13g2_nand2_1 B->Y fall_transition | 3.0 % |
| sg13g2_nor2_1 A->Y cell_rise | 1.6 % |
| sg13g2_nor2_1 A->Y cell_fall | 4.4 % |
| sg13g2_nor2_1 A->Y rise_transition | 1.7 % |
| sg13g2_nor2_1 A->Y fall_transition | 5.3 % |
| sg13g2_nor2_1 B->Y cell_rise | 2.8 % |
| sg13g2_nor2_1 B->Y cell_fall | 4.1 % |
| sg13g2_nor2_1 B->Y rise_transition | 2.9 % |
| sg13g2_nor2_1 B->Y fall_transition | 6.1 % |
| sg13g2_a21oi_1 A1->Y cell_rise | 1.5 % |
| sg13g2_a21oi_1 A1->Y cell_fall | 3.8 % |
| sg13g2_a21oi_1 A1->Y rise_transition | 1.9 % |
| sg13g2_a21oi_1 A1->Y fall_transition | 4.0 % |
| sg13g2_a21oi_1 A2->Y cell_rise | 1.8 % |
| sg13g2_a21oi_1 A2->Y cell_fall | 2.7 % |
| sg13g2_a21oi_1 A2->Y rise_transition | 2.1 % |
| sg13g2_a21oi_1 A2->Y fall_transition | 2.9 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_rise | 3.7 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_fall | 4.1 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) rise_transition | 3.5 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) fall_transition | 6.3 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_rise | 3.0 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall | 3.7 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) rise_transition | 3.2 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition | 6.5 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_rise | 3.3 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_fall | 4.0 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) rise_transition | 3.4 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) fall_transition | 5.6 % |
| sg13g2_a21oi_1 B1->Y cell_rise | 3.3 % |
| sg13g2_a21oi_1 B1->Y cell_fall | 4.6 % |
| sg13g2_a21oi_1 B1->Y rise_transition | 3.4 % |
| sg13g2_a21oi_1 B1->Y fall_transition | 5.6 % |
| sg13g2_mux2_1 A0->X cell_rise | 8.6 % |
| sg13g2_mux2_1 A0->X cell_fall | 7.7 % |
| sg13g2_mux2_1 A0->X rise_transition | 0.7 % |
| sg13g2_mux2_1 A0->X fall_transition | 1.3 % |
| sg13g2_mux2_1 A1->X cell_rise | 8.3 % |
| sg13g2_mux2_1 A1->X cell_fall | 8.7 % |
| sg13g2_mux2_1 A1->X rise_transition | 0.8 % |
| sg13g2_mux2_1 A1->X fall_transition | 1.3 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_rise | 4.7 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_fall | 5.2 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) rise_transition | 0.4 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) fall_transition | 1.3 % |
| sg13g2_xor2_1 A->X when !B cell_rise | 3.7 % |
| sg13g2_xor2_1 A->X when !B cell_fall | 7.0 % |
| sg13g2_xor2_1 A->X when !B rise_transition | 0.5 % |
| sg13g2_xor2_1 A->X when !B fall_transition | 1.3 % |
| sg13g2_xor2_1 A->X when B cell_rise | 2.1 % |
| sg13g2_xor2_1 A->X when B cell_fall | 2.9 % |
| sg13g2_xor2_1 A->X when B rise_transition | 1.9 % |
| sg13g2_xor2_1 A->X when B fall_transition | 2.7 % |
| sg13g2_xor2_1 A->X cell_rise | 2.9 % |
| sg13g2_xor2_1 A->X cell_fall | 3.0 % |
| sg13g2_xor2_1 A->X rise_transition | 1.9 % |
| sg13g2_xor2_1 A->X fall_transition | 2.7 % |
| sg13g2_xor2_1 B->X when !A cell_rise | 4.1 % |
| sg13g2_xor2_1 B->X when !A cell_fall | 8.6 % |
| sg13g2_xor2_1 B->X when !A rise_transition | 0.9 % |
| sg13g2_xor2_1 B->X when !A fall_transition | 1.3 % |
| sg13g2_xor2_1 B->X when A cell_rise | 1.7 % |
| sg13g2_xor2_1 B->X when A cell_fall | 3.8 % |
| sg13g2_xor2_1 B->X when A rise_transition | 1.7 % |
| sg13g2_xor2_1 B->X when A fall_transition | 3.9 % |
| sg13g2_xor2_1 B->X cell_rise | 3.1 % |
| sg13g2_xor2_1 B->X cell_fall | 4.3 % |
| sg13g2_xor2_1 B->X rise_transition | 2.8 % |
| sg13g2_xor2_1 B->X fall_transition | 3.9 % |
| sg13g2_buf_8 A->X cell_rise | 2.0 % |
| sg13g2_buf_8 A->X cell_fall | 2.2 % |
| sg13g2_buf_8 A->X rise_transition | 1.2 % |
| sg13g2_buf_8 A->X fall_transition | 2.3 % |

### ff_1p32V_m40C_extracted: PASS (extracted, limit 10 %, against sg13g2_stdcell_fast_1p32V_m40C.lib)
- cell_rise: median error 3.3 % over every table of the type
- cell_fall: median error 4.7 % over every table of the type
- rise_transition: median error 1.9 % over every table of the type
- fall_transition: median error 2.9 % over every table of the type
- 84 tables, greatest table median 8.4 %.

| table (cell, related pin -> output, when, type) | median error |
|---|---|
| sg13g2_inv_1 A->Y cell_rise | 4.0 % |
| sg13g2_inv_1 A->Y cell_fall | 5.1 % |
| sg13g2_inv_1 A->Y rise_transition | 5.4 % |
| sg13g2_inv_1 A->Y fall_transition | 6.2 % |
| sg13g2_nand2_1 A->Y cell_rise | 3.9 % |
| sg13g2_nand2_1 A->Y cell_fall | 4.8 % |
| sg13g2_nand2_1 A->Y rise_transition | 5.3 % |
| sg13g2_nand2_1 A->Y fall_transition | 5.1 % |
| sg13g2_nand2_1 B->Y cell_rise | 3.5 % |
| sg13g2_nand2_1 B->Y cell_fall | 3.3 % |
| sg13g2_nand2_1 B->Y rise_transition | 4.5 % |
| sg13g2_nand2_1 B->Y fall_transition | 4.1 % |
| sg13g2_nor2_1 A->Y cell_rise | 2.0 % |
| sg13g2_nor2_1 A->Y cell_fall | 4.8 % |
| sg13g2_nor2_1 A->Y rise_transition | 2.1 % |
| sg13g2_nor2_1 A->Y fall_transition | 5.9 % |
| sg13g2_nor2_1 B->Y cell_rise | 3.2 % |
| sg13g2_nor2_1 B->Y cell_fall | 4.3 % |
| sg13g2_nor2_1 B->Y rise_transition | 3.2 % |
| sg13g2_nor2_1 B->Y fall_transition | 7.0 % |
| sg13g2_a21oi_1 A1->Y cell_rise | 2.1 % |
| sg13g2_a21oi_1 A1->Y cell_fall | 4.4 % |
| sg13g2_a21oi_1 A1->Y rise_transition | 2.4 % |
| sg13g2_a21oi_1 A1->Y fall_transition | 4.1 % |
| sg13g2_a21oi_1 A2->Y cell_rise | 2.3 % |
| sg13g2_a21oi_1 A2->Y cell_fall | 3.3 % |
| sg13g2_a21oi_1 A2->Y rise_transition | 2.2 % |
| sg13g2_a21oi_1 A2->Y fall_transition | 3.1 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_rise | 4.1 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_fall | 4.7 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) rise_transition | 4.0 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) fall_transition | 6.5 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_rise | 3.4 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall | 4.7 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) rise_transition | 3.7 % |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition | 6.4 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_rise | 3.6 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_fall | 4.7 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) rise_transition | 3.9 % |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) fall_transition | 6.0 % |
| sg13g2_a21oi_1 B1->Y cell_rise | 3.6 % |
| sg13g2_a21oi_1 B1->Y cell_fall | 4.7 % |
| sg13g2_a21oi_1 B1->Y rise_transition | 3.9 % |
| sg13g2_a21oi_1 B1->Y fall_transition | 6.0 % |
| sg13g2_mux2_1 A0->X cell_rise | 7.7 % |
| sg13g2_mux2_1 A0->X cell_fall | 7.7 % |
| sg13g2_mux2_1 A0->X rise_transition | 0.5 % |
| sg13g2_mux2_1 A0->X fall_transition | 1.6 % |
| sg13g2_mux2_1 A1->X cell_rise | 7.6 % |
| sg13g2_mux2_1 A1->X cell_fall | 8.2 % |
| sg13g2_mux2_1 A1->X rise_transition | 0.6 % |
| sg13g2_mux2_1 A1->X fall_transition | 1.5 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_rise | 4.3 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_fall | 5.1 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) rise_transition | 0.5 % |
| sg13g2_mux2_1 S->X when (!A0 * A1) fall_transition | 1.6 % |
| sg13g2_xor2_1 A->X when !B cell_rise | 3.3 % |
| sg13g2_xor2_1 A->X when !B cell_fall | 6.8 % |
| sg13g2_xor2_1 A->X when !B rise_transition | 0.7 % |
| sg13g2_xor2_1 A->X when !B fall_transition | 1.4 % |
| sg13g2_xor2_1 A->X when B cell_rise | 2.4 % |
| sg13g2_xor2_1 A->X when B cell_fall | 3.2 % |
| sg13g2_xor2_1 A->X when B rise_transition | 2.4 % |
| sg13g2_xor2_1 A->X when B fall_transition | 4.0 % |
| sg13g2_xor2_1 A->X cell_rise | 2.9 % |
| sg13g2_xor2_1 A->X cell_fall | 3.7 % |
| sg13g2_xor2_1 A->X rise_transition | 2.4 % |
| sg13g2_xor2_1 A->X fall_transition | 4.0 % |
| sg13g2_xor2_1 B->X when !A cell_rise | 4.0 % |
| sg13g2_xor2_1 B->X when !A cell_fall | 8.4 % |
| sg13g2_xor2_1 B->X when !A rise_transition | 1.0 % |
| sg13g2_xor2_1 B->X when !A fall_transition | 1.5 % |
| sg13g2_xor2_1 B->X when A cell_rise | 2.2 % |
| sg13g2_xor2_1 B->X when A cell_fall | 4.6 % |
| sg13g2_xor2_1 B->X when A rise_transition | 2.2 % |
| sg13g2_xor2_1 B->X when A fall_transition | 4.2 % |
| sg13g2_xor2_1 B->X cell_rise | 3.2 % |
| sg13g2_xor2_1 B->X cell_fall | 4.8 % |
| sg13g2_xor2_1 B->X rise_transition | 3.0 % |
| sg13g2_xor2_1 B->X fall_transition | 4.2 % |
| sg13g2_buf_8 A->X cell_rise | 1.8 % |
| sg13g2_buf_8 A->X cell_fall | 2.2 % |
| sg13g2_buf_8 A->X rise_transition | 1.4 % |
| sg13g2_buf_8 A->X fall_transition | 2.8 % |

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
- 1p20V_extracted: 1428 gated comparisons over 84 tables (17 to 17 a table); worst error 5.02 % (0.66 of the bound, at sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (4.851e-10 s, 1.702e-14 F)).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): 672 comparisons, worst 5.02 %.
  - Below the declared floors: no point (no floor above the grid's first load).
  - Worst a cell: sg13g2_inv_1 3.30 % (0.66 of the bound); sg13g2_nand2_1 3.18 % (0.64 of the bound); sg13g2_nor2_1 3.09 % (0.62 of the bound); sg13g2_a21oi_1 3.10 % (0.62 of the bound); sg13g2_mux2_1 1.49 % (0.30 of the bound); sg13g2_xor2_1 2.51 % (0.50 of the bound); sg13g2_buf_8 1.55 % (0.31 of the bound).
  - At 4 grid nodes (336 comparisons) the same decks agree with the tables within 0.010 % (0.0946 ps at most).
- 0p30V_extracted: 3076 gated comparisons over 92 tables (23 to 34 a table); worst error 4.41 % (0.88 of the bound, at sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_xor2_1 B output rise, input rise (state !A), transition at (3.212e-07 s, 3.463e-15 F)).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): 1692 comparisons, worst 4.41 %.
  - Below the declared floors: 256 comparisons, 1 miss, worst 33.52 % (each miss on the unmet list).
  - Worst a cell: sg13g2_inv_1 2.39 % (0.48 of the bound); sg13g2_nand2_1 2.08 % (0.42 of the bound); sg13g2_nor2_1 2.27 % (0.45 of the bound); sg13g2_a21oi_1 2.27 % (0.45 of the bound); sg13g2_mux2_1 0.92 % (0.18 of the bound); sg13g2_xor2_1 4.41 % (0.88 of the bound); sg13g2_buf_8 2.06 % (0.41 of the bound).
  - At 4 grid nodes (368 comparisons) the same decks agree with the tables within 0.035 % (160 ps at most).
- 1p50V_extracted: 1428 gated comparisons over 84 tables (17 to 17 a table); worst error 6.71 % (0.88 of the bound, at sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output fall, input rise (state (!A1 * A2)), delay at (2.134e-09 s, 2.99e-15 F)).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): 672 comparisons, worst 6.71 %.
  - Below the declared floors: no point (no floor above the grid's first load).
  - Worst a cell: sg13g2_inv_1 2.98 % (0.60 of the bound); sg13g2_nand2_1 2.89 % (0.58 of the bound); sg13g2_nor2_1 4.37 % (0.87 of the bound); sg13g2_a21oi_1 4.42 % (0.88 of the bound); sg13g2_mux2_1 1.70 % (0.34 of the bound); sg13g2_xor2_1 2.67 % (0.53 of the bound); sg13g2_buf_8 2.37 % (0.47 of the bound).
  - At 4 grid nodes (336 comparisons) the same decks agree with the tables within 0.066 % (0.0723 ps at most).
- ff_1p32V_m40C_extracted: 1428 gated comparisons over 84 tables (17 to 17 a table); worst error 7.00 % (0.63 of the bound, at sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nand2_1 A output rise, input fall (state B), delay at (4.851e-10 s, 1.702e-14 F)).
  - Inside each cell's shipped first load interval (1 fF to 23.4 fF; sg13g2_buf_8 1 fF to 187.2 fF): 672 comparisons, worst 7.00 %.
  - Below the declared floors: no point (no floor above the grid's first load).
  - Worst a cell: sg13g2_inv_1 3.16 % (0.63 of the bound); sg13g2_nand2_1 3.16 % (0.63 of the bound); sg13g2_nor2_1 3.09 % (0.62 of the bound); sg13g2_a21oi_1 3.09 % (0.62 of the bound); sg13g2_mux2_1 1.48 % (0.30 of the bound); sg13g2_xor2_1 2.37 % (0.47 of the bound); sg13g2_buf_8 7.00 % (0.47 of the bound).
  - At 4 grid nodes (336 comparisons) the same decks agree with the tables within 0.021 % (0.0464 ps at most).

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
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_inv_1/A: rise 3.165 fF, fall 3.067 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_nand2_1/A: rise 3.237 fF, fall 3.159 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_nand2_1/B: rise 3.333 fF, fall 3.138 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_nor2_1/A: rise 3.192 fF, fall 3.204 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_nor2_1/B: rise 3.166 fF, fall 3.025 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_a21oi_1/A1: rise 3.192 fF, fall 3.211 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_a21oi_1/A2: rise 3.326 fF, fall 3.235 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_a21oi_1/B1: rise 3.203 fF, fall 3.081 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1/A0: rise 3.102 fF, fall 3.038 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1/A1: rise 3.672 fF, fall 3.617 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1/S: rise 5.407 fF, fall 5.306 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_xor2_1/A: rise 6.038 fF, fall 5.857 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_xor2_1/B: rise 5.855 fF, fall 5.438 fF
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_buf_8/A: rise 9.361 fF, fall 9.074 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_inv_1/A: rise 2.566 fF, fall 2.664 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nand2_1/A: rise 2.662 fF, fall 2.766 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nand2_1/B: rise 2.706 fF, fall 2.723 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nor2_1/A: rise 2.605 fF, fall 2.796 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_nor2_1/B: rise 2.592 fF, fall 2.678 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_a21oi_1/A1: rise 2.627 fF, fall 2.78 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_a21oi_1/A2: rise 2.708 fF, fall 2.792 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_a21oi_1/B1: rise 2.619 fF, fall 2.711 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_mux2_1/A0: rise 2.61 fF, fall 2.727 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_mux2_1/A1: rise 3.194 fF, fall 3.354 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_mux2_1/S: rise 4.392 fF, fall 4.659 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_xor2_1/A: rise 4.876 fF, fall 4.994 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_xor2_1/B: rise 4.739 fF, fall 4.787 fF
- sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_buf_8/A: rise 7.459 fF, fall 7.875 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_inv_1/A: rise 3.293 fF, fall 3.191 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_nand2_1/A: rise 3.329 fF, fall 3.311 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_nand2_1/B: rise 3.533 fF, fall 3.261 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_nor2_1/A: rise 3.312 fF, fall 3.416 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_nor2_1/B: rise 3.334 fF, fall 3.1 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_a21oi_1/A1: rise 3.277 fF, fall 3.419 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_a21oi_1/A2: rise 3.519 fF, fall 3.438 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_a21oi_1/B1: rise 3.364 fF, fall 3.178 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1/A0: rise 3.28 fF, fall 3.142 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1/A1: rise 3.901 fF, fall 3.746 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1/S: rise 5.776 fF, fall 5.631 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_xor2_1/A: rise 6.308 fF, fall 6.188 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_xor2_1/B: rise 6.192 fF, fall 5.654 fF
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_buf_8/A: rise 9.937 fF, fall 9.548 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_inv_1/A: rise 3.357 fF, fall 3.282 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nand2_1/A: rise 3.409 fF, fall 3.393 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nand2_1/B: rise 3.583 fF, fall 3.348 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nor2_1/A: rise 3.382 fF, fall 3.486 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_nor2_1/B: rise 3.38 fF, fall 3.206 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_a21oi_1/A1: rise 3.362 fF, fall 3.487 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_a21oi_1/A2: rise 3.574 fF, fall 3.508 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_a21oi_1/B1: rise 3.41 fF, fall 3.278 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1/A0: rise 3.311 fF, fall 3.24 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1/A1: rise 3.909 fF, fall 3.843 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1/S: rise 5.834 fF, fall 5.768 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_xor2_1/A: rise 6.45 fF, fall 6.325 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_xor2_1/B: rise 6.287 fF, fall 5.789 fF
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_buf_8/A: rise 10.03 fF, fall 9.83 fF

## Extracted netlists (Magic, parasitic capacitances)
Magic extracted each characterised cell from the kit's GDS with its parasitic capacitances (to substrate and between nets; the total on a net sums every capacitor that touches it); resistance: extracted. Netlist extracted/sg13g2_stdcell_extracted.spice of the build; each cell passed the layout check (devices, w and l, connections, netgen) against the kit netlist before it was characterised.

| cell | layout check | output net (fF) | input nets (fF) | C elements |
|---|---|---|---|---|
| sg13g2_inv_1 | match | Y 0.465 | A 0.361 | 6 |
| sg13g2_nand2_1 | match | Y 0.796 | A 0.465, B 0.442 | 13 |
| sg13g2_nor2_1 | match | Y 0.670 | A 0.400, B 0.390 | 13 |
| sg13g2_a21oi_1 | match | Y 0.639 | A1 0.429, A2 0.443, B1 0.416 | 24 |
| sg13g2_mux2_1 | match | X 0.563 | A0 0.540, A1 1.141, S 0.619 | 41 |
| sg13g2_xor2_1 | match | X 0.640 | A 0.797, B 0.807 | 28 |
| sg13g2_buf_8 | match | X 2.830 | A 0.814 | 10 |

## Kit median, plain and extracted netlists, against sg13g2_stdcell_typ_1p20V_25C
sg13g2_pisublib_tt_1p20V_25C (plain netlist) and sg13g2_pisublib_extracted_tt_1p20V_25C (extracted netlist) against sg13g2_stdcell_typ_1p20V_25C, made by `make samples` of this report: each table's own median error over the shipped nodes, and the extracted-over-plain ratio of the two written tables at the nodes both hold (what the parasitics add).

| table (cell, related pin -> output, when, type) | plain | extracted | extracted / plain: median | least | greatest | nodes |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y cell_rise | 3.2 % | 4.3 % | 1.011 | 1.001 | 1.150 | 90 |
| sg13g2_inv_1 A->Y cell_fall | 4.6 % | 5.9 % | 1.010 | 1.001 | 1.104 | 90 |
| sg13g2_inv_1 A->Y rise_transition | 4.1 % | 4.3 % | 1.011 | 1.001 | 1.151 | 90 |
| sg13g2_inv_1 A->Y fall_transition | 6.3 % | 6.7 % | 1.010 | 1.001 | 1.140 | 90 |
| sg13g2_nand2_1 A->Y cell_rise | 4.3 % | 4.3 % | 1.013 | 1.001 | 1.139 | 90 |
| sg13g2_nand2_1 A->Y cell_fall | 4.3 % | 4.8 % | 1.014 | 1.001 | 1.104 | 90 |
| sg13g2_nand2_1 A->Y rise_transition | 3.8 % | 5.0 % | 1.010 | 1.001 | 1.133 | 90 |
| sg13g2_nand2_1 A->Y fall_transition | 3.4 % | 4.3 % | 1.011 | 1.001 | 1.127 | 90 |
| sg13g2_nand2_1 B->Y cell_rise | 4.3 % | 4.2 % | 1.007 | 1.001 | 1.054 | 90 |
| sg13g2_nand2_1 B->Y cell_fall | 3.3 % | 3.3 % | 1.007 | 1.001 | 1.055 | 90 |
| sg13g2_nand2_1 B->Y rise_transition | 3.7 % | 4.7 % | 1.007 | 1.001 | 1.077 | 90 |
| sg13g2_nand2_1 B->Y fall_transition | 3.8 % | 3.4 % | 1.011 | 1.001 | 1.126 | 90 |
| sg13g2_nor2_1 A->Y cell_rise | 1.8 % | 1.7 % | 1.002 | 1.000 | 1.058 | 90 |
| sg13g2_nor2_1 A->Y cell_fall | 5.8 % | 5.6 % | 1.002 | 1.000 | 1.041 | 90 |
| sg13g2_nor2_1 A->Y rise_transition | 1.9 % | 2.1 % | 1.010 | 1.001 | 1.110 | 90 |
| sg13g2_nor2_1 A->Y fall_transition | 5.9 % | 5.6 % | 1.004 | 1.000 | 1.043 | 90 |
| sg13g2_nor2_1 B->Y cell_rise | 3.3 % | 2.9 % | 1.013 | 1.001 | 1.110 | 90 |
| sg13g2_nor2_1 B->Y cell_fall | 5.8 % | 6.3 % | 1.011 | 1.001 | 1.104 | 90 |
| sg13g2_nor2_1 B->Y rise_transition | 2.0 % | 2.4 % | 1.009 | 1.001 | 1.112 | 90 |
| sg13g2_nor2_1 B->Y fall_transition | 6.8 % | 6.1 % | 1.009 | 1.001 | 1.132 | 90 |
| sg13g2_a21oi_1 A1->Y cell_rise | 2.2 % | 1.6 % | 1.010 | 1.001 | 1.054 | 90 |
| sg13g2_a21oi_1 A1->Y cell_fall | 4.2 % | 4.1 % | 1.009 | 1.001 | 1.061 | 90 |
| sg13g2_a21oi_1 A1->Y rise_transition | 2.0 % | 1.5 % | 1.008 | 1.001 | 1.086 | 90 |
| sg13g2_a21oi_1 A1->Y fall_transition | 4.2 % | 3.8 % | 1.007 | 1.001 | 1.054 | 90 |
| sg13g2_a21oi_1 A2->Y cell_rise | 2.0 % | 1.9 % | 1.003 | 1.000 | 1.019 | 90 |
| sg13g2_a21oi_1 A2->Y cell_fall | 3.1 % | 3.0 % | 1.003 | 1.000 | 1.026 | 90 |
| sg13g2_a21oi_1 A2->Y rise_transition | 1.9 % | 1.2 % | 1.004 | 1.000 | 1.045 | 90 |
| sg13g2_a21oi_1 A2->Y fall_transition | 3.4 % | 2.9 % | 1.007 | 1.001 | 1.055 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_rise | 3.8 % | 4.0 % | 1.011 | 1.001 | 1.089 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) cell_fall | 5.9 % | 6.3 % | 1.011 | 1.001 | 1.086 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) rise_transition | 3.4 % | 3.4 % | 1.008 | 1.001 | 1.100 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * !A2) fall_transition | 6.7 % | 6.5 % | 1.008 | 1.000 | 1.119 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_rise | 3.3 % | 3.3 % | 1.012 | 1.001 | 1.096 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) cell_fall | 5.9 % | 6.1 % | 1.011 | 1.001 | 1.093 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) rise_transition | 2.3 % | 2.3 % | 1.008 | 1.001 | 1.087 | 90 |
| sg13g2_a21oi_1 B1->Y when (!A1 * A2) fall_transition | 6.7 % | 6.5 % | 1.008 | 1.000 | 1.120 | 90 |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_rise | 3.2 % | 3.3 % | 1.007 | 1.001 | 1.054 | 90 |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) cell_fall | 6.0 % | 6.1 % | 1.011 | 1.001 | 1.080 | 90 |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) rise_transition | 2.1 % | 2.4 % | 1.005 | 1.000 | 1.048 | 90 |
| sg13g2_a21oi_1 B1->Y when (A1 * !A2) fall_transition | 6.5 % | 6.1 % | 1.001 | 0.987 | 1.105 | 90 |
| sg13g2_a21oi_1 B1->Y cell_rise | 3.2 % | 3.3 % | 1.007 | 1.001 | 1.054 | 90 |
| sg13g2_a21oi_1 B1->Y cell_fall | 6.0 % | 6.1 % | 1.011 | 1.001 | 1.086 | 90 |
| sg13g2_a21oi_1 B1->Y rise_transition | 2.1 % | 2.4 % | 1.005 | 1.000 | 1.048 | 90 |
| sg13g2_a21oi_1 B1->Y fall_transition | 6.5 % | 6.1 % | 1.001 | 0.987 | 1.105 | 90 |
| sg13g2_mux2_1 A0->X cell_rise | 1.6 % | 6.0 % | 1.087 | 1.017 | 1.197 | 90 |
| sg13g2_mux2_1 A0->X cell_fall | 1.0 % | 7.0 % | 1.095 | 1.028 | 1.183 | 90 |
| sg13g2_mux2_1 A0->X rise_transition | 1.0 % | 0.5 % | 1.026 | 1.003 | 1.210 | 90 |
| sg13g2_mux2_1 A0->X fall_transition | 1.9 % | 1.0 % | 1.042 | 1.004 | 1.226 | 90 |
| sg13g2_mux2_1 A1->X cell_rise | 1.2 % | 6.7 % | 1.097 | 1.019 | 1.232 | 90 |
| sg13g2_mux2_1 A1->X cell_fall | 1.0 % | 8.1 % | 1.108 | 1.032 | 1.252 | 90 |
| sg13g2_mux2_1 A1->X rise_transition | 1.2 % | 0.4 % | 1.042 | 1.003 | 1.253 | 90 |
| sg13g2_mux2_1 A1->X fall_transition | 2.0 % | 1.0 % | 1.045 | 1.004 | 1.231 | 90 |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_rise | 1.2 % | 3.7 % | 1.053 | 1.011 | 1.128 | 90 |
| sg13g2_mux2_1 S->X when (!A0 * A1) cell_fall | 1.0 % | 5.1 % | 1.059 | 1.019 | 1.119 | 90 |
| sg13g2_mux2_1 S->X when (!A0 * A1) rise_transition | 1.1 % | 0.5 % | 1.038 | 1.003 | 1.270 | 90 |
| sg13g2_mux2_1 S->X when (!A0 * A1) fall_transition | 1.9 % | 1.1 % | 1.060 | 1.004 | 1.259 | 90 |
| sg13g2_mux2_1 S->X when (A0 * !A1) cell_rise | 1.0 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X when (A0 * !A1) cell_fall | 1.2 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X when (A0 * !A1) rise_transition | 1.0 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X when (A0 * !A1) fall_transition | 1.8 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X cell_rise | 3.9 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X cell_fall | 4.2 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X rise_transition | 1.1 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_mux2_1 S->X fall_transition | 1.8 % | - | - | - | - | 0 (no such table in the extracted library) |
| sg13g2_xor2_1 A->X when !B cell_rise | 1.0 % | 2.8 % | 1.051 | 1.007 | 1.151 | 90 |
| sg13g2_xor2_1 A->X when !B cell_fall | 1.0 % | 6.3 % | 1.092 | 1.022 | 1.163 | 90 |
| sg13g2_xor2_1 A->X when !B rise_transition | 0.5 % | 0.4 % | 1.015 | 1.001 | 1.122 | 90 |
| sg13g2_xor2_1 A->X when !B fall_transition | 1.4 % | 1.0 % | 1.032 | 1.003 | 1.196 | 90 |
| sg13g2_xor2_1 A->X when B cell_rise | 2.2 % | 2.1 % | 1.007 | 1.001 | 1.036 | 90 |
| sg13g2_xor2_1 A->X when B cell_fall | 3.2 % | 3.0 % | 1.005 | 1.001 | 1.040 | 90 |
| sg13g2_xor2_1 A->X when B rise_transition | 2.0 % | 1.7 % | 1.006 | 1.001 | 1.063 | 90 |
| sg13g2_xor2_1 A->X when B fall_transition | 3.2 % | 2.8 % | 1.011 | 1.002 | 1.092 | 90 |
| sg13g2_xor2_1 A->X cell_rise | 2.6 % | 3.4 % | 1.038 | 1.001 | 1.151 | 90 |
| sg13g2_xor2_1 A->X cell_fall | 3.9 % | 3.6 % | 1.005 | 1.001 | 1.163 | 90 |
| sg13g2_xor2_1 A->X rise_transition | 2.0 % | 1.7 % | 1.006 | 1.001 | 1.063 | 90 |
| sg13g2_xor2_1 A->X fall_transition | 3.2 % | 2.8 % | 1.011 | 1.002 | 1.092 | 90 |
| sg13g2_xor2_1 B->X when !A cell_rise | 0.9 % | 3.7 % | 1.065 | 1.007 | 1.163 | 90 |
| sg13g2_xor2_1 B->X when !A cell_fall | 1.3 % | 7.6 % | 1.128 | 1.028 | 1.236 | 90 |
| sg13g2_xor2_1 B->X when !A rise_transition | 0.8 % | 0.6 % | 1.010 | 1.001 | 1.103 | 90 |
| sg13g2_xor2_1 B->X when !A fall_transition | 1.4 % | 1.1 % | 1.045 | 1.003 | 1.194 | 90 |
| sg13g2_xor2_1 B->X when A cell_rise | 2.0 % | 2.1 % | 1.012 | 1.001 | 1.076 | 90 |
| sg13g2_xor2_1 B->X when A cell_fall | 4.1 % | 4.1 % | 1.011 | 1.001 | 1.060 | 90 |
| sg13g2_xor2_1 B->X when A rise_transition | 2.0 % | 1.9 % | 1.011 | 1.001 | 1.118 | 90 |
| sg13g2_xor2_1 B->X when A fall_transition | 4.2 % | 3.5 % | 1.011 | 1.001 | 1.090 | 90 |
| sg13g2_xor2_1 B->X cell_rise | 2.8 % | 3.4 % | 1.043 | 1.001 | 1.163 | 90 |
| sg13g2_xor2_1 B->X cell_fall | 5.4 % | 4.8 % | 1.011 | 1.001 | 1.236 | 90 |
| sg13g2_xor2_1 B->X rise_transition | 2.6 % | 2.4 % | 1.006 | 1.001 | 1.065 | 90 |
| sg13g2_xor2_1 B->X fall_transition | 4.2 % | 3.5 % | 1.011 | 1.001 | 1.090 | 90 |
| sg13g2_buf_8 A->X cell_rise | 5.9 % | 2.0 % | 1.118 | 1.017 | 1.299 | 70 |
| sg13g2_buf_8 A->X cell_fall | 7.9 % | 1.8 % | 1.136 | 1.026 | 1.302 | 70 |
| sg13g2_buf_8 A->X rise_transition | 2.1 % | 1.0 % | 1.037 | 1.003 | 1.419 | 70 |
| sg13g2_buf_8 A->X fall_transition | 4.0 % | 1.9 % | 1.064 | 1.004 | 1.431 | 70 |

## Timed paths
Arrival at the output, OpenSTA against ngspice on the same netlist, stimulus and load; limit 10 %; error = (OpenSTA - ngspice) / ngspice.

| path | library | input edge | output edge | OpenSTA (s) | ngspice (s) | error |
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
| chain | 1p20V_extracted | rise | fall | 4.3849e-10 | 4.833e-10 | -9.27 % |
| chain | 1p20V_extracted | fall | rise | 4.3044e-10 | 4.7649e-10 | -9.66 % |
| adder_carry | 1p20V_extracted | rise | rise | 4.7849e-10 | 5.3111e-10 | -9.91 % |
| adder_carry | 1p20V_extracted | fall | fall | 5.2362e-10 | 5.6098e-10 | -6.66 % |
| chain | 0p30V_extracted | rise | fall | 1.5483e-06 | 1.6984e-06 | -8.84 % |
| chain | 0p30V_extracted | fall | rise | 1.6703e-06 | 1.825e-06 | -8.47 % |
| adder_carry | 0p30V_extracted | rise | rise | 1.9079e-06 | 2.062e-06 | -7.47 % |
| adder_carry | 0p30V_extracted | fall | fall | 2.3639e-06 | 2.5024e-06 | -5.54 % |
| when_chain | 0p30V_extracted | rise | rise | 4.3737e-06 | 4.359e-06 | +0.34 % |
| when_chain | 0p30V_extracted | fall | fall | 4.0978e-06 | 4.2886e-06 | -4.45 % |
| chain | 1p50V_extracted | rise | fall | 3.0232e-10 | 3.2637e-10 | -7.37 % |
| chain | 1p50V_extracted | fall | rise | 2.9631e-10 | 3.2163e-10 | -7.87 % |
| adder_carry | 1p50V_extracted | rise | rise | 3.3514e-10 | 3.5965e-10 | -6.81 % |
| adder_carry | 1p50V_extracted | fall | fall | 3.5647e-10 | 3.7192e-10 | -4.15 % |
| chain | ff_1p32V_m40C_extracted | rise | fall | 2.9317e-10 | 3.2276e-10 | -9.17 % |
| chain | ff_1p32V_m40C_extracted | fall | rise | 2.9359e-10 | 3.2267e-10 | -9.01 % |
| adder_carry | ff_1p32V_m40C_extracted | rise | rise | 3.3206e-10 | 3.6342e-10 | -8.63 % |
| adder_carry | ff_1p32V_m40C_extracted | fall | fall | 3.6525e-10 | 3.8366e-10 | -4.80 % |

Not run (their library lacks arcs the path needs; each on the unmet list):
- 1p20V_extracted: timed path when_chain at 1.2 V not run: u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0
- 1p50V_extracted: timed path when_chain at 1.5 V not run: u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0
- ff_1p32V_m40C_extracted: timed path when_chain at 1.32 V not run: u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0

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
the simulated node voltage. Model: the node of scale's written form, every transistor of the cell
with the extracted set of its size and no current into the node (the direct-current state of the
node equations it solves in time).

| VDD (V) | condition | simulated (mV) | closed form (mV) | closed - simulated (mV) | relative | model (mV) | model - simulated (mV) | below VDD, simulated / closed form (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.20 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 25.8 | 24.5 | -1.3 | -5.0 % | 25.6 | -0.2 | - |
| 0.25 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 28.0 | 26.4 | -1.6 | -5.7 % | 27.7 | -0.3 | - |
| 0.30 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 30.3 | 28.4 | -1.9 | -6.3 % | 29.8 | -0.5 | - |
| 0.35 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 32.7 | 30.4 | -2.3 | -7.1 % | 32.0 | -0.7 | - |
| 0.40 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 35.7 | 32.5 | -3.1 | -8.8 % | 34.3 | -1.4 | - |
| 1.20 | sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD | 191.9 | 73.6 | -118.4 | -61.7 % | 78.9 | -113.0 | - |
| 0.20 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 176.3 | 191.6 | +15.3 | +8.7 % | 176.5 | +0.2 | 23.7 / 8.4 |
| 0.25 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 225.3 | 239.5 | +14.2 | +6.3 % | 225.2 | -0.0 | 24.7 / 10.5 |
| 0.30 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 274.1 | 287.4 | +13.3 | +4.9 % | 274.0 | -0.1 | 25.9 / 12.6 |
| 0.35 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 322.3 | 335.3 | +13.0 | +4.0 % | 322.7 | +0.4 | 27.7 / 14.7 |
| 0.40 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 368.9 | 383.2 | +14.3 | +3.9 % | 371.4 | +2.5 | 31.1 / 16.8 |
| 1.20 | sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0 | 972.0 | 1149.6 | +177.6 | +18.3 % | 1145.7 | +173.8 | 228.0 / 50.4 |
| 0.20 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 25.2 | none applies | - | - | 25.6 | +0.4 | - |
| 0.25 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 27.0 | none applies | - | - | 27.7 | +0.7 | - |
| 0.30 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 28.7 | none applies | - | - | 29.8 | +1.1 | - |
| 0.35 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 30.3 | none applies | - | - | 32.0 | +1.7 | - |
| 0.40 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 31.9 | none applies | - | - | 34.3 | +2.4 | - |
| 1.20 | sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free | 49.0 | none applies | - | - | 78.9 | +29.9 | - |

## scale: the written form and the specification's form at unseen supplies
Written form: the cells' node equations, capacitances fitted on the 0.3 V library (build/lib/sg13g2_pisublib_tt_0p30V_25C.lib). Leave-out check at 0.2, 0.22, 0.23, 0.245, 0.25, 0.255, 0.27, 0.28 V (its position lists, every arc); gate at 0.2, 0.22, 0.25, 0.28 V (the gate's positions, the written arcs). Error = |model - ngspice| / ngspice; bound 5 % or 2 ps. The former written form (weights on two directly characterised references 0.1 V apart, a tau term and two DC terms) is no longer built: it is neither written nor reported.

The capacitance fit on the 0.3 V library (delay and transition tables, from each output's min_capacitance up), its error at the points it used:

| cell | pin | worst | median | points |
|---|---|---|---|---|
| sg13g2_inv_1 | A | 3.15 % | 0.47 % | 768 |
| sg13g2_nand2_1 | A | 6.09 % | 0.67 % | 768 |
| sg13g2_nand2_1 | B | 2.08 % | 0.62 % | 768 |
| sg13g2_nor2_1 | A | 5.58 % | 0.58 % | 800 |
| sg13g2_nor2_1 | B | 2.07 % | 0.46 % | 800 |
| sg13g2_a21oi_1 | A1 | 9.58 % | 0.75 % | 800 |
| sg13g2_a21oi_1 | A2 | 5.80 % | 0.76 % | 800 |
| sg13g2_a21oi_1 | B1 | 6.54 % | 0.52 % | 2400 |
| sg13g2_mux2_1 | A0 | 3.66 % | 0.72 % | 832 |
| sg13g2_mux2_1 | A1 | 3.66 % | 0.73 % | 832 |
| sg13g2_mux2_1 | S | 3.05 % | 0.62 % | 1664 |
| sg13g2_xor2_1 | A | 7.61 % | 0.80 % | 1664 |
| sg13g2_xor2_1 | B | 15.72 % | 0.73 % | 1664 |
| sg13g2_buf_8 | A | 1.69 % | 0.32 % | 600 |

The written form at the gate's and the leave-out check's direct runs:

| arc class | quantity | 0.2 V gate (of bound) | 0.2 V check | 0.22 V gate (of bound) | 0.22 V check | 0.25 V gate (of bound) | 0.25 V check | 0.28 V gate (of bound) | 0.28 V check |
|---|---|---|---|---|---|---|---|---|---|
| one of two parallel NMOS | delay | 1.17 % (0.23) | 1.39 % | 1.11 % (0.22) | 1.15 % | 1.24 % (0.25) | 1.44 % | 1.22 % (0.24) | 1.20 % |
| one of two parallel NMOS | transition | 1.52 % (0.30) | 1.64 % | 1.52 % (0.30) | 1.59 % | 1.35 % (0.27) | 1.39 % | 1.42 % (0.28) | 1.37 % |
| one of two parallel PMOS | delay | 3.11 % (0.62) | 3.55 % | 2.40 % (0.48) | 2.62 % | 1.55 % (0.31) | 1.77 % | 1.76 % (0.35) | 1.66 % |
| one of two parallel PMOS | transition | 2.43 % (0.49) | 2.55 % | 2.45 % (0.49) | 2.19 % | 3.15 % (0.63) | 3.40 % | 3.35 % (0.67) | 4.03 % |
| single NMOS after one stage | delay | 1.11 % (0.22) | 1.10 % | 0.95 % (0.19) | 0.95 % | 1.00 % (0.20) | 1.01 % | 1.55 % (0.31) | 1.73 % |
| single NMOS after one stage | transition | 2.31 % (0.46) | 2.42 % | 2.41 % (0.48) | 2.46 % | 2.16 % (0.43) | 2.24 % | 1.94 % (0.39) | 1.95 % |
| single NMOS after two stages | delay | 1.20 % (0.24) | 1.20 % | 1.25 % (0.25) | 1.54 % | 0.81 % (0.16) | 0.81 % | 1.44 % (0.29) | 1.60 % |
| single NMOS after two stages | transition | 2.50 % (0.50) | 2.62 % | 2.68 % (0.54) | 2.74 % | 1.76 % (0.35) | 1.78 % | 1.85 % (0.37) | 1.92 % |
| single NMOS | delay | 1.08 % (0.22) | 1.38 % | 1.46 % (0.29) | 1.43 % | 1.52 % (0.30) | 1.45 % | 1.43 % (0.29) | 1.36 % |
| single NMOS | transition | 1.60 % (0.32) | 1.63 % | 1.64 % (0.33) | 1.65 % | 1.50 % (0.30) | 1.50 % | 1.31 % (0.26) | 1.43 % |
| single PMOS after one stage | delay | 0.93 % (0.19) | 0.93 % | 0.79 % (0.16) | 0.76 % | 1.11 % (0.22) | 1.12 % | 1.44 % (0.29) | 1.45 % |
| single PMOS after one stage | transition | 1.36 % (0.27) | 1.35 % | 1.39 % (0.28) | 1.39 % | 1.27 % (0.25) | 1.47 % | 1.50 % (0.30) | 1.47 % |
| single PMOS after two stages | delay | 0.98 % (0.20) | 15.79 % | 0.90 % (0.18) | 9.68 % | 0.66 % (0.13) | 1.30 % | 0.74 % (0.15) | 1.00 % |
| single PMOS after two stages | transition | 0.73 % (0.15) | 0.73 % | 0.97 % (0.19) | 0.99 % | 1.02 % (0.20) | 1.02 % | 1.09 % (0.22) | 1.06 % |
| single PMOS | delay | 2.14 % (0.43) | 2.39 % | 1.83 % (0.37) | 2.02 % | 1.96 % (0.39) | 1.86 % | 1.98 % (0.40) | 1.76 % |
| single PMOS | transition | 2.54 % (0.51) | 2.77 % | 2.26 % (0.45) | 2.41 % | 2.77 % (0.55) | 3.53 % | 3.39 % (0.68) | 4.08 % |
| two series NMOS | delay | 1.90 % (0.38) | 1.90 % | 2.05 % (0.41) | 2.05 % | 2.25 % (0.45) | 2.26 % | 2.54 % (0.51) | 2.55 % |
| two series NMOS | transition | 2.41 % (0.48) | 2.41 % | 2.31 % (0.46) | 2.31 % | 2.17 % (0.43) | 2.17 % | 1.99 % (0.40) | 1.98 % |
| two series PMOS | delay | 2.42 % (0.48) | 2.60 % | 2.44 % (0.49) | 2.62 % | 1.91 % (0.38) | 2.04 % | 1.99 % (0.40) | 1.87 % |
| two series PMOS | transition | 1.54 % (0.31) | 1.73 % | 1.31 % (0.26) | 1.45 % | 1.66 % (0.33) | 2.00 % | 2.25 % (0.45) | 2.06 % |
| two series PMOS, the other with a parallel partner off after one stage | delay | 0.93 % (0.19) | 0.92 % | 0.98 % (0.20) | 0.98 % | 0.98 % (0.20) | 0.98 % | 1.05 % (0.21) | 1.07 % |
| two series PMOS, the other with a parallel partner off after one stage | transition | 0.73 % (0.15) | 0.77 % | 0.54 % (0.11) | 0.59 % | 0.37 % (0.07) | 0.39 % | 0.55 % (0.11) | 0.55 % |
| two series PMOS, the other with a parallel partner off | delay | 1.60 % (0.32) | 1.76 % | 1.80 % (0.36) | 1.75 % | 1.99 % (0.40) | 2.10 % | 2.40 % (0.48) | 2.28 % |
| two series PMOS, the other with a parallel partner off | transition | 0.88 % (0.18) | 1.23 % | 1.00 % (0.20) | 0.94 % | 1.39 % (0.28) | 2.04 % | 2.27 % (0.45) | 1.89 % |
| two series PMOS, the other with a parallel partner on | delay | 2.11 % (0.42) | 2.30 % | 1.66 % (0.33) | 1.63 % | 1.82 % (0.36) | 1.97 % | 2.29 % (0.46) | 2.16 % |
| two series PMOS, the other with a parallel partner on | transition | 0.82 % (0.16) | 1.49 % | 1.10 % (0.22) | 1.08 % | 1.79 % (0.36) | 2.48 % | 2.85 % (0.57) | 2.34 % |
| two series PMOS, the switching one with a parallel partner | delay | 3.99 % (0.80) | 4.27 % | 3.13 % (0.63) | 3.38 % | 2.72 % (0.54) | 2.91 % | 2.17 % (0.43) | 2.33 % |
| two series PMOS, the switching one with a parallel partner | transition | 1.56 % (0.31) | 2.03 % | 1.90 % (0.38) | 1.83 % | 1.46 % (0.29) | 1.52 % | 1.56 % (0.31) | 1.46 % |

The specification's form (not written), at the leave-out check's rows:

| arc class | quantity | K | 0.2 V worst (misses) | 0.22 V worst (misses) | 0.25 V worst (misses) | 0.28 V worst (misses) |
|---|---|---|---|---|---|---|
| one of two parallel NMOS | delay | 6.283e-08 | 70.9 % (320 of 368) | 69.4 % (95 of 120) | 67.1 % (385 of 428) | 64.7 % (120 of 128) |
| one of two parallel NMOS | transition | 4.211e-08 | 16.2 % (316 of 368) | 19.5 % (106 of 120) | 24.1 % (402 of 428) | 30.3 % (68 of 128) |
| one of two parallel PMOS | delay | 1.674e-07 | 94.3 % (258 of 258) | 83.3 % (128 of 128) | 79.0 % (232 of 322) | 75.3 % (126 of 128) |
| one of two parallel PMOS | transition | 9.224e-08 | 34.3 % (243 of 258) | 33.1 % (114 of 128) | 37.5 % (292 of 322) | 40.8 % (124 of 128) |
| single NMOS after one stage | delay | 3.199e-08 | 70.5 % (225 of 400) | 74.8 % (154 of 276) | 55.8 % (271 of 432) | 34.6 % (162 of 268) |
| single NMOS after one stage | transition | 3.51e-08 | 21.6 % (400 of 400) | 22.8 % (276 of 276) | 24.3 % (432 of 432) | 31.9 % (268 of 268) |
| single NMOS after two stages | delay | 3.713e-08 | 94.5 % (238 of 270) | 93.3 % (130 of 150) | 26.0 % (185 of 225) | 41.2 % (110 of 150) |
| single NMOS after two stages | transition | 3.419e-08 | 23.3 % (270 of 270) | 24.1 % (150 of 150) | 17.6 % (225 of 225) | 22.4 % (150 of 150) |
| single NMOS | delay | 6.432e-08 | 74.6 % (714 of 798) | 73.1 % (266 of 312) | 70.8 % (855 of 964) | 68.4 % (280 of 304) |
| single NMOS | transition | 4.217e-08 | 15.9 % (713 of 798) | 18.5 % (270 of 312) | 24.0 % (896 of 964) | 30.5 % (142 of 304) |
| single PMOS after one stage | delay | 2.848e-07 | 176.8 % (237 of 250) | 175.8 % (151 of 156) | 173.7 % (227 of 242) | 170.9 % (152 of 160) |
| single PMOS after one stage | transition | 1.299e-07 | 51.2 % (241 of 250) | 51.8 % (151 of 156) | 51.2 % (236 of 242) | 49.3 % (158 of 160) |
| single PMOS after two stages | delay | 2.542e-07 | 1007.1 % (264 of 270) | 581.5 % (144 of 150) | 180.8 % (211 of 225) | 118.3 % (138 of 150) |
| single PMOS after two stages | transition | 1.307e-07 | 45.5 % (266 of 270) | 48.7 % (148 of 150) | 50.2 % (225 of 225) | 48.9 % (146 of 150) |
| single PMOS | delay | 1.659e-07 | 81.3 % (154 of 154) | 79.0 % (50 of 56) | 76.2 % (142 of 184) | 73.0 % (62 of 64) |
| single PMOS | transition | 9.412e-08 | 30.0 % (143 of 154) | 31.1 % (53 of 56) | 37.9 % (177 of 184) | 40.9 % (62 of 64) |
| two series NMOS | delay | 3.426e-07 | 25.8 % (803 of 880) | 27.4 % (446 of 496) | 29.7 % (962 of 1092) | 38.2 % (408 of 464) |
| two series NMOS | transition | 2.662e-07 | 15.9 % (799 of 880) | 17.6 % (22 of 496) | 21.8 % (63 of 1092) | 25.9 % (109 of 464) |
| two series PMOS | delay | 2.265e-07 | 115.0 % (368 of 368) | 95.1 % (120 of 120) | 69.0 % (369 of 428) | 56.0 % (118 of 128) |
| two series PMOS | transition | 1.482e-07 | 39.3 % (348 of 368) | 33.9 % (114 of 120) | 38.4 % (404 of 428) | 43.0 % (122 of 128) |
| two series PMOS, the other with a parallel partner off after one stage | delay | 3.41e-07 | 184.6 % (295 of 295) | 166.0 % (207 of 207) | 144.5 % (313 of 318) | 126.2 % (177 of 188) |
| two series PMOS, the other with a parallel partner off after one stage | transition | 1.614e-07 | 49.7 % (195 of 195) | 41.7 % (156 of 156) | 31.2 % (248 of 248) | 22.1 % (134 of 140) |
| two series PMOS, the other with a parallel partner off | delay | 2.047e-07 | 107.8 % (483 of 483) | 77.6 % (192 of 192) | 53.2 % (476 of 585) | 41.4 % (163 of 180) |
| two series PMOS, the other with a parallel partner off | transition | 1.468e-07 | 38.6 % (459 of 483) | 31.2 % (180 of 192) | 29.8 % (558 of 585) | 37.6 % (174 of 180) |
| two series PMOS, the other with a parallel partner on | delay | 3.055e-07 | 93.2 % (161 of 161) | 65.1 % (64 of 64) | 53.0 % (146 of 195) | 51.4 % (58 of 60) |
| two series PMOS, the other with a parallel partner on | transition | 2e-07 | 34.8 % (148 of 161) | 27.3 % (60 of 64) | 34.4 % (185 of 195) | 40.0 % (58 of 60) |
| two series PMOS, the switching one with a parallel partner | delay | 2.402e-07 | 115.2 % (477 of 477) | 98.5 % (281 of 281) | 80.1 % (480 of 642) | 65.9 % (235 of 256) |
| two series PMOS, the switching one with a parallel partner | transition | 1.452e-07 | 37.1 % (551 of 577) | 36.0 % (318 of 332) | 38.9 % (672 of 712) | 42.2 % (294 of 304) |

The specification's form scales the 1.20 V tables, whose shape is not the sub-threshold one (the switching point moves from mid-supply, slow-input delays follow the input ramp and change sign at light loads), by one factor a class; its greatest error is 1007.1 % (single PMOS after two stages delay).

Load floors (min_capacitance): scale's from the model's delays, the direct one from ngspice (the leave-out check's probe); goal: scaled at most 1.5 times direct.

| supply | cell | scaled floor (fF) | direct floor (fF) | scaled / direct |
|---|---|---|---|---|
| 0.2 V | sg13g2_inv_1 | 83.7 | 33.8 | 2.48 |
| 0.2 V | sg13g2_nand2_1 | 95.1 | 36.9 | 2.58 |
| 0.2 V | sg13g2_nor2_1 | 73.6 | 30.9 | 2.38 |
| 0.2 V | sg13g2_a21oi_1 | 78.5 | 32.3 | 2.43 |
| 0.2 V | sg13g2_mux2_1 | 186 | 147 | 1.26 |
| 0.2 V | sg13g2_xor2_1 | 225 | 72.1 | 3.12 |
| 0.2 V | sg13g2_buf_8 | 1.53e+03 | 343 | 4.48 |
| 0.22 V | sg13g2_inv_1 | 55.3 | 18.9 | 2.92 |
| 0.22 V | sg13g2_nand2_1 | 60.8 | 27.1 | 2.24 |
| 0.22 V | sg13g2_nor2_1 | 48.7 | 17.5 | 2.78 |
| 0.22 V | sg13g2_a21oi_1 | 51.9 | 18.2 | 2.85 |
| 0.22 V | sg13g2_mux2_1 | 135 | 46.9 | 2.88 |
| 0.22 V | sg13g2_xor2_1 | 186 | 50.5 | 3.68 |
| 0.22 V | sg13g2_buf_8 | 1.19e+03 | 129 | 9.22 |
| 0.25 V | sg13g2_inv_1 | 30.2 | 10.4 | 2.91 |
| 0.25 V | sg13g2_nand2_1 | 31.2 | 10.4 | 3.00 |
| 0.25 V | sg13g2_nor2_1 | 27.5 | 8 | 3.43 |
| 0.25 V | sg13g2_a21oi_1 | 28.3 | 8 | 3.54 |
| 0.25 V | sg13g2_mux2_1 | 281 | 1 | 281.44 |
| 0.25 V | sg13g2_xor2_1 | 123 | 7.88 | 15.58 |
| 0.25 V | sg13g2_buf_8 | 648 | 1 | 648.22 |
| 0.28 V | sg13g2_inv_1 | 16.2 | 4.76 | 3.40 |
| 0.28 V | sg13g2_nand2_1 | 16.2 | 3.67 | 4.41 |
| 0.28 V | sg13g2_nor2_1 | 14.5 | 3.67 | 3.95 |
| 0.28 V | sg13g2_a21oi_1 | 15 | 3.67 | 4.10 |
| 0.28 V | sg13g2_mux2_1 | 73.6 | 1 | 73.63 |
| 0.28 V | sg13g2_xor2_1 | 53.6 | 1.79 | 29.86 |
| 0.28 V | sg13g2_buf_8 | 146 | 1 | 146.49 |

Left out by the leave-out check (each on the unmet list with its error):
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.2 V: 15.79 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.22 V: 9.68 %
- sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.23 V: 6.50 %

## Variability: the model's sigma against ngspice Monte Carlo
`pisublib variability`: 100 samples (seed 1812), Vth, L and W of every transistor Gaussian with sigma = 10 % / 3 of nominal, one ngspice deck a sample, cell and supply; the node model on each sample's parameter sets (Vth0 moved by the draw, W and L carried by the extractor's width and length sets) and the specification's pure form (delay x I_nominal / I_sample, I0 proportional to W/L) on the same draws. sigma: standard deviation of the samples' delays (n - 1). Gate: |sigma_model / sigma_ngspice - 1| at most 30% on every row; goal 10%.

Rows within 30%: 168 of 168; within 10%: 168 of 168; greatest sigma error 3.6 % (sg13g2_a21oi_1 A1 when (A2 * !B1) input rise at 0.3 V, middle (9.576e-07 s, 1.296e-14 F)); the pure form's greatest 315 %, least 0 %. The samples took ngspice 1630 CPU s and the model 9.2 CPU s (178 times; goal 1,000).

| cell | pin | when | input edge | supply (V) | point | ngspice mean (ns) | ngspice sigma/mu | model mean (ns) | model sigma/mu | sigma error | pure form's sigma error | correlation |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | - | rise | 0.3 | middle | 831.3 | 0.130 | 829.3 | 0.129 | -0.9 % | 241 % | 1.000 |
| sg13g2_inv_1 | A | - | rise | 0.3 | fast_heavy | 2721 | 0.422 | 2709 | 0.418 | -1.3 % | 3 % | 1.000 |
| sg13g2_inv_1 | A | - | fall | 0.3 | middle | 650 | 0.109 | 648.1 | 0.109 | +0.2 % | 265 % | 1.000 |
| sg13g2_inv_1 | A | - | fall | 0.3 | fast_heavy | 1235 | 0.348 | 1227 | 0.347 | -0.7 % | 6 % | 1.000 |
| sg13g2_nand2_1 | A | B | rise | 0.3 | middle | 1103 | 0.195 | 1093 | 0.192 | -2.7 % | 173 % | 1.000 |
| sg13g2_nand2_1 | A | B | rise | 0.3 | fast_heavy | 6814 | 0.377 | 6697 | 0.371 | -3.1 % | 34 % | 1.000 |
| sg13g2_nand2_1 | A | B | fall | 0.3 | middle | 646.1 | 0.149 | 644.6 | 0.149 | +0.2 % | 280 % | 1.000 |
| sg13g2_nand2_1 | A | B | fall | 0.3 | fast_heavy | 1237 | 0.489 | 1229 | 0.488 | -0.8 % | 5 % | 1.000 |
| sg13g2_nand2_1 | B | A | rise | 0.3 | middle | 1184 | 0.211 | 1175 | 0.207 | -2.6 % | 154 % | 1.000 |
| sg13g2_nand2_1 | B | A | rise | 0.3 | fast_heavy | 6836 | 0.377 | 6720 | 0.371 | -3.1 % | 34 % | 1.000 |
| sg13g2_nand2_1 | B | A | fall | 0.3 | middle | 654.5 | 0.130 | 653.9 | 0.130 | -0.0 % | 250 % | 1.000 |
| sg13g2_nand2_1 | B | A | fall | 0.3 | fast_heavy | 1220 | 0.406 | 1213 | 0.405 | -0.8 % | 4 % | 1.000 |
| sg13g2_nor2_1 | A | !B | rise | 0.3 | middle | 735.5 | 0.146 | 730.9 | 0.145 | -1.5 % | 258 % | 1.000 |
| sg13g2_nor2_1 | A | !B | rise | 0.3 | fast_heavy | 2663 | 0.529 | 2646 | 0.522 | -1.9 % | 9 % | 1.000 |
| sg13g2_nor2_1 | A | !B | fall | 0.3 | middle | 660 | 0.122 | 661 | 0.121 | -0.1 % | 246 % | 1.000 |
| sg13g2_nor2_1 | A | !B | fall | 0.3 | fast_heavy | 2705 | 0.256 | 2687 | 0.257 | -0.1 % | 51 % | 1.000 |
| sg13g2_nor2_1 | B | !A | rise | 0.3 | middle | 736.9 | 0.154 | 735.7 | 0.153 | -0.8 % | 282 % | 1.000 |
| sg13g2_nor2_1 | B | !A | rise | 0.3 | fast_heavy | 2926 | 0.530 | 2914 | 0.525 | -1.4 % | 5 % | 1.000 |
| sg13g2_nor2_1 | B | !A | fall | 0.3 | middle | 592.2 | 0.139 | 588.6 | 0.140 | +0.1 % | 209 % | 1.000 |
| sg13g2_nor2_1 | B | !A | fall | 0.3 | fast_heavy | 2688 | 0.257 | 2674 | 0.258 | -0.0 % | 51 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | rise | 0.3 | middle | 936.5 | 0.217 | 922.8 | 0.212 | -3.6 % | 200 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | rise | 0.3 | fast_heavy | 7332 | 0.453 | 7186 | 0.449 | -2.9 % | 28 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | fall | 0.3 | middle | 649.1 | 0.116 | 650.5 | 0.116 | -0.2 % | 218 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | fall | 0.3 | fast_heavy | 2563 | 0.265 | 2543 | 0.265 | -0.8 % | 31 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | rise | 0.3 | middle | 1032 | 0.224 | 1018 | 0.220 | -2.9 % | 188 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | rise | 0.3 | fast_heavy | 7356 | 0.453 | 7215 | 0.449 | -2.8 % | 28 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | fall | 0.3 | middle | 681.1 | 0.141 | 683.1 | 0.140 | -0.3 % | 303 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | fall | 0.3 | fast_heavy | 2759 | 0.360 | 2742 | 0.363 | +0.2 % | 42 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | rise | 0.3 | middle | 733 | 0.165 | 731.3 | 0.164 | -0.7 % | 310 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | rise | 0.3 | fast_heavy | 2905 | 0.584 | 2892 | 0.579 | -1.4 % | 1 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | fall | 0.3 | middle | 567.7 | 0.143 | 564.5 | 0.144 | +0.1 % | 137 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | fall | 0.3 | fast_heavy | 1876 | 0.315 | 1853 | 0.314 | -1.5 % | 1 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | rise | 0.3 | middle | 732.7 | 0.165 | 731.1 | 0.164 | -0.6 % | 310 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | rise | 0.3 | fast_heavy | 2904 | 0.584 | 2891 | 0.578 | -1.4 % | 1 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | fall | 0.3 | middle | 587.6 | 0.137 | 583.7 | 0.138 | +0.1 % | 169 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | fall | 0.3 | fast_heavy | 2546 | 0.267 | 2528 | 0.267 | -0.7 % | 30 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | rise | 0.3 | middle | 733.7 | 0.165 | 732 | 0.164 | -0.7 % | 310 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | rise | 0.3 | fast_heavy | 2910 | 0.585 | 2897 | 0.579 | -1.4 % | 1 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | fall | 0.3 | middle | 608.9 | 0.145 | 603.6 | 0.146 | -0.0 % | 298 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | fall | 0.3 | fast_heavy | 2741 | 0.361 | 2725 | 0.363 | +0.2 % | 42 % | 1.000 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | rise | 0.3 | middle | 872.8 | 0.164 | 872.3 | 0.163 | -0.6 % | 186 % | 0.999 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | rise | 0.3 | fast_heavy | 1500 | 0.368 | 1488 | 0.367 | -1.2 % | 25 % | 1.000 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | fall | 0.3 | middle | 748.4 | 0.152 | 750.1 | 0.150 | -1.0 % | 294 % | 0.999 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | fall | 0.3 | fast_heavy | 2895 | 0.524 | 2883 | 0.518 | -1.5 % | 7 % | 1.000 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | rise | 0.3 | middle | 872.2 | 0.164 | 867.4 | 0.162 | -1.6 % | 187 % | 0.999 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | rise | 0.3 | fast_heavy | 1498 | 0.367 | 1479 | 0.367 | -1.3 % | 25 % | 1.000 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | fall | 0.3 | middle | 729.8 | 0.156 | 727.1 | 0.154 | -1.1 % | 284 % | 0.999 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | fall | 0.3 | fast_heavy | 2890 | 0.525 | 2874 | 0.520 | -1.5 % | 6 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | rise | 0.3 | middle | 864.5 | 0.134 | 864.2 | 0.133 | -0.6 % | 252 % | 0.999 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | rise | 0.3 | fast_heavy | 1485 | 0.363 | 1474 | 0.361 | -1.1 % | 27 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | fall | 0.3 | middle | 741.4 | 0.160 | 743.1 | 0.158 | -1.1 % | 279 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | fall | 0.3 | fast_heavy | 2887 | 0.529 | 2875 | 0.523 | -1.5 % | 6 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | rise | 0.3 | middle | 864.2 | 0.134 | 860 | 0.133 | -1.6 % | 254 % | 0.999 |
| sg13g2_mux2_1 | A1 | (A0 * S) | rise | 0.3 | fast_heavy | 1486 | 0.361 | 1467 | 0.361 | -1.2 % | 28 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | fall | 0.3 | middle | 723.1 | 0.164 | 720.2 | 0.163 | -1.3 % | 268 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | fall | 0.3 | fast_heavy | 2884 | 0.530 | 2868 | 0.524 | -1.5 % | 6 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | rise | 0.3 | middle | 930.1 | 0.161 | 925.5 | 0.161 | -0.6 % | 193 % | 0.999 |
| sg13g2_mux2_1 | S | (!A0 * A1) | rise | 0.3 | fast_heavy | 1502 | 0.359 | 1491 | 0.358 | -1.1 % | 29 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | fall | 0.3 | middle | 770.3 | 0.147 | 774.1 | 0.147 | -0.1 % | 310 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | fall | 0.3 | fast_heavy | 2900 | 0.523 | 2886 | 0.518 | -1.5 % | 7 % | 1.000 |
| sg13g2_mux2_1 | S | (A0 * !A1) | rise | 0.3 | middle | 963.1 | 0.146 | 960.1 | 0.145 | -0.8 % | 315 % | 0.999 |
| sg13g2_mux2_1 | S | (A0 * !A1) | rise | 0.3 | fast_heavy | 3020 | 0.505 | 2999 | 0.500 | -1.6 % | 11 % | 1.000 |
| sg13g2_mux2_1 | S | (A0 * !A1) | fall | 0.3 | middle | 860.3 | 0.188 | 853.6 | 0.189 | -0.1 % | 144 % | 0.999 |
| sg13g2_mux2_1 | S | (A0 * !A1) | fall | 0.3 | fast_heavy | 1564 | 0.353 | 1551 | 0.352 | -1.1 % | 30 % | 1.000 |
| sg13g2_xor2_1 | A | !B | rise | 0.3 | middle | 879.9 | 0.142 | 872.8 | 0.142 | -1.2 % | 246 % | 0.999 |
| sg13g2_xor2_1 | A | !B | rise | 0.3 | fast_heavy | 2845 | 0.322 | 2822 | 0.325 | -0.2 % | 41 % | 1.000 |
| sg13g2_xor2_1 | A | !B | fall | 0.3 | middle | 703.3 | 0.172 | 703.3 | 0.171 | -0.7 % | 238 % | 0.999 |
| sg13g2_xor2_1 | A | !B | fall | 0.3 | fast_heavy | 2923 | 0.522 | 2907 | 0.518 | -1.4 % | 1 % | 1.000 |
| sg13g2_xor2_1 | A | B | rise | 0.3 | middle | 1028 | 0.196 | 1020 | 0.193 | -2.5 % | 191 % | 1.000 |
| sg13g2_xor2_1 | A | B | rise | 0.3 | fast_heavy | 7410 | 0.387 | 7283 | 0.382 | -3.0 % | 32 % | 1.000 |
| sg13g2_xor2_1 | A | B | fall | 0.3 | middle | 660.1 | 0.119 | 664.8 | 0.118 | -0.1 % | 204 % | 1.000 |
| sg13g2_xor2_1 | A | B | fall | 0.3 | fast_heavy | 2576 | 0.287 | 2556 | 0.287 | -0.8 % | 19 % | 1.000 |
| sg13g2_xor2_1 | B | !A | rise | 0.3 | middle | 841.6 | 0.153 | 838.9 | 0.152 | -1.0 % | 131 % | 0.999 |
| sg13g2_xor2_1 | B | !A | rise | 0.3 | fast_heavy | 2684 | 0.277 | 2662 | 0.278 | -0.6 % | 22 % | 1.000 |
| sg13g2_xor2_1 | B | !A | fall | 0.3 | middle | 655.6 | 0.181 | 653.3 | 0.181 | -0.7 % | 213 % | 0.999 |
| sg13g2_xor2_1 | B | !A | fall | 0.3 | fast_heavy | 2906 | 0.525 | 2891 | 0.520 | -1.4 % | 1 % | 1.000 |
| sg13g2_xor2_1 | B | A | rise | 0.3 | middle | 944.1 | 0.184 | 935.1 | 0.180 | -2.7 % | 210 % | 1.000 |
| sg13g2_xor2_1 | B | A | rise | 0.3 | fast_heavy | 7387 | 0.387 | 7257 | 0.382 | -3.0 % | 32 % | 1.000 |
| sg13g2_xor2_1 | B | A | fall | 0.3 | middle | 661.2 | 0.150 | 665.2 | 0.149 | -0.1 % | 235 % | 1.000 |
| sg13g2_xor2_1 | B | A | fall | 0.3 | fast_heavy | 2706 | 0.340 | 2688 | 0.342 | -0.2 % | 34 % | 1.000 |
| sg13g2_buf_8 | A | - | rise | 0.3 | middle | 660.8 | 0.136 | 658.5 | 0.136 | -0.2 % | 165 % | 0.999 |
| sg13g2_buf_8 | A | - | rise | 0.3 | fast_heavy | 1315 | 0.296 | 1306 | 0.296 | -0.8 % | 17 % | 1.000 |
| sg13g2_buf_8 | A | - | fall | 0.3 | middle | 692.4 | 0.244 | 690.9 | 0.244 | -0.2 % | 199 % | 1.000 |
| sg13g2_buf_8 | A | - | fall | 0.3 | fast_heavy | 3214 | 0.576 | 3206 | 0.574 | -0.7 % | 9 % | 1.000 |
| sg13g2_inv_1 | A | - | rise | 0.25 | middle | 5473 | 0.273 | 5435 | 0.271 | -1.6 % | 56 % | 1.000 |
| sg13g2_inv_1 | A | - | rise | 0.25 | fast_heavy | 9703 | 0.422 | 9618 | 0.418 | -1.7 % | 3 % | 1.000 |
| sg13g2_inv_1 | A | - | fall | 0.25 | middle | 3325 | 0.154 | 3325 | 0.154 | +0.1 % | 151 % | 1.000 |
| sg13g2_inv_1 | A | - | fall | 0.25 | fast_heavy | 3955 | 0.350 | 3967 | 0.348 | -0.0 % | 5 % | 1.000 |
| sg13g2_nand2_1 | A | B | rise | 0.25 | middle | 1.011e+04 | 0.314 | 9939 | 0.309 | -3.1 % | 64 % | 1.000 |
| sg13g2_nand2_1 | A | B | rise | 0.25 | fast_heavy | 2.339e+04 | 0.375 | 2.293e+04 | 0.370 | -3.2 % | 34 % | 1.000 |
| sg13g2_nand2_1 | A | B | fall | 0.25 | middle | 3319 | 0.215 | 3321 | 0.216 | +0.2 % | 152 % | 1.000 |
| sg13g2_nand2_1 | A | B | fall | 0.25 | fast_heavy | 3940 | 0.490 | 3954 | 0.488 | -0.0 % | 5 % | 1.000 |
| sg13g2_nand2_1 | B | A | rise | 0.25 | middle | 1.037e+04 | 0.317 | 1.021e+04 | 0.312 | -3.1 % | 63 % | 1.000 |
| sg13g2_nand2_1 | B | A | rise | 0.25 | fast_heavy | 2.347e+04 | 0.375 | 2.302e+04 | 0.370 | -3.2 % | 34 % | 1.000 |
| sg13g2_nand2_1 | B | A | fall | 0.25 | middle | 3311 | 0.178 | 3314 | 0.178 | +0.1 % | 148 % | 1.000 |
| sg13g2_nand2_1 | B | A | fall | 0.25 | fast_heavy | 3890 | 0.407 | 3906 | 0.405 | -0.1 % | 4 % | 1.000 |
| sg13g2_nor2_1 | A | !B | rise | 0.25 | middle | 4114 | 0.279 | 4082 | 0.274 | -2.3 % | 80 % | 1.000 |
| sg13g2_nor2_1 | A | !B | rise | 0.25 | fast_heavy | 9473 | 0.527 | 9377 | 0.521 | -2.2 % | 8 % | 1.000 |
| sg13g2_nor2_1 | A | !B | fall | 0.25 | middle | 3568 | 0.148 | 3571 | 0.148 | -0.0 % | 177 % | 1.000 |
| sg13g2_nor2_1 | A | !B | fall | 0.25 | fast_heavy | 8454 | 0.257 | 8446 | 0.256 | -0.3 % | 51 % | 1.000 |
| sg13g2_nor2_1 | B | !A | rise | 0.25 | middle | 4292 | 0.289 | 4270 | 0.286 | -1.6 % | 89 % | 1.000 |
| sg13g2_nor2_1 | B | !A | rise | 0.25 | fast_heavy | 1.044e+04 | 0.529 | 1.035e+04 | 0.524 | -1.7 % | 4 % | 1.000 |
| sg13g2_nor2_1 | B | !A | fall | 0.25 | middle | 3394 | 0.150 | 3384 | 0.150 | -0.4 % | 176 % | 1.000 |
| sg13g2_nor2_1 | B | !A | fall | 0.25 | fast_heavy | 8399 | 0.258 | 8398 | 0.257 | -0.3 % | 50 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | rise | 0.25 | middle | 7279 | 0.354 | 7145 | 0.350 | -3.1 % | 72 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | rise | 0.25 | fast_heavy | 2.499e+04 | 0.450 | 2.446e+04 | 0.447 | -2.9 % | 30 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | fall | 0.25 | middle | 3445 | 0.146 | 3449 | 0.146 | -0.2 % | 147 % | 1.000 |
| sg13g2_a21oi_1 | A1 | (A2 * !B1) | fall | 0.25 | fast_heavy | 7982 | 0.269 | 7973 | 0.268 | -0.6 % | 29 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | rise | 0.25 | middle | 7600 | 0.352 | 7468 | 0.349 | -2.8 % | 73 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | rise | 0.25 | fast_heavy | 2.508e+04 | 0.450 | 2.456e+04 | 0.446 | -2.8 % | 30 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | fall | 0.25 | middle | 3629 | 0.207 | 3635 | 0.206 | +0.1 % | 164 % | 1.000 |
| sg13g2_a21oi_1 | A2 | (A1 * !B1) | fall | 0.25 | fast_heavy | 8579 | 0.361 | 8575 | 0.361 | +0.0 % | 42 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | rise | 0.25 | middle | 4280 | 0.319 | 4256 | 0.315 | -1.6 % | 97 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | rise | 0.25 | fast_heavy | 1.037e+04 | 0.584 | 1.029e+04 | 0.579 | -1.7 % | 1 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | fall | 0.25 | middle | 3016 | 0.160 | 3006 | 0.160 | -0.3 % | 111 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * !A2) | fall | 0.25 | fast_heavy | 5906 | 0.321 | 5885 | 0.320 | -0.7 % | 1 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | rise | 0.25 | middle | 4274 | 0.318 | 4251 | 0.315 | -1.6 % | 97 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | rise | 0.25 | fast_heavy | 1.036e+04 | 0.583 | 1.028e+04 | 0.578 | -1.7 % | 0 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | fall | 0.25 | middle | 3322 | 0.158 | 3309 | 0.158 | -0.5 % | 127 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (!A1 * A2) | fall | 0.25 | fast_heavy | 7954 | 0.271 | 7948 | 0.270 | -0.5 % | 28 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | rise | 0.25 | middle | 4289 | 0.320 | 4266 | 0.317 | -1.6 % | 96 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | rise | 0.25 | fast_heavy | 1.039e+04 | 0.583 | 1.03e+04 | 0.578 | -1.7 % | 0 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | fall | 0.25 | middle | 3458 | 0.201 | 3444 | 0.202 | -0.3 % | 174 % | 1.000 |
| sg13g2_a21oi_1 | B1 | (A1 * !A2) | fall | 0.25 | fast_heavy | 8551 | 0.362 | 8545 | 0.362 | +0.0 % | 42 % | 1.000 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | rise | 0.25 | middle | 6142 | 0.282 | 6134 | 0.281 | -0.5 % | 65 % | 1.000 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | rise | 0.25 | fast_heavy | 4909 | 0.367 | 4908 | 0.365 | -0.6 % | 24 % | 1.000 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | fall | 0.25 | middle | 1.082e+04 | 0.473 | 1.074e+04 | 0.468 | -1.8 % | 19 % | 1.000 |
| sg13g2_mux2_1 | A0 | (!A1 * !S) | fall | 0.25 | fast_heavy | 1.028e+04 | 0.529 | 1.02e+04 | 0.524 | -1.8 % | 6 % | 1.000 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | rise | 0.25 | middle | 6109 | 0.281 | 6076 | 0.281 | -0.6 % | 66 % | 1.000 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | rise | 0.25 | fast_heavy | 4865 | 0.367 | 4840 | 0.366 | -0.7 % | 25 % | 1.000 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | fall | 0.25 | middle | 1.08e+04 | 0.475 | 1.07e+04 | 0.471 | -1.8 % | 19 % | 1.000 |
| sg13g2_mux2_1 | A0 | (A1 * !S) | fall | 0.25 | fast_heavy | 1.028e+04 | 0.530 | 1.018e+04 | 0.525 | -1.8 % | 5 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | rise | 0.25 | middle | 6102 | 0.269 | 6095 | 0.268 | -0.5 % | 74 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | rise | 0.25 | fast_heavy | 4856 | 0.360 | 4855 | 0.358 | -0.5 % | 28 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | fall | 0.25 | middle | 1.079e+04 | 0.479 | 1.072e+04 | 0.473 | -1.8 % | 18 % | 1.000 |
| sg13g2_mux2_1 | A1 | (!A0 * S) | fall | 0.25 | fast_heavy | 1.026e+04 | 0.533 | 1.017e+04 | 0.528 | -1.8 % | 5 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | rise | 0.25 | middle | 6075 | 0.267 | 6044 | 0.267 | -0.6 % | 75 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | rise | 0.25 | fast_heavy | 4820 | 0.359 | 4796 | 0.359 | -0.6 % | 29 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | fall | 0.25 | middle | 1.077e+04 | 0.480 | 1.067e+04 | 0.476 | -1.8 % | 18 % | 1.000 |
| sg13g2_mux2_1 | A1 | (A0 * S) | fall | 0.25 | fast_heavy | 1.026e+04 | 0.534 | 1.017e+04 | 0.529 | -1.8 % | 5 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | rise | 0.25 | middle | 6254 | 0.272 | 6239 | 0.271 | -0.4 % | 73 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | rise | 0.25 | fast_heavy | 4909 | 0.357 | 4909 | 0.355 | -0.5 % | 29 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | fall | 0.25 | middle | 1.09e+04 | 0.467 | 1.082e+04 | 0.462 | -1.8 % | 21 % | 1.000 |
| sg13g2_mux2_1 | S | (!A0 * A1) | fall | 0.25 | fast_heavy | 1.031e+04 | 0.528 | 1.022e+04 | 0.523 | -1.8 % | 6 % | 1.000 |
| sg13g2_mux2_1 | S | (A0 * !A1) | rise | 0.25 | middle | 1.173e+04 | 0.437 | 1.162e+04 | 0.433 | -1.8 % | 30 % | 1.000 |
| sg13g2_mux2_1 | S | (A0 * !A1) | rise | 0.25 | fast_heavy | 1.071e+04 | 0.510 | 1.06e+04 | 0.506 | -1.8 % | 10 % | 1.000 |
| sg13g2_mux2_1 | S | (A0 * !A1) | fall | 0.25 | middle | 5799 | 0.299 | 5779 | 0.299 | -0.3 % | 54 % | 1.000 |
| sg13g2_mux2_1 | S | (A0 * !A1) | fall | 0.25 | fast_heavy | 5109 | 0.353 | 5106 | 0.352 | -0.5 % | 29 % | 1.000 |
| sg13g2_xor2_1 | A | !B | rise | 0.25 | middle | 7387 | 0.243 | 7354 | 0.244 | -0.4 % | 93 % | 1.000 |
| sg13g2_xor2_1 | A | !B | rise | 0.25 | fast_heavy | 8970 | 0.324 | 8944 | 0.324 | -0.4 % | 40 % | 1.000 |
| sg13g2_xor2_1 | A | !B | fall | 0.25 | middle | 7487 | 0.440 | 7430 | 0.436 | -1.7 % | 21 % | 1.000 |
| sg13g2_xor2_1 | A | !B | fall | 0.25 | fast_heavy | 1.039e+04 | 0.525 | 1.03e+04 | 0.520 | -1.8 % | 1 % | 1.000 |
| sg13g2_xor2_1 | A | B | rise | 0.25 | middle | 1.709e+04 | 0.352 | 1.68e+04 | 0.347 | -3.1 % | 48 % | 1.000 |
| sg13g2_xor2_1 | A | B | rise | 0.25 | fast_heavy | 2.535e+04 | 0.388 | 2.487e+04 | 0.383 | -3.1 % | 31 % | 1.000 |
| sg13g2_xor2_1 | A | B | fall | 0.25 | middle | 6455 | 0.221 | 6460 | 0.220 | -0.4 % | 57 % | 1.000 |
| sg13g2_xor2_1 | A | B | fall | 0.25 | fast_heavy | 8048 | 0.293 | 8042 | 0.292 | -0.6 % | 16 % | 1.000 |
| sg13g2_xor2_1 | B | !A | rise | 0.25 | middle | 6989 | 0.219 | 6968 | 0.218 | -0.5 % | 57 % | 1.000 |
| sg13g2_xor2_1 | B | !A | rise | 0.25 | fast_heavy | 8454 | 0.281 | 8434 | 0.281 | -0.5 % | 20 % | 1.000 |
| sg13g2_xor2_1 | B | !A | fall | 0.25 | middle | 7352 | 0.451 | 7294 | 0.447 | -1.7 % | 17 % | 1.000 |
| sg13g2_xor2_1 | B | !A | fall | 0.25 | fast_heavy | 1.034e+04 | 0.527 | 1.025e+04 | 0.523 | -1.8 % | 1 % | 1.000 |
| sg13g2_xor2_1 | B | A | rise | 0.25 | middle | 1.68e+04 | 0.352 | 1.65e+04 | 0.348 | -3.1 % | 48 % | 1.000 |
| sg13g2_xor2_1 | B | A | rise | 0.25 | fast_heavy | 2.527e+04 | 0.388 | 2.478e+04 | 0.383 | -3.2 % | 31 % | 1.000 |
| sg13g2_xor2_1 | B | A | fall | 0.25 | middle | 6699 | 0.267 | 6704 | 0.266 | -0.1 % | 76 % | 1.000 |
| sg13g2_xor2_1 | B | A | fall | 0.25 | fast_heavy | 8453 | 0.345 | 8451 | 0.344 | -0.3 % | 33 % | 1.000 |
| sg13g2_buf_8 | A | - | rise | 0.25 | middle | 3166 | 0.176 | 3160 | 0.176 | -0.1 % | 103 % | 1.000 |
| sg13g2_buf_8 | A | - | rise | 0.25 | fast_heavy | 4255 | 0.296 | 4259 | 0.296 | -0.2 % | 17 % | 1.000 |
| sg13g2_buf_8 | A | - | fall | 0.25 | middle | 5298 | 0.463 | 5272 | 0.461 | -0.8 % | 43 % | 1.000 |
| sg13g2_buf_8 | A | - | fall | 0.25 | fast_heavy | 1.15e+04 | 0.581 | 1.144e+04 | 0.579 | -0.9 % | 8 % | 1.000 |

## CPU share of the characterise step
`pisublib characterise` on 7 cells with 8 jobs, 2026-12-18 17:16 UTC: CPU seconds (the process, its pool workers and every ngspice run) over wall seconds times cores (the issue's goal: at least 85 %).

| supply | wall (s) | CPU (s) | share of the cores | the machine busy (every process) |
|---|---|---|---|---|
| sg13g2_pisublib_tt_1p20V_25C | 220 | 1662 | 94 % of 8 | 95 % |
| sg13g2_pisublib_tt_0p30V_25C | 407 | 2805 | 86 % of 8 | 88 % |
| total | 627 | 4466 | 89 % of 8 | 90 % |

## Liberty reading speed (Liberty reading benchmark: lark, the project's reader, against liberty-parser and OpenSTA; 2026-12-18T18:04:28Z, commit 6a4e0c3)
Command: `.venv/bin/python bench/liberty_readers.py --out build/reports/bench.json --work build/bench/sta`

Machine: 8 CPUs (AMD EPYC), Python 3.11.7, load average at start 0.64 5.91 7.35, at end 0.81 5.29 7.08.

Each reader read each of the 6 shipped corners 3 times, interleaved; a cell is the median of a corner's reads in seconds, the total the sum of those medians. OpenSTA's time is read_liberty alone, measured in Tcl; the Python readers' time runs from the path to the tree, the file read included, each read after an untimed gc.collect().

- `lark`: the project's reader, pisublib.liberty.parse.parse_file(path): lark 1.3.1 LALR, custom lexer, inline transformer; syntax tree
- `read_library`: pisublib.liberty.reader.read_library(path): the lark reader + meaning
- `liberty-parser`: liberty.parser.parse_liberty(text), liberty-parser 0.0.29
- `OpenSTA`: OpenSTA 3.1.0 read_liberty, one sta process per read, Tcl clock around read_liberty

| corner | MB | lark | read_library | liberty-parser | OpenSTA |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.72 | 0.475 | 0.495 | 1.038 | 0.094 |
| typ_1p50V_25C | 1.72 | 0.265 | 0.326 | 0.860 | 0.100 |
| slow_1p08V_125C | 1.72 | 0.399 | 0.451 | 0.842 | 0.059 |
| slow_1p35V_125C | 1.71 | 0.408 | 0.495 | 1.138 | 0.093 |
| fast_1p32V_m40C | 1.72 | 0.319 | 0.319 | 0.770 | 0.098 |
| fast_1p65V_m40C | 1.72 | 0.366 | 0.345 | 0.779 | 0.090 |
| total (6) |  | 2.233 | 2.431 | 5.427 | 0.533 |

- ratio liberty-parser/lark (totals): 2.43
- ratio lark/OpenSTA (totals): 4.19
- ratio liberty-parser/read_library (totals): 2.23
- ratio read_library/OpenSTA (totals): 4.56
- round trip of the lark reader (parse_file, write_text, parse_text, compare): kept on 6/6 corners
- goal (liberty-parser/lark >= 1.5 with the round trip kept): MET in this run (liberty-parser/lark = 2.43)

## scale's speed (run of 2026-12-18 18:11 UTC, supply 0.25 V, 7 cells)
- scale: 5.24 CPU s (median of 5; wall 5.24 s), reading its inputs included
- characterise at the same supply on the same grid: 2091 ngspice CPU s (12490 points; wall 266.5 s on 8 workers)
- characterise over scale: 398.7 (goal at least 1000)
- the node capacitances' fit on build/lib/sg13g2_pisublib_tt_0p30V_25C.lib, once: 93.5 CPU s

## The variability model's speed (bench/variability_speed.py on build)
100 samples at 168 points (every input arc at 0.30 and 0.25 V, two points each): ngspice 1630 CPU s (the study's sample runs), the model 7.90 CPU s (median of 3), 206 times; goal 1000 times (not met).

## Measured misses of this run (each stands on the unmet list)
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise: kit median of cell_rise 11.1 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output fall: kit median of cell_fall 12.3 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1 pin S output rise: kit median of cell_rise 14.4 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p20V_25C sg13g2_mux2_1 pin S output fall: kit median of cell_fall 16.6 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise: kit median of cell_rise 10.8 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output fall: kit median of cell_fall 12.9 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1 pin S output rise: kit median of cell_rise 10.8 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_tt_1p50V_25C sg13g2_mux2_1 pin S output fall: kit median of cell_fall 12.6 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1 pin S when (A0 * !A1) output rise: kit median of cell_rise 11.4 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1 pin S when (A0 * !A1) output fall: kit median of cell_fall 12.1 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1 pin S output rise: kit median of cell_rise 13.3 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_extracted_ff_1p32V_m40C sg13g2_mux2_1 pin S output fall: kit median of cell_fall 17.5 % against the kit's shipped table of the library's point (limit 10 %), left out of the written library
- sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (1.098e+05 ns, 199.6 fF): error 15.8 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.2 V)
- sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (7.051e+04 ns, 141.8 fF): error 9.7 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.22 V)
- sg13g2_pisublib_tt_0p23V_25C sg13g2_mux2_1 pin S when (A0 * !A1) output rise (input fall, state (A0 * !A1)) delay at (5.541e+04 ns, 119.3 fF): error 6.5 % (bound 5.0 %), scale: left out of every scaled library (leave-out check at 0.23 V)
- scale: sg13g2_inv_1 at 0.2 V: scaled load floor 83.7 fF against the direct 33.8 fF, 2.48 times (goal: at most 1.5 times)
- scale: sg13g2_nand2_1 at 0.2 V: scaled load floor 95.1 fF against the direct 36.9 fF, 2.58 times (goal: at most 1.5 times)
- scale: sg13g2_nor2_1 at 0.2 V: scaled load floor 73.6 fF against the direct 30.9 fF, 2.38 times (goal: at most 1.5 times)
- scale: sg13g2_a21oi_1 at 0.2 V: scaled load floor 78.5 fF against the direct 32.3 fF, 2.43 times (goal: at most 1.5 times)
- scale: sg13g2_xor2_1 at 0.2 V: scaled load floor 225 fF against the direct 72.1 fF, 3.12 times (goal: at most 1.5 times)
- scale: sg13g2_buf_8 at 0.2 V: scaled load floor 1.53e+03 fF against the direct 343 fF, 4.48 times (goal: at most 1.5 times)
- scale: sg13g2_inv_1 at 0.22 V: scaled load floor 55.3 fF against the direct 18.9 fF, 2.92 times (goal: at most 1.5 times)
- scale: sg13g2_nand2_1 at 0.22 V: scaled load floor 60.8 fF against the direct 27.1 fF, 2.24 times (goal: at most 1.5 times)
- scale: sg13g2_nor2_1 at 0.22 V: scaled load floor 48.7 fF against the direct 17.5 fF, 2.78 times (goal: at most 1.5 times)
- scale: sg13g2_a21oi_1 at 0.22 V: scaled load floor 51.9 fF against the direct 18.2 fF, 2.85 times (goal: at most 1.5 times)
- scale: sg13g2_mux2_1 at 0.22 V: scaled load floor 135 fF against the direct 46.9 fF, 2.88 times (goal: at most 1.5 times)
- scale: sg13g2_xor2_1 at 0.22 V: scaled load floor 186 fF against the direct 50.5 fF, 3.68 times (goal: at most 1.5 times)
- scale: sg13g2_buf_8 at 0.22 V: scaled load floor 1.19e+03 fF against the direct 129 fF, 9.22 times (goal: at most 1.5 times)
- scale: sg13g2_inv_1 at 0.25 V: scaled load floor 30.2 fF against the direct 10.4 fF, 2.91 times (goal: at most 1.5 times)
- scale: sg13g2_nand2_1 at 0.25 V: scaled load floor 31.2 fF against the direct 10.4 fF, 3.00 times (goal: at most 1.5 times)
- scale: sg13g2_nor2_1 at 0.25 V: scaled load floor 27.5 fF against the direct 8 fF, 3.43 times (goal: at most 1.5 times)
- scale: sg13g2_a21oi_1 at 0.25 V: scaled load floor 28.3 fF against the direct 8 fF, 3.54 times (goal: at most 1.5 times)
- scale: sg13g2_mux2_1 at 0.25 V: scaled load floor 281 fF against the direct 1 fF, 281.44 times (goal: at most 1.5 times)
- scale: sg13g2_xor2_1 at 0.25 V: scaled load floor 123 fF against the direct 7.88 fF, 15.58 times (goal: at most 1.5 times)
- scale: sg13g2_buf_8 at 0.25 V: scaled load floor 648 fF against the direct 1 fF, 648.22 times (goal: at most 1.5 times)
- scale: sg13g2_inv_1 at 0.28 V: scaled load floor 16.2 fF against the direct 4.76 fF, 3.40 times (goal: at most 1.5 times)
- scale: sg13g2_nand2_1 at 0.28 V: scaled load floor 16.2 fF against the direct 3.67 fF, 4.41 times (goal: at most 1.5 times)
- scale: sg13g2_nor2_1 at 0.28 V: scaled load floor 14.5 fF against the direct 3.67 fF, 3.95 times (goal: at most 1.5 times)
- scale: sg13g2_a21oi_1 at 0.28 V: scaled load floor 15 fF against the direct 3.67 fF, 4.10 times (goal: at most 1.5 times)
- scale: sg13g2_mux2_1 at 0.28 V: scaled load floor 73.6 fF against the direct 1 fF, 73.63 times (goal: at most 1.5 times)
- scale: sg13g2_xor2_1 at 0.28 V: scaled load floor 53.6 fF against the direct 1.79 fF, 29.86 times (goal: at most 1.5 times)
- scale: sg13g2_buf_8 at 0.28 V: scaled load floor 146 fF against the direct 1 fF, 146.49 times (goal: at most 1.5 times)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A output rise, input fall, delay at (8.05e-06 s, 1.145e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A output rise, input fall, delay at (9.555e-06 s, 1.698e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- unseen points (0p30V): sg13g2_pisublib_tt_0p30V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (9.555e-06 s, 1.145e-15 F): error 7.2 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- unseen points (0p30V_extracted): sg13g2_pisublib_extracted_tt_0p30V_25C sg13g2_inv_1 A output rise, input fall, delay at (9.239e-06 s, 1.241e-15 F): error 33.5 % (bound 5.0 %), below the declared min_capacitance (outside the declared domain)
- timed paths (every library): 1p20V_extracted: timed path when_chain at 1.2 V not run: u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0
- timed paths (every library): 1p50V_extracted: timed path when_chain at 1.5 V not run: u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0
- timed paths (every library): ff_1p32V_m40C_extracted: timed path when_chain at 1.32 V not run: u1 sg13g2_mux2_1 S has no timing group for A0=1 A1=0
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
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.708e-05 s, 3.667e-15 F): error 13.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.551e-05 s, 2.577e-15 F): error 11.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_inv_1 A output rise, input fall, delay at (3.811e-05 s, 1.698e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.829e-05 s, 5.572e-15 F): error 10.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.719e-05 s, 3.26e-15 F): error 14.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (3.331e-05 s, 2.728e-15 F): error 9.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (5.013e-05 s, 1.841e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (0.0001107 s, 8.003e-14 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.829e-05 s, 5.572e-15 F): error 9.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.719e-05 s, 3.26e-15 F): error 21.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (3.331e-05 s, 2.728e-15 F): error 11.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (5.013e-05 s, 1.841e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (0.0001107 s, 8.003e-14 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (2.551e-05 s, 1.241e-15 F): error 33.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (3.811e-05 s, 1.145e-15 F): error 6.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (4.677e-05 s, 1.984e-15 F): error 6.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (9.021e-05 s, 1.818e-14 F): error 14.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (0.0001071 s, 1.007e-14 F): error 7.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (1.402e-05 s, 2.426e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (1.708e-05 s, 1.984e-15 F): error 12.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (2.551e-05 s, 1.241e-15 F): error 10.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (3.811e-05 s, 1.145e-15 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (4.677e-05 s, 1.984e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (9.021e-05 s, 1.818e-14 F): error 34.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (0.0001071 s, 1.007e-14 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (1.829e-05 s, 2.577e-15 F): error 12.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (2.719e-05 s, 1.698e-15 F): error 18.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (3.331e-05 s, 1.338e-15 F): error 9.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (5.013e-05 s, 1.241e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (7.532e-05 s, 1.698e-15 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (8.713e-05 s, 2.728e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (0.0001034 s, 3.667e-15 F): error 5.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (0.0001107 s, 2.808e-14 F): error 68.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (1.829e-05 s, 2.577e-15 F): error 9.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (2.719e-05 s, 1.698e-15 F): error 38.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (3.331e-05 s, 1.338e-15 F): error 13.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (5.013e-05 s, 1.241e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (7.532e-05 s, 1.698e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (8.713e-05 s, 2.728e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (0.0001034 s, 3.667e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (0.0001107 s, 2.808e-14 F): error 50.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.829e-05 s, 2.577e-15 F): error 14.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.719e-05 s, 1.698e-15 F): error 11.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (3.331e-05 s, 1.338e-15 F): error 6.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (0.0001107 s, 2.808e-14 F): error 14.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (1.829e-05 s, 2.577e-15 F): error 9.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (2.719e-05 s, 1.698e-15 F): error 12.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (3.331e-05 s, 1.338e-15 F): error 6.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (0.0001107 s, 2.808e-14 F): error 7.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (2.719e-05 s, 1.698e-15 F): error 35.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (3.331e-05 s, 1.338e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (0.0001107 s, 2.808e-14 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (2.719e-05 s, 1.698e-15 F): error 35.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (3.331e-05 s, 1.338e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (0.0001107 s, 2.808e-14 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (4.677e-05 s, 6.213e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (7.053e-05 s, 3.463e-15 F): error 201.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (9.33e-05 s, 2.426e-15 F): error 15.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (0.0001034 s, 1.338e-15 F): error 10.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (0.0001107 s, 1.698e-15 F): error 9.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (7.053e-05 s, 3.463e-15 F): error 165.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (9.33e-05 s, 2.426e-15 F): error 15.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (0.0001034 s, 1.338e-15 F): error 10.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (0.0001107 s, 1.698e-15 F): error 9.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (3.811e-05 s, 8.909e-15 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (4.677e-05 s, 6.213e-15 F): error 10.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (7.053e-05 s, 3.463e-15 F): error 123.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (9.33e-05 s, 2.426e-15 F): error 18.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (0.0001034 s, 1.338e-15 F): error 13.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (0.0001107 s, 1.698e-15 F): error 12.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (7.053e-05 s, 5.572e-15 F): error 15.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (9.33e-05 s, 3.26e-15 F): error 7.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (0.0001034 s, 1.338e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (0.0001107 s, 2.426e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (4.677e-05 s, 1.122e-14 F): error 16.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (7.053e-05 s, 5.572e-15 F): error 8.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (9.33e-05 s, 3.26e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (0.0001034 s, 1.338e-15 F): error 5.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (0.0001107 s, 2.426e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (4.677e-05 s, 1.122e-14 F): error 10.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (7.053e-05 s, 5.572e-15 F): error 9.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (9.33e-05 s, 3.26e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (0.0001034 s, 1.338e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (0.0001107 s, 2.426e-15 F): error 5.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (4.677e-05 s, 1.122e-14 F): error 21.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (7.053e-05 s, 5.572e-15 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (9.33e-05 s, 3.26e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (0.0001107 s, 2.426e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_buf_8 A output fall, input fall, delay at (5.013e-05 s, 7.397e-14 F): error 8.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_buf_8 A output fall, input fall, delay at (7.532e-05 s, 1.243e-13 F): error 25.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_buf_8 A output fall, input fall, delay at (9.262e-05 s, 9.876e-15 F): error 10.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p20V_25C sg13g2_buf_8 A output fall, input fall, delay at (0.0001061 s, 2.246e-13 F): error 2350.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.136e-05 s, 2.577e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.689e-05 s, 1.698e-15 F): error 16.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.069e-05 s, 1.338e-15 F): error 7.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.061e-05 s, 3.667e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.585e-05 s, 2.577e-15 F): error 107.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.368e-05 s, 1.698e-15 F): error 9.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.905e-05 s, 1.338e-15 F): error 6.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (4.382e-05 s, 1.241e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.585e-05 s, 2.577e-15 F): error 24.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.368e-05 s, 1.698e-15 F): error 13.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.905e-05 s, 1.338e-15 F): error 8.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (4.382e-05 s, 1.241e-15 F): error 5.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (5.797e-05 s, 1.698e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (6.881e-05 s, 2.426e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (1.689e-05 s, 1.145e-15 F): error 9.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (2.069e-05 s, 1.984e-15 F): error 11.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (3.115e-05 s, 2.577e-15 F): error 24.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (4.679e-05 s, 3.26e-15 F): error 8.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (5.413e-05 s, 6.213e-15 F): error 17.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (6.653e-05 s, 3.463e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (6.425e-05 s, 1.122e-14 F): error 63.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (1.136e-05 s, 1.241e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (1.689e-05 s, 1.145e-15 F): error 72.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (2.069e-05 s, 1.984e-15 F): error 55.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (3.115e-05 s, 2.577e-15 F): error 8.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (4.679e-05 s, 3.26e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (5.413e-05 s, 6.213e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (6.425e-05 s, 1.122e-14 F): error 20.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (1.585e-05 s, 1.241e-15 F): error 22.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (2.368e-05 s, 1.145e-15 F): error 17.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (2.905e-05 s, 1.984e-15 F): error 15.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (4.382e-05 s, 2.577e-15 F): error 8.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (5.797e-05 s, 3.26e-15 F): error 7.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (5.605e-05 s, 1.818e-14 F): error 8.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (6.425e-05 s, 1.338e-15 F): error 5.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (6.881e-05 s, 4.932e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (6.653e-05 s, 1.007e-14 F): error 16.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (1.585e-05 s, 1.241e-15 F): error 12.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (2.368e-05 s, 1.145e-15 F): error 42.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (2.905e-05 s, 1.984e-15 F): error 26.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (4.382e-05 s, 2.577e-15 F): error 10.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (5.797e-05 s, 3.26e-15 F): error 8.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (5.605e-05 s, 1.818e-14 F): error 7.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (6.425e-05 s, 1.338e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (6.881e-05 s, 4.932e-15 F): error 8.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (6.653e-05 s, 1.007e-14 F): error 20.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.585e-05 s, 1.241e-15 F): error 2255.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.368e-05 s, 1.145e-15 F): error 8.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.905e-05 s, 1.984e-15 F): error 8.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (4.382e-05 s, 2.577e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (6.653e-05 s, 1.007e-14 F): error 8.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (1.585e-05 s, 1.241e-15 F): error 57.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (2.368e-05 s, 1.145e-15 F): error 8.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (2.905e-05 s, 1.984e-15 F): error 8.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (4.382e-05 s, 2.577e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (6.653e-05 s, 1.007e-14 F): error 9.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (2.368e-05 s, 1.145e-15 F): error 12.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (2.905e-05 s, 1.984e-15 F): error 9.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (6.653e-05 s, 1.007e-14 F): error 10.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (2.368e-05 s, 1.145e-15 F): error 12.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (2.905e-05 s, 1.984e-15 F): error 9.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (6.653e-05 s, 1.007e-14 F): error 10.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (4.679e-05 s, 2.426e-15 F): error 9.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (5.413e-05 s, 1.984e-15 F): error 26.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (6.653e-05 s, 1.241e-15 F): error 37.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (4.679e-05 s, 2.426e-15 F): error 9.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (5.413e-05 s, 1.984e-15 F): error 25.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (6.653e-05 s, 1.241e-15 F): error 38.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (3.115e-05 s, 3.463e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (4.679e-05 s, 2.426e-15 F): error 20.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (5.413e-05 s, 1.984e-15 F): error 58.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (6.653e-05 s, 1.241e-15 F): error 45.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (4.382e-05 s, 5.572e-15 F): error 14.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (5.797e-05 s, 3.26e-15 F): error 18.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (6.425e-05 s, 1.338e-15 F): error 10.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (6.881e-05 s, 2.426e-15 F): error 9.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (4.382e-05 s, 5.572e-15 F): error 27.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (5.797e-05 s, 3.26e-15 F): error 8.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (6.425e-05 s, 1.338e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (6.881e-05 s, 2.426e-15 F): error 6.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (4.382e-05 s, 5.572e-15 F): error 1147.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (5.797e-05 s, 3.26e-15 F): error 10.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (6.425e-05 s, 1.338e-15 F): error 7.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (6.881e-05 s, 2.426e-15 F): error 7.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (4.382e-05 s, 5.572e-15 F): error 18.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (5.797e-05 s, 3.26e-15 F): error 7.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (6.425e-05 s, 1.338e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (6.881e-05 s, 2.426e-15 F): error 6.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_buf_8 A output fall, input fall, delay at (6.593e-05 s, 4.804e-15 F): error 16.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p22V_25C sg13g2_buf_8 A output fall, input fall, delay at (6.174e-05 s, 7.397e-14 F): error 41.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.142e-05 s, 1.145e-15 F): error 18.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.402e-05 s, 1.984e-15 F): error 24.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.114e-05 s, 2.577e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_inv_1 A output rise, input fall, delay at (2.797e-05 s, 3.26e-15 F): error 5.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (8.149e-06 s, 1.698e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (9.984e-06 s, 1.338e-15 F): error 15.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.503e-05 s, 1.241e-15 F): error 13.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.258e-05 s, 1.698e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (2.612e-05 s, 2.728e-15 F): error 7.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (3.1e-05 s, 3.667e-15 F): error 7.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (9.984e-06 s, 1.338e-15 F): error 7.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.503e-05 s, 1.241e-15 F): error 45.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.258e-05 s, 1.698e-15 F): error 8.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (2.612e-05 s, 2.728e-15 F): error 10.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (3.21e-05 s, 1.241e-15 F): error 5.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (3.1e-05 s, 3.667e-15 F): error 8.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (2.114e-05 s, 3.463e-15 F): error 8.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (2.797e-05 s, 2.426e-15 F): error 18.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (3.1e-05 s, 1.338e-15 F): error 7.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (3.32e-05 s, 1.698e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (2.114e-05 s, 3.463e-15 F): error 30.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (2.797e-05 s, 2.426e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (1.503e-05 s, 2.577e-15 F): error 8.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (2.258e-05 s, 3.26e-15 F): error 63.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (2.612e-05 s, 6.213e-15 F): error 12.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (3.32e-05 s, 1.145e-15 F): error 7.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (3.21e-05 s, 3.463e-15 F): error 17.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (3.1e-05 s, 1.122e-14 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (1.503e-05 s, 2.577e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (2.258e-05 s, 3.26e-15 F): error 20.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (2.612e-05 s, 6.213e-15 F): error 9.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (3.32e-05 s, 1.145e-15 F): error 9.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (3.21e-05 s, 3.463e-15 F): error 29.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (3.1e-05 s, 1.122e-14 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.503e-05 s, 2.577e-15 F): error 7.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.258e-05 s, 3.26e-15 F): error 19.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (2.612e-05 s, 6.213e-15 F): error 7.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (3.21e-05 s, 3.463e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (1.503e-05 s, 2.577e-15 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (2.258e-05 s, 3.26e-15 F): error 28.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (3.21e-05 s, 3.463e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (2.797e-05 s, 3.26e-15 F): error 6.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (3.1e-05 s, 1.338e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A0 output fall, input fall (state (A1 * !S)), delay at (3.32e-05 s, 2.426e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (2.797e-05 s, 3.26e-15 F): error 5.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (3.1e-05 s, 1.338e-15 F): error 5.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 A1 output fall, input fall (state (A0 * S)), delay at (3.32e-05 s, 2.426e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (2.797e-05 s, 3.26e-15 F): error 7.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (3.1e-05 s, 1.338e-15 F): error 10.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_mux2_1 S when (!A0 * A1) output fall, input fall (state (!A0 * A1)), delay at (3.32e-05 s, 2.426e-15 F): error 10.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (2.612e-05 s, 1.984e-15 F): error 7.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when !B output fall, input fall (state !B), delay at (3.21e-05 s, 1.241e-15 F): error 24.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (1.503e-05 s, 3.463e-15 F): error 5.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (2.258e-05 s, 2.426e-15 F): error 64.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (2.612e-05 s, 1.984e-15 F): error 30.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (3.21e-05 s, 1.241e-15 F): error 10.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (2.258e-05 s, 2.426e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (2.612e-05 s, 1.984e-15 F): error 15.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when !A output fall, input fall (state !A), delay at (3.21e-05 s, 1.241e-15 F): error 46.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.503e-05 s, 3.463e-15 F): error 7.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (2.258e-05 s, 2.426e-15 F): error 63.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (2.612e-05 s, 1.984e-15 F): error 16.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (3.21e-05 s, 1.241e-15 F): error 8.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p25V_25C sg13g2_buf_8 A output fall, input fall, delay at (2.979e-05 s, 7.34e-15 F): error 7.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_inv_1 A output rise, input fall, delay at (1.526e-05 s, 3.463e-15 F): error 1305.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.579e-05 s, 1.145e-15 F): error 5.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 A output rise, input fall (state B), delay at (1.526e-05 s, 3.463e-15 F): error 28.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.579e-05 s, 1.145e-15 F): error 8.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nand2_1 B output rise, input fall (state A), delay at (1.526e-05 s, 3.463e-15 F): error 6.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (1.286e-05 s, 1.241e-15 F): error 11.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nor2_1 A output rise, input fall (state !B), delay at (1.579e-05 s, 1.145e-15 F): error 66.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_nor2_1 B output rise, input fall (state !A), delay at (1.286e-05 s, 1.241e-15 F): error 11.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (1.33e-05 s, 2.426e-15 F): error 10.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (1.474e-05 s, 1.338e-15 F): error 137.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 A1 output rise, input fall (state (A2 * !B1)), delay at (1.579e-05 s, 1.698e-15 F): error 122.8 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (1.33e-05 s, 2.426e-15 F): error 6.7 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (1.474e-05 s, 1.338e-15 F): error 17.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 A2 output rise, input fall (state (A1 * !B1)), delay at (1.579e-05 s, 1.698e-15 F): error 18.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.33e-05 s, 2.426e-15 F): error 7.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.474e-05 s, 1.338e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * !A2) output rise, input fall (state (!A1 * !A2)), delay at (1.579e-05 s, 1.698e-15 F): error 6.3 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (1.33e-05 s, 2.426e-15 F): error 5.1 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (1.474e-05 s, 1.338e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (!A1 * A2) output rise, input fall (state (!A1 * A2)), delay at (1.579e-05 s, 1.698e-15 F): error 6.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (1.474e-05 s, 1.338e-15 F): error 13.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 when (A1 * !A2) output rise, input fall (state (A1 * !A2)), delay at (1.579e-05 s, 1.698e-15 F): error 12.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (1.474e-05 s, 1.338e-15 F): error 13.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_a21oi_1 B1 output rise, input fall (state (A1 * !A2)), delay at (1.579e-05 s, 1.698e-15 F): error 12.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (1.005e-05 s, 1.241e-15 F): error 5.2 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (1.33e-05 s, 1.698e-15 F): error 9.6 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (1.474e-05 s, 1.338e-15 F): error 18.4 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 A when B output rise, input fall (state B), delay at (1.579e-05 s, 2.426e-15 F): error 11.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.005e-05 s, 1.241e-15 F): error 8.5 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.33e-05 s, 1.698e-15 F): error 19.0 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.474e-05 s, 1.338e-15 F): error 147.9 % (bound 5.0 %), below the declared min_capacitance
- scale: unseen supplies (0.2, 0.22, 0.25, 0.28 V): sg13g2_pisublib_tt_0p28V_25C sg13g2_xor2_1 B when A output rise, input fall (state A), delay at (1.579e-05 s, 2.426e-15 F): error 24.3 % (bound 5.0 %), below the declared min_capacitance
- timed paths (scaled) (0p25V): timed path adder_carry at 0.25 V not run: sg13g2_mux2_1 lacks S when (A0 * !A1) cell_rise, S when (A0 * !A1) rise_transition
- timed paths (scaled) (0p25V): timed path when_chain at 0.25 V not run: sg13g2_mux2_1 lacks S when (A0 * !A1) cell_rise, S when (A0 * !A1) rise_transition
