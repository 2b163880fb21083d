# pisublib spine report: sg13g2_inv_1 and sg13g2_nand2_1, cornerMOSlv mos_tt, 25 C

Made by `make` on 2026-12-17 at commit e68c0a3; every figure below comes from that run's
ngspice, OpenSTA, Yosys, Magic and netgen runs. Plain (not extracted) kit netlists.

## Gates
| gate | subject | verdict | summary |
|---|---|---|---|
| lint | 1p20V | PASS | no problems |
| unseen points | 1p20V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.5159 at sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 A input fall delay at (1.885e-09 s, 3.12e-14 F) |
| entry types | 1p20V | PASS | entry types (30% on capacitances): PASS, worst 0.1098 at sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/B rise_capacitance rise (written 3.6978e-15, measured 3.5799e-15, error 3.3%) |
| OpenSTA reads Liberty and SDF | 1p20V | PASS | read, linked, reported 2 paths, wrote and read back chain.sdf with no warning or error |
| Yosys maps the adder, proved equal to the RTL | 1p20V | PASS | 20 sg13g2_inv_1, 28 sg13g2_nand2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| lint | 0p30V | PASS | no problems |
| unseen points | 0p30V | PASS | unseen points (5 % or 2 ps): PASS, worst 0.8184 at sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A input fall transition at (5.412e-07 s, 3.12e-14 F) |
| entry types | 0p30V | PASS | entry types (30% on capacitances): PASS, worst 0.1303 at sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/A fall_capacitance fall (written 3.1822e-15, measured 3.0625e-15, error 3.9%) |
| OpenSTA reads Liberty and SDF | 0p30V | PASS | read, linked, reported 2 paths, wrote and read back chain.sdf with no warning or error |
| Yosys maps the adder, proved equal to the RTL | 0p30V | PASS | 20 sg13g2_inv_1, 28 sg13g2_nand2_1; liberty: proved (no counterexample); kit Verilog: proved (no counterexample) |
| timed paths | both supplies | PASS | worst 5.18 % at ('chain', '0p30V', 'rise') |
| kit median | 1p20V | PASS | kit median (plain netlists, 25 %): PASS, worst 0.04274 at cell_fall |
| layout vs netlist | kit GDS | PASS | 2 cells match |

## Input-transition index below threshold
- sg13g2_pisublib_tt_1p20V_25C: the shipped TIMING_DELAY_7x7ds1 grid, unscaled.
- sg13g2_pisublib_tt_0p30V_25C: input-transition index = shipped index x 4000: the greater ratio of sg13g2_inv_1 output transitions at 0.3 V and 1.2 V driving 0.3 pF from a 0.0186 ns input (fall 3539.66 ns at 0.3 V, rise 1435.39 ns at 0.3 V, fall 0.895306 ns at 1.2 V, rise 1.20559 ns at 1.2 V), rounded up to two significant digits.

## Kit median (1.20 V against the shipped typical corner, all 49 points of every table)
- cell_rise: median error 3.8 % (limit 25 %)
- cell_fall: median error 4.3 % (limit 25 %)
- rise_transition: median error 4.1 % (limit 25 %)
- fall_transition: median error 4.1 % (limit 25 %)

## Unseen points
- 1p20V: 96 gated comparisons, worst error 2.58 % (0.52 of the bound, at sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 A input fall delay at (1.885e-09 s, 3.12e-14 F)); first load interval: 18 of 24 comparisons miss, worst 14.1 % (listed on the unmet list, not gated). At 48 grid nodes the same decks agree with the table within 0.012 % (0.0255 ps at most), so the off-grid errors are the grid's bilinear interpolation.
- 0p30V: 96 gated comparisons, worst error 4.09 % (0.82 of the bound, at sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 A input fall transition at (5.412e-07 s, 3.12e-14 F)); first load interval: 19 of 24 comparisons miss, worst 26.2 % (listed on the unmet list, not gated). At 48 grid nodes the same decks agree with the table within 0.011 % (91.2 ps at most), so the off-grid errors are the grid's bilinear interpolation.

## Pin capacitance (written, from the transient sweeps' input charge)
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1/A: rise 3.751 fF, fall 3.752 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/A: rise 3.752 fF, fall 3.752 fF
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1/B: rise 3.698 fF, fall 3.622 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1/A: rise 3.18 fF, fall 3.183 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/A: rise 3.185 fF, fall 3.182 fF
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1/B: rise 3.101 fF, fall 3.052 fF

## Timed paths
Arrival at the output, OpenSTA against ngspice on the same netlist, stimulus and load; limit 10 %; error = (OpenSTA - ngspice) / ngspice.

