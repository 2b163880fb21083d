# pisublib

A Python toolkit for a timing-models course on IHP's open SG13G2 kit (ihp-sg13g2 under
`$PDK_ROOT`). It characterises standard cells with ngspice, writes Liberty that OpenSTA and Yosys
read, and checks every written figure against direct transistor-level runs and against the kit's
shipped tables. What the specification asks for and is not built yet stands in `UNMET.md`.

Built today: sg13g2_inv_1 and sg13g2_nand2_1, cornerMOSlv mos_tt at 25 C, at the nominal 1.20 V and
at 0.30 V (below threshold), with cell_rise, cell_fall, rise_transition, fall_transition, pin
capacitances, function strings, timing_sense and operating_conditions.

## The two commands

On a fresh machine with the kit and the EDA tools (ngspice, OpenSTA `sta`, Yosys, Magic, netgen)
on PATH and `PDK_ROOT` set:

```sh
make          # set up, characterise both cells at both supplies, write the libraries, run the checks, print the report
make test     # set up, write the libraries if needed, run every gate, then the test suite
```

`make` writes the libraries split by cell under `build/lib/<library>/` (a header, one file a
cell, a footer) and merges them with `cat` into `build/lib/<library>.lib`; the report goes to
`build/reports/spine.md`. `.ci/run` runs `make test` and prints the unmet list
(`.venv/bin/python -m pisublib.cli unmet`).

## How a library is made
kit views (netlist, shipped header, LEF) -> DC truth-table run (function check) -> arcs from the
function (side inputs non-controlling) -> one ngspice process per arc and input edge, all 49 grid
points in it (deck template `arc_sweep.sp.j2`, waveforms written with `wrdata` and measured in
Python) -> tables -> Liberty (lark reader, jinja2 writer) -> a direct-run check at off-grid points
(deck `check_point.sp.j2`, measured by ngspice `.meas`) -> arcs that miss are left out -> split
files -> checks.

Every ngspice run sets `PDK=ihp-sg13g2`, has the kit's `.spiceinit` beside its deck, loads
`cornerMOSlv.lib` with the corner's section, and runs one thread.

Thresholds, slew derate, units and the delay template's grids are read from the shipped
`sg13g2_stdcell_typ_1p20V_25C` header. At 0.30 V the load index stays and the input-transition
index is the shipped one times one factor, derived from a measured run of sg13g2_inv_1 and written
into the library's comment and the report.

Yosys maps the 4-bit adder with `abc -genlib` from a genlib written from the library's own
functions (ABC refuses a Liberty file of fewer than three cell classes); the mapped netlist is
proved equal to the RTL twice, with the Liberty functions and with the kit's Verilog models.

## Packages
Python 3.11 with lark (the Liberty grammar), jinja2 (deck, Tcl, Yosys and Liberty templates),
numpy, and pytest for the tests; `make setup` installs them into `.venv` from PyPI.

## Layout
`src/pisublib/`: `kit/` (the kit's views), `decks/` (deck templates), `sim/` (ngspice runner),
`characterize/` (arcs, sweeps, measurement, tables), `liberty/` (grammar, reader, builder, writer,
lint, compare), `verify/` (gates: unseen points, kit median, layout, OpenSTA, Yosys, timed paths),
`flow.py` (the main job), `cli.py`. Tests in `tests/`, test inputs the project writes in
`tests/cases/`, files taken from elsewhere in `tests/fixtures/`. Small Liberty samples in
`samples/`, the short report in `reports/`.
