# Unmet figures

The one list of what the specification asks for and pisublib does not yet build or meet. CI prints
this file followed by the misses its own run measured (`pisublib unmet`). No release is cut while
it holds a row.

## Not built yet
- The kit median of the extracted netlists (10 %) is met on the written extracted libraries only
  because sg13g2_mux2_1's S arcs are left out of each of them (typical 1.20 and 1.50 V, fast 1.32 V;
  at slow 1.08 V too): their delay tables lie 10.8 to 17.5 % above the kit's shipped tables in the run of reports/spine.md (10.4 to 18 % at slow 1.08 V in the local build named below) (the plain netlist's
  lie within 4.2 %), each listed with its median in the measured list below. The cause is not
  located: the kit's tables sit nearer the plain netlist than the Magic extraction here.
- Resistance in the extracted netlists: not extracted (Magic 8.3's extresist output counts the
  capacitances twice; README, "Extracted netlists").
- The slow corner (cornerMOSlv mos_ss, 1.08 V, 125 C, extracted netlist) is left out of the written
  libraries: characterised so (`pisublib characterise --corner mos_ss --temperature 125 --supply 1.08
  --netlist-kind extracted`, on the plain 1.20 V library's grid; branch of issue 18 at commit 9d420b5,
  the local build of its integration), its leave-out check, unseen-points gate (worst 0.63 of the
  bound), entry types, OpenSTA, Yosys and kit median (worst table 7.7 %, sg13g2_mux2_1's S arcs left
  out) passed, but the timed paths missed the 10 % bound: chain rise -10.21 % and fall -10.55 %,
  adder_carry rise -11.30 % (OpenSTA below ngspice, as at 1.20 V where the plain library's paths lie
  near -9 to -10 %; issue 19's first part). It stays out until the timed paths pass there.
- Corners: the extracted netlist is characterised at the kit's typical 1.50 V and fast 1.32 V
  (mos_ff, -40 C) points; not built: the slow 1.08 V point (above), the shipped slow 1.35 V and fast 1.65 V
  points, the plain netlist at any corner but mos_tt 25 C, the sf and fs sections, and scale and the
  variability study at any corner but mos_tt 25 C (scale refuses a parameter file of another corner
  than its nominal library's). The extracted libraries at the shipped points take the plain 1.20 V
  library's refined grid rather than refining their own (`--grids-from`; to keep CI inside its
  hour); the unseen-points gate judges each. The extracted 0.30 V library refines its own.
- SPEF: pisublib writes none yet, so OpenSTA reads none; with no parasitic corners there are no
  corner-RC pairs to compare with the specification's values yet. No derate is set anywhere
  (no set_timing_derate, no ocv tables), so none is compared. What is compared with the shipped
  typical header, by tests/test_header_limits.py: thresholds, slew_derate_from_library, units,
  operating conditions (process, voltage, temperature), the delay template's index values and the
  pins' min_capacitance, max_capacitance and max_transition at 1.20 V; the timed paths' SDC
  (set_units, set_input_transition, set_load, set_case_analysis) is compared with the ngspice
  stimulus of the same path, by tests/test_timed_paths.py.
- Yosys maps with `abc -liberty` and ABC's default script only a library that holds a buffer cell
  and an inverter cell: without one that script ends on signal 11 (measured on Yosys 0.69), so
  such a library is refused by name and not mapped. Every library pisublib writes holds
  sg13g2_buf_8 and sg13g2_inv_1; a library a user cuts to fewer cells may not.
- Timed paths through a cell of which scale left an arc out are not run at scale's supply (each
  such path is listed below with the arcs it lacks); the chain of sg13g2_inv_1 and sg13g2_nand2_1
  is timed there.
- Timed paths at scale's other supplies are not run by any gate (the gate times the paths at the
  0.25 V sample only). A measuring run on the build of the branch of issue 16 (`timed_paths.run_timed_paths`
  on the scaled libraries at 0.20, 0.22 and 0.28 V, the paths whose cells they hold whole) found
  the 10 % bound missed at each: worst +72.4 % at 0.20 V, +56.2 % at 0.22 V and -10.4 % at 0.28 V
  (0.25 V: +9.7 %). The cause is not located yet.
- Timed paths within 5 % (issue 19's goal; the gate is the specification's 10 %): the report's
  timed-path rows give each path's error; at 1.20 V they lie near -9 % (adder_carry rise -9.81 %
  in the branch of issue 16's run). A branch that measures each path stage by stage and moves the
  input pin capacitance to the charge drawn until the driven cell's output crosses its threshold
  brought every path within 5 % in its own run, its definition chosen by that outcome; it has not
  landed.