| path | supply | input edge | output edge | OpenSTA (s) | ngspice (s) | error |
|---|---|---|---|---|---|---|
| chain | 1p20V | rise | fall | 2.3885e-10 | 2.4756e-10 | -3.52 % |
| chain | 1p20V | fall | rise | 3.0143e-10 | 3.0487e-10 | -1.13 % |
| adder_carry | 1p20V | rise | rise | 5.2382e-10 | 5.3351e-10 | -1.82 % |
| adder_carry | 1p20V | fall | fall | 5.2822e-10 | 5.3443e-10 | -1.16 % |
| chain | 0p30V | rise | fall | 1.1849e-06 | 1.2496e-06 | -5.18 % |
| chain | 0p30V | fall | rise | 1.3132e-06 | 1.3429e-06 | -2.21 % |
| adder_carry | 0p30V | rise | rise | 2.4247e-06 | 2.4951e-06 | -2.82 % |
| adder_carry | 0p30V | fall | fall | 2.158e-06 | 2.1996e-06 | -1.89 % |

## Measured misses of this run (each stands on the unmet list)
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input rise (output fall) delay at (7541 ns, 12.2 fF): error 10.9 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input rise (output fall) transition at (230.4 ns, 12.2 fF): error 10.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input rise (output fall) transition at (7541 ns, 12.2 fF): error 12.7 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input fall (output rise) delay at (230.4 ns, 12.2 fF): error 10.6 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input fall (output rise) delay at (7541 ns, 12.2 fF): error 26.2 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input fall (output rise) transition at (230.4 ns, 12.2 fF): error 19.7 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_inv_1 pin A input fall (output rise) transition at (7541 ns, 12.2 fF): error 12.9 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin A input rise (output fall) delay at (7541 ns, 12.2 fF): error 9.0 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin A input rise (output fall) transition at (7541 ns, 12.2 fF): error 10.1 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin A input fall (output rise) delay at (230.4 ns, 12.2 fF): error 8.5 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin A input fall (output rise) delay at (7541 ns, 12.2 fF): error 23.1 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin A input fall (output rise) transition at (230.4 ns, 12.2 fF): error 19.9 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin A input fall (output rise) transition at (7541 ns, 12.2 fF): error 11.1 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin B input rise (output fall) delay at (7541 ns, 12.2 fF): error 8.8 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin B input rise (output fall) transition at (7541 ns, 12.2 fF): error 10.2 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin B input fall (output rise) delay at (230.4 ns, 12.2 fF): error 7.0 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin B input fall (output rise) delay at (7541 ns, 12.2 fF): error 20.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin B input fall (output rise) transition at (230.4 ns, 12.2 fF): error 17.9 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_0p30V_25C sg13g2_nand2_1 pin B input fall (output rise) transition at (7541 ns, 12.2 fF): error 11.4 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input rise (output fall) delay at (0.0576 ns, 12.2 fF): error 6.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input rise (output fall) delay at (1.885 ns, 12.2 fF): error 13.1 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input rise (output fall) transition at (0.0576 ns, 12.2 fF): error 8.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input rise (output fall) transition at (1.885 ns, 12.2 fF): error 10.2 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input fall (output rise) delay at (0.0576 ns, 12.2 fF): error 5.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input fall (output rise) delay at (1.885 ns, 12.2 fF): error 14.1 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input fall (output rise) transition at (0.0576 ns, 12.2 fF): error 7.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_inv_1 pin A input fall (output rise) transition at (1.885 ns, 12.2 fF): error 9.9 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin A input rise (output fall) delay at (1.885 ns, 12.2 fF): error 10.3 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin A input rise (output fall) transition at (1.885 ns, 12.2 fF): error 8.7 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin A input fall (output rise) delay at (1.885 ns, 12.2 fF): error 13.2 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin A input fall (output rise) transition at (0.0576 ns, 12.2 fF): error 7.1 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin A input fall (output rise) transition at (1.885 ns, 12.2 fF): error 8.7 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin B input rise (output fall) delay at (1.885 ns, 12.2 fF): error 10.2 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin B input rise (output fall) transition at (1.885 ns, 12.2 fF): error 7.4 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin B input fall (output rise) delay at (1.885 ns, 12.2 fF): error 10.2 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin B input fall (output rise) transition at (0.0576 ns, 12.2 fF): error 5.7 % (bound 5.0 %), first load interval, listed and not gated
- sg13g2_pisublib_tt_1p20V_25C sg13g2_nand2_1 pin B input fall (output rise) transition at (1.885 ns, 12.2 fF): error 9.1 % (bound 5.0 %), first load interval, listed and not gated
