# Unmet figures

The one list of what the specification asks for and pisublib does not yet build or meet. CI prints
this file followed by the misses its own run measured (`pisublib unmet`). No release is cut while
it holds a row.

## Not built yet
- Cells sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8: not characterised.
  Only sg13g2_inv_1 and sg13g2_nand2_1 are. Non-unate arcs (mux2 select, xor2), which the arc
  derivation rejects today, are not built.
- Device extractor: ngspice Id-Vg and Id-Vd sweeps of sg13_lv_nmos and sg13_lv_pmos and the fit of
  I0, slope factor m, Vth0, DIBL coefficient eta and body coefficient gamma: not built.
- scale command: series-NMOS node Vx, the PMOS-stack node, tau = C*VDD/I with one fitted K per arc
  class, and the gate "scaled tables meet the direct-run bound at supplies the fit never saw": not built.
- Vx closed form reported against the simulated stack node: not built.
- subset, merge and edit commands on libraries: not built (the split write and make's merge of the
  split files are built).
- The two deliberate-bug patches (NMOS and PMOS parameter sets swapped inside scale; merge keeping
  the first file's operating voltage while taking the second file's tables): not built, since scale
  and merge are not.
- Variability study (Vth, L, W Gaussian, 3 sigma = 10 %, seeded, 100 decks; model mean and
  sigma/mu against ngspice Monte Carlo as histograms; model sigma within 30 % of ngspice sigma per
  arc): not built.
- Kit median for extracted netlists (10 %): not built; only plain netlists are characterised
  (their gate, 25 %, runs).
- Corners other than cornerMOSlv mos_tt at 25 C: not characterised.
- SPEF: pisublib writes none yet, so OpenSTA reads none; with no parasitic corners there are no
  corner-RC pairs to compare with the specification's values yet (SDC, derates and limits are compared).
- Yosys maps with `abc -genlib` (a genlib written from the library's own functions and areas) and
  not with `abc -liberty`: ABC refuses a Liberty file of fewer than three cell classes ("Library
  with only 2 cell classes cannot be used"), and the spine has two cells.
- internal_power, leakage_power and the *_capacitance_range attributes: not characterised.
- Later releases: per-arc sigma tables, the thick-oxide devices and temperature scaling.

## Checks not run in full, with their reason
- Unseen points in the shipped template's first load interval (1 fF to 23.4 fF): the direct runs
  at two positions in that interval are made and reported, but are not part of the gate's
  verdict, and the arcs are not left out of the written library. Bilinear interpolation of a
  sampled table on this grid misses the specification's 5 % bound there for every arc at both
  supplies (delay is concave in load at slow inputs), so leaving the arcs out would leave no
  timing arc at all. Each such miss is listed below by library, cell, pin, edge and point with
  its error; the committed report (reports/spine.md) lists those of its run. The gate runs on
  the other eight positions, which include the last interval of both axes. At the grid nodes the
  same direct-run decks agree with the tables within about 0.01 %, so these misses are the grid's
  interpolation, not the characterisation.