- internal_power, leakage_power and the *_capacitance_range attributes: not characterised.
- Timing groups: the `when` groups follow the drive network read from the netlist, not a measured
  delay difference (the issue's words): sg13g2_mux2_1's data pins keep one unconditioned group,
  as the kit's file has them, written as the worst of their two states; the report gives how far
  the states differ in its run.
- Later releases: per-arc sigma tables, the thick-oxide devices and temperature scaling.

## Checks not run in full, with their reason
- scale's written form departs from the specification's words ("The tables it scales are our own
  plain NLDM runs at the nominal supply"; "It then feeds the worst-case stack current into
  tau = C*VDD/I, with one fitted K per arc class"): it solves each cell's own node equations in time,
  every transistor with its extracted current, the node capacitances fitted on the 0.30 V library
  this project characterised, because the specification's form (the nominal tables times the tau
  ratio, one K per class) misses the bound on most points of every class at the check's supplies;
  its figure per arc class and supply, with the measured reason, is in the report's scale section
  (the run of reports/spine.md). Its K per class is fitted on the 0.30 V library and reported, not
  written. The closed forms of Eqs. (11) and (16) are reported beside the node model's own stack node
  and ngspice's (the stack-node section), not used by the written form.
- scale's input pin capacitances are the 0.30 V reference's, not solved at the supply.
- scale's load floors miss the goal of at most 1.5 times the direct floor (the floor the leave-out
  check's ngspice probe finds where the delays at the largest input transition turn positive). A
  scaled floor is where the model's delay there reaches the time the input ramp takes to cross
  20 mV: the model's error at slow inputs is a shift of its switching point, a few tenths of a
  millivolt (the extracted currents' error), and near the zero-delay line that shift is all of the
  delay, so the 5 % bound cannot hold below such a margin (every leave-out miss of the measuring runs
  lay below it). In the run of reports/spine.md the single-stage cells' floors were about 2.4 to 4.4
  times the direct ones; sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8, whose direct delays at 0.25 V
  and above stay positive down to the first load or nearly, were up to hundreds of times theirs. Each
  floor and its ratio is in the report's scale section, and each one over the goal stands in the
  measured list below.
- The variability study's model: its speed goal of at least 1,000 times ngspice's CPU seconds on the
  same samples is a figure of `make bench` (the report's section on the variability model's speed
  gives the run's ratio). What it assumes rather than measures: the length dependence measured at
  one width a device type carries to the other widths, the two dependences add, and a draw changes
  only the channel current (the node capacitances stay the nominal fit's; the decks keep ad, as,
  pd and ps at the netlist's values too).
- scale's speed: the goal of at least 1,000 times characterise's CPU seconds at one supply is a
  figure of `make bench` (the report's "scale's speed" section gives the run's ratio).
- Device extractor. The fit box, Vgs 0.05-0.30 V, Vds 0.01-0.30 V, Vsb 0-0.10 V (magnitudes, 5 mV
  steps), reaches the stack nodes' |Vds| (Eqs. (11) and (16), 0.012-0.035 V) and the switching-point
  biases of scale at supplies of 0.20 to 0.30 V, not supplies above 0.30 V nor stack drains below
  0.01 V. In the extraction run whose files are in samples/extract/, 21 of the 65 device sets miss
  5 % at the leave-out check and are left out (mos_ss NMOS 5.23-5.52 %, mos_ff PMOS 8.57-8.82 % and
  NMOS L 0.117 um 5.03 %, mos_sf PMOS 5.79-6.12 %; for 19 of them no parameter set of the paper's
  fixed Eqs. (2) and (7) keeps every box point within 5 %), and the 44 written pass the gate (worst
  4.84 %). With the gate up to 0.35 V the fixed form missed 5 % at the fast corners in a trial
  run of this machine (the form bends as the gate nears threshold). Every device set whose
  fit misses the bound at the leave-out check's points is left out of its parameter file and stands
  on the measured list that `pisublib unmet` prints ("device playback"); no class figure wider than
  5 % is declared. The length variant L 0.117 um (0.9 x 0.13 um) lies below the range that the kit's
  cornerMOSlv.lib states for its model (L = 0.13-10 um); its parameters are fitted on the model card
  extrapolated.
- Index grids. The specification asks that the written grids match the shipped header's. Each
  written template (one a family: the cells on the shipped TIMING_DELAY_7x7ds1 loads, and
  sg13g2_buf_8 on its own shipped load index up to 2.4 pF) holds every index value of its family's
  shipped grid exactly (at 0.30 V its input transitions times the stated factor) and inserted values
  besides: on the shipped
  grid alone, bilinear interpolation misses the specification's 5 % bound between the nodes (the
  report gives round 1's measured worst for each supply), so the tables could not meet the
  unseen-points bound on that grid.
- Below a declared load floor. At 0.30 V every cell's output carries min_capacitance at the smallest
  load from which its delays at the largest input transition are all positive (the run of
  reports/spine.md gives each cell's); below it the delays change sign and no table meets the relative bound.
  The unseen-points gate covers loads from the floor up; the points below it are run, compared and
  reported, and each miss stands on the measured list that `pisublib unmet` prints after this file
  ("below the declared min_capacitance"). OpenSTA's `report_check_types -min_capacitance` flags a
  load below the floor.
- Magic and netgen runs are bounded by a time guard only (600 s, a failure when reached): neither
  tool offers a count limit on extraction or comparison.
- The written libraries' max_transition, max_capacitance, min_capacitance and area are not compared
  with an independent simulation: the limits are the grid's ends (and the measured floor), the area
  is the kit LEF's.
- The project's lint on the kit's own SRAM and IO libraries: it reports problems in the shipped
  files themselves (tables whose own index sizes differ from their template's, a combinational
  timing group without timing_sense). Subset and merge outputs of those libraries are round-tripped
  exactly and read by OpenSTA without a word, but are not linted clean; outputs made from the
  stdcell corners and from the project's libraries are.
- There is no kit median at 0.30 V: the kit ships no library below 1.08 V.
