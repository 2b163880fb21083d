# pisublib

A Python toolkit for a timing-models course on IHP's open SG13G2 kit (ihp-sg13g2 under
`$PDK_ROOT`). It characterises standard cells with ngspice, writes Liberty that OpenSTA and Yosys
read, and checks its delay and transition tables against direct transistor-level runs and (at each
of the kit's shipped points it is made at) against the kit's shipped tables of that point, its pin capacitances against runs of their own, and its
timing senses and functions against DC runs. Not compared with an independent simulation:
max_transition, max_capacitance, min_capacitance (the grid's ends and the measured load floor) and
area (the kit LEF's). What the specification asks for and is not built yet stands in `UNMET.md`.

Built today: the specification's cell set, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_a21oi_1,
sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8, with sg13g2_inv_1 beside them, from the kit's plain
netlist at cornerMOSlv mos_tt and 25 C, at the nominal 1.20 V and at 0.30 V (below threshold), and
from the netlist Magic extracts from the kit's layout with its parasitic capacitances at the same two
supplies and at two more of the kit's shipped points (typical 1.50 V at 25 C, fast mos_ff 1.32 V at
-40 C; the slow 1.08 V library is left out, `UNMET.md`), with cell_rise, cell_fall,
rise_transition, fall_transition, pin capacitances, function strings, timing_sense (positive_unate,
negative_unate and non_unate), `when`-conditioned timing groups as the kit's file groups them,
min_capacitance and operating_conditions; the same cells rebuilt by `scale` at 0.20, 0.22, 0.25 and
0.28 V, less the arcs its leave-out check leaves out (each on the unmet list with its error); and the
variability study: 100 seeded draws of Vth, L and W of every transistor, ngspice against the node
model's mean and sigma/mu of every input arc at 0.30 and 0.25 V.

## The two commands

On a fresh machine with the kit and the EDA tools (ngspice, OpenSTA `sta`, Yosys, Magic, netgen)
on PATH and `PDK_ROOT` set:

```sh
make          # set up, extract the cells' netlists from the layout, characterise them (plain: 1.20 and 0.30 V; extracted: the same and two more corners), extract the devices, scale, the variability study, write the libraries, run the checks, print the report
make test     # set up, write the libraries if needed, run every gate, then the test suite
```

`make` writes the libraries split by cell under `build/lib/<library>/` (a header, one file a
cell, a footer) and merges them with `cat` into `build/lib/<library>.lib`; the report goes to
`build/reports/spine.md`. `.ci/run` runs `make test` and prints the unmet list
(`.venv/bin/python -m pisublib.cli unmet`).

The long steps (characterise, extract, extract-netlists, scale-check, scale, variability, check) say on stderr what
they start and draw a tqdm bar of each pool of runs: what is done of its total (swept points,
direct runs, corners, checks), the time elapsed and tqdm's estimate of the time left. On a terminal
the bar redraws once a second; in a log it writes a line every 30 s and nothing for a pool that ends
sooner, so CI logs stay short. `--quiet` on any of these commands turns bars and step lines off.

## Liberty commands

Three commands work on any Liberty file (or folder of split files): the kit's six stdcell
corners, its IO and SRAM libraries, and the project's own. Each writes its result split by cell
into `--out DIR` (a header, one file a cell, a footer), through a temporary folder so that a
failed command writes nothing; `make DIR.lib` joins any such folder into one file. `--help` on
each says what it does.

```sh
L=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
.venv/bin/pisublib subset $L --cells sg13g2_nand2_1 sg13g2_inv_1 --out build/two && make build/two.lib
.venv/bin/pisublib merge build/two build/lib/sg13g2_pisublib_tt_1p20V_25C.lib --out build/merged
.venv/bin/pisublib edit build/two.lib --set 'cell(sg13g2_inv_1)/area=6.0' \
    --delete 'cell(sg13g2_inv_1)/pin(A)/max_transition' --rename-library mine --out build/mine
```

subset keeps the header whole (every template stays, also those only dropped cells use) and the
named cells in library order. merge compares every pair of its input files and refuses libraries
whose operating conditions, default_operating_conditions, nom_voltage/process/temperature, units,
thresholds, slew derate, voltage_map, or templates and bus types of one name differ (or that one
file holds and the other lacks, templates and bus types aside), naming the item, both files and
both values; a cell in more than one file is taken from the later one (said on stderr). edit applies `--set PATH=VALUE`, `--delete
PATH`, `--rename-library NAME` and `--rename-cell OLD=NEW` in command-line order; PATH is the form
the compare module prints (`cell(X)/pin(Y)/timing()#2/cell_rise/values`). Each is proved by round
trip on each of the six shipped corners in `tests/test_liberty_commands.py` (subset and merge also
on SRAM libraries, subset on the IO library, all three on the project's own libraries), and
OpenSTA reads each library a command gives back there. The reader is lark, as the specification names it: a
LALR parser of the package's grammar `liberty/liberty.lark`, built once a process, fed by a custom
lexer (one compiled regular expression, a simple attribute's bare value taken right after ':') and
reduced by an inline transformer into the neutral tree; text it cannot read is an error naming file,
line and column. Its exact round trip with the writer runs on every Liberty file under the kit's
`libs.ref`, listed at test time, and the tree is held against the raw text as the test's own regular
expressions count it: groups, simple attributes, complex attributes by name, every table number and
every quoted string (`tests/test_liberty_roundtrip.py`, with two planted reader faults it must catch).
`make bench` times lark, the project's reader, against liberty-parser 0.0.29 (an optional benchmark
dependency, installed by that target) and OpenSTA on the six shipped corners (goal: liberty-parser's
time at least 1.5 times lark's with the round trip kept, a figure rather than a pass/fail), and
`scale` for the whole library at 0.25 V against `characterise` at the same supply on the same grid
(bench/scale_speed.py); `make samples` puts its
figures, with the run that made them, in `reports/spine.md`.

## Device extractor

```sh
.venv/bin/pisublib extract --corner mos_tt mos_ss mos_ff mos_sf mos_fs --out build/extract
```

runs, in one ngspice session a corner, Id-Vg sweeps (Vgs and Vds by 5 mV, five source-body
biases), Id-Vd sweeps and a threshold sweep of every sg13_lv_nmos and sg13_lv_pmos size that the
specification's six cells use (read from the kit netlist) and of L at 0.9 and 1.1 times 0.13 um; it
sets Vth0 by maximum-transconductance extrapolation at |Vds| = 50 mV, fits I0, m, eta and gamma of
the sub-threshold current (the reference paper on sub-threshold delay variability of NMOS and PMOS
stacks, section 2.1, Eqs. (2) and (7)) by least squares on log current, bounded so that every fit
point lies within 4.5 % (or within the least worst error the form reaches, when that is more),
inside the box Vgs 0.05-0.30 V, Vds 0.01-0.30 V, Vsb 0-0.10 V (magnitudes). The box holds the biases
at which scale evaluates the model at supplies of 0.20-0.30 V: a device on, the two-high stacks'
nodes (Eqs. (11) and (16), |Vds| 0.012-0.035 V) and the cells' switching points (|Vgs| from 0.06 V,
|Vds| down to 0.01 V inside a stack). It writes one parameter file a corner
(`subthreshold_<corner>_25C.json`: the parameters of every written device set, the box, the
criterion, the fit and playback figures, the sets left out). `make` runs it for all five corners;
`make samples` copies the files to `samples/extract/`. A set whose fit misses 5 % at the leave-out
check's points is left out and listed (in the run whose files are in `samples/extract/`, 21 of the
65 sets: the NMOS at mos_ss, the PMOS at mos_ff and mos_sf and one NMOS length variant at mos_ff;
44 are written, gate worst 4.84 %); the gate (`pisublib check`, "device playback") plays every
written set back at other bias points the fit never saw. The checks also compare each parameter with
a deck of their own (m from the swing, eta and gamma from gate-voltage shifts, Vth0 by the tangent at
the greatest transconductance computed by code and on a sweep of their own, I0 from the current at a
bias no other sweep holds with the check's own m, eta and Vth0), check the corners' order, and report
the stack-node closed forms (Eqs. (11) and (16)) against the simulated nand2 and nor2 stack nodes
(reported, not gated). The playback, the parameter checks and the corner order fail when a parameter
file neither writes nor leaves out, by name, a device set the extractor characterises. Each dc
analysis of the extractor and its checks stops after the runs' point count limit (a run that reaches
it fails), and the decks state ngspice's Newton iteration counts a point.

## Extracted netlists

```sh
make extracted-netlists     # or: .venv/bin/pisublib extract-netlists --out build/extracted --jobs 2
```

Magic (the kit's magicrc, extraction style `ngspice()`: the nominal capacitances of the kit's tech
file) extracts each characterised cell from the kit's standard-cell GDS: its transistors as the kit's
sg13_lv_nmos and sg13_lv_pmos with w, l and Magic's diffusion areas and perimeters, one device a
finger, and its parasitic capacitances, to substrate and between nets, lumped on each net
(`ext2spice cthresh 0`, flat; the settings are in `layout/magic.py` and in the record). Resistance
is not extracted: Magic 8.3's `extresist` runs on these cells, but ext2spice's `extresist on` output
keeps each net's lumped capacitance and adds its resistor nodes' capacitances on top, so its
capacitances would be counted twice. Each cell then passes the layout check against the kit
netlist's subcircuit of the same name or is left out: the same ports, the same devices (fingers
merged; model, gate, bulk, the source/drain pair by port name, w and l within one part in a million)
and netgen's match under the kit's set-up. The cells that pass go into
`build/extracted/sg13g2_stdcell_extracted.spice`, each with the kit's name and port order, so that
`pisublib characterise --netlist` can take it in place of the kit's netlist; nothing under `build/`
is committed. `build/extracted/extracted.json` holds, per cell, the verdict, the capacitance on each
port net (every capacitor on it summed, F, and split by the net at its other end), the element counts
and Magic's version and settings. A cell that fails makes the command exit 1, naming it. The test
suite checks the record's totals against an ngspice run of the capacitors alone (each net stepped by
1 V, every other net held, the charge it draws) within one part in a million. `make` characterises
the extracted libraries from this netlist (`pisublib characterise --netlist-kind extracted --netlist
build/extracted/sg13g2_stdcell_extracted.spice`), and every check of a written library runs on them,
each in the netlist that made it.

## scale

```sh
.venv/bin/pisublib scale build/lib/sg13g2_pisublib_tt_1p20V_25C.lib \
    --params build/extract/subthreshold_mos_tt_25C.json \
    --references build/lib/sg13g2_pisublib_tt_0p30V_25C.lib --supply 0.25 --out build/scaled
make build/scaled/sg13g2_pisublib_tt_0p25V_25C.lib
```

rebuilds delay and transition tables at a supply below threshold from the cells' own node
equations (`src/pisublib/models/node_model.py`, `node_circuit.py`): every transistor of the kit
netlist's cell with the sub-threshold current of the extracted parameter set of its size (a
reverse Vds exchanges source and drain), the output, the stack nodes and a two-stage cell's inner
nodes each with its charge, the arc's pin an ideal linear ramp as the characterisation drives it
and the side inputs at the arc state's levels; the nodes' capacitances come from the netlist's
geometry (diffusion area, gate area, gate overlap) times a few coefficients per cell and input pin,
fitted by least squares on the log of the delay and transition tables of one library this project
characterised below threshold, the reference (`models/node_fit.py`; `make` fits them on the 0.30 V
library and writes `build/scale/node_fit.json`, which `--fit` reads back). The equations are
integrated by a linearly implicit Rosenbrock method (Rodas3), every (input transition, load) point of
a cell's arcs in one batch of numpy arrays, each point with its own steps, limits by count. Delay and
transition are measured on the solved waveform as the characterisation measures ngspice's.

Each timing group of the reference's cells is read by its states (as the checks read it): a group
over its own states (a `when` group, the only state of its pin, or mux2 A0 over A1) is at each
point the greatest of its states' solved tables; a group whose states each have a `when` group of
their own (xor2's and mux2 S's non_unate groups, a21oi B1's unconditioned one) is at each point the
greatest of those groups, as characterisation writes it. Each family's template is the reference's
grid of it, its input transitions times the model's tau ratio of sg13g2_inv_1 (the specification's
tau = C VDD / I of the arc's class); min_capacitance on each output is where the model's delays
change sign, with the margin the model's error there needs (decided from the model with no run at
the supply): the least load, on the load index and then on a geometric subdivision of the interval
below the first load that qualifies, from which every delay of the cell at the largest input
transition is at least the time its input ramp takes to cross 20 mV (`FLOOR_MARGIN`: the model's
error at slow inputs is a shift of its switching point, and near the zero-delay line that shift is
all of the delay), inserted into its family's load index. The report puts each scaled floor beside
the direct floor an ngspice probe finds at the supply (the leave-out check's). Input pin capacitances are the reference's. scale refuses a library this project did not
write (the kit's shipped files among them), a parameter file of another corner, a missing or garbled
fit record, and a supply outside its domain (the extractor's box in |Vgs|, up to 1 mV below the
least Vth0 of the sets the cells use); nothing is written then.

The specification's form (the 1.20 V tables and their input-transition index times K tau(V) /
tau(1.20 V), tau = C VDD / I of the arc's class with the stack nodes of Eqs. (11) and (16), one K per
arc class fitted on the reference) is measured at the leave-out check's direct runs and reported per
arc class and supply, not written: it misses the bound on most points of every class (the report's
scale section). The stack-node section of the report gives the node model's stack node beside
Eqs. (11) and (16) and ngspice.

`make` runs scale's leave-out check (`pisublib scale-check`: the capacitance fit, candidates at eight
supplies from 0.20 to 0.28 V, direct runs at two position lists, and at 0.20, 0.23, 0.25 and 0.27 V
also at one point in every cell of the grid; every arc that misses is left out and listed on the
unmet list with its error; at each gate supply the direct load floor of every cell is probed with
ngspice to stand beside scale's) and writes the libraries at 0.20, 0.22, 0.25 and 0.28 V under
`build/scale/lib/`; no check or gate supply is the reference's. `pisublib check` judges them with
direct runs at the gate's positions (the gate "scale: unseen supplies"), reads each with OpenSTA,
maps the adder with Yosys on the 0.25 V one and times the paths at 0.25 V: every path whose cells the
library holds whole, each stage loaded to at least the library's min_capacitance; a path through a
cell with an arc left out is not run and is listed. The 0.25 V library is committed in `samples/`.

## Variability study

```sh
.venv/bin/pisublib variability --build build --seed 1812 --samples 100 --jobs 8
```

follows the specification's paragraph 'The same release carries the variability study'. Every
transistor of the 0.30 V library's seven cells gets Vth, L and W drawn Gaussian with sigma = 10 % / 3
of nominal (numpy's PCG64 with the seed; Vth nominal: the extracted Vth0 of the device's parameter
set; L and W: the kit netlist's); the draws go to `build/variability/draws.csv`, one row a sample and
device, so any sample can be run again by itself. One deck a sample, cell and supply
(`decks/templates/variability.sp.j2`): the cell written out with every transistor's gate behind a
series voltage source of its delta-Vth (signed so that a positive delta-Vth weakens NMOS and PMOS
alike) and W and L as instance parameters (ad, as, pd, ps stay the netlist's); each deck runs the
cell's input arcs at their points. The points: every input arc (cell, related pin, `when` state,
input edge) at 0.30 V on the characterised library's grid and at 0.25 V on the scaled library's,
at the grid's middle node (the middle input transition and the middle load from the declared
min_capacitance up) and its fast-input heavy-load node. A nominal run of each cell and supply sets
the samples' windows. The check of the series source (`variability/series_check.py`, gate
"variability: series source"): on sg13g2_inv_1's NMOS and PMOS, Id-Vg with the source at delta-Vth
equals Id-Vg without it shifted by delta-Vth within 1 %, and a positive delta-Vth lowers the current.

The model on the same draws (`models/variation.py`): the node model of scale with each transistor's
parameter set moved by its draw: Vth0 by delta-Vth; W and L carried by what the extractor measured
(I0, m, Vth0, eta and gamma against the finger width at L = 0.13 um, piecewise linear through the
measured widths, and against ln L through the sets at 0.9, 1.0 and 1.1 times L, a parabola; what is
assumed is in the module's docstring), the node capacitances the nominal fit's. Beside it the
specification's pure form, delay x I_nominal / I_sample with I0 proportional to W/L. Per arc, supply
and point the report gives ngspice's and the model's mean and sigma/mu, the sigma error, the pure
form's and the correlation over the samples; `reports/variability.csv` holds the same rows, and
`reports/variability_0p30V.png` the contact sheet of every arc at 0.30 V (a histogram of each arc is
under `build/variability/plots/`). The gate "variability: model sigma" fails when any row's
|sigma_model / sigma_ngspice - 1| passes 30 % (the specification's), when a sample lacks a result or
the draws file is not whole; `pisublib variability --model-only` evaluates the model again on a
study already run. `make bench` times the model against the study's ngspice CPU seconds.

## How a library is made
kit views (netlist, shipped header, LEF) -> DC truth-table run (function check) -> states and timing
groups (below) -> load floor (domain probe) -> index-grid refinement -> final tables (the
refinement's runs at the final grid's nodes; a node it did not run is swept: deck template
`arc_sweep.sp.j2`, waveforms written with `wrdata` and measured in Python) -> candidate Liberty
(lark reader, jinja2 writer) -> the leave-out check: direct runs at
fixed off-grid positions (deck `check_point.sp.j2`, measured by ngspice `.meas`), arcs that miss
are left out -> split files -> checks, among them the unseen-points gate at other fixed positions
on the written library.

### States and timing groups
Each input pin is measured in every sensitising state of the other inputs (an assignment under
which the pin controls the output; its sense is the output's value with the pin at 1): each state
is its own arc, with its own stimulus (side inputs held at the state's levels). The Liberty timing
groups are written as the kit's typical corner groups them (`tests/test_arc_groups.py` compares
the two for all seven cells): a pin with one state, or with states that share a sense and a drive
network, gets one unconditioned group; otherwise each class of states gets a `when` group, and
the pin an unconditioned group over all its states, `non_unate` where the senses differ
(sg13g2_xor2_1 A and B, sg13g2_mux2_1 S). A group over several states holds, at each point, the
greatest value of its states (the worst case). The drive network of a state is read from the
netlist at switch level (`kit/switch_level.py`): the on devices on a conducting path from a rail to
a stage node. The issue asked for a `when` group wherever the side inputs change the sense or the
measured delay; measured, sg13g2_mux2_1's A1 moves A0's delay and transition by several per cent
(it connects a branch that its off devices leave floating to the internal node; the report gives
each such group's spread in its run), where the kit's file has one unconditioned group, so the rule
follows the drive network, and that group holds the worst of the two states. The checks read a written group by Liberty's meaning: a `when`
group stands for the states its condition admits, an unconditioned one for every state of its pin;
the unseen-points gate holds its tables against the greatest of its states' direct runs, each
state driven by the input edge the written `timing_sense` gives (each state's own for
`non_unate`).

Each sweep task is one arc and one input edge at one supply: a probe at its slowest point, then a
first pass that sets each point's window and step, and the kept second pass (a training point of the
refinement runs once, its window and step set from the two nodes around it). The passes run in work
units of a few points, each unit in ngspice processes and a run folder of its own, and one process
pool runs every probe and unit of a step (`characterize/tasks.py`). `pisublib characterise` writes
its CPU share (CPU seconds of the step and its child processes over wall seconds times
`os.cpu_count()`, per supply and in total, and the share other processes took meanwhile) to
`build/results/characterise_usage.json`, `make bench` prints it and the report gives it (goal at
least 85 %): in the run of `reports/spine.md`, the seven cells at both supplies took 451 s of wall
and 92 % of 8 cores. Every ngspice run sets
`PDK=ihp-sg13g2`, has the kit's `.spiceinit` beside its deck, loads `cornerMOSlv.lib` with the
corner's section, runs one thread, and stops each transient after a fixed count of time points
(`sim/ngspice.py`, STEP_LIMIT; a run that reaches it fails). The decks read that count from the
environment variable `pisublib_step_limit`, so a deck kept in a run folder runs again with
`pisublib_step_limit=100000 PDK=ihp-sg13g2 ngspice -b deck.sp`.

### Corners and netlists
The kit ships its standard-cell Liberty at six points: typical 1.20 V and 1.50 V at 25 C, slow 1.08
V and 1.35 V at 125 C, fast 1.32 V and 1.65 V at -40 C (`kit/header.py` SHIPPED_POINTS, the file
names read as typ = cornerMOSlv mos_tt, slow = mos_ss, fast = mos_ff). A library made at one of
these points (`pisublib characterise --corner mos_ss --temperature 125 --supply 1.08`, say) takes
its header from that point's file: operating_conditions (the shipped name and values),
default_operating_conditions, nom_process, nom_voltage, nom_temperature, thresholds, slew derate,
units, and its index grids (every shipped index value of the point's file kept, values inserted by
the refinement). The thresholds its measurements use are that header's. Any other point (0.30 V at
mos_tt and 25 C) takes the typical 1.20 V file's header with operating conditions of its own, named
by the library. Every ngspice deck that makes or judges a characterised library loads
`cornerMOSlv.lib` with the library's section and sets `.temp` and the supply to its point: the job
from its corner, the unseen-points gate, the entry types and the timed paths from the library they
judge (the section its comment names, its nom_voltage and nom_temperature;
`verify/library_point.py`). `tests/test_corners.py` compares the written header at typical 1.20 V
and 1.50 V, slow 1.08 V and fast 1.32 V with the shipped header of the point, and reads back every
deck. The kit holds one interconnect RC set (`libs.tech/parasitics/itf/sg13g2_typ.itf`), so every
corner pairs with the typical RC.

`make` characterises the extracted netlist at the plain libraries' two supplies and at the typical
1.50 V and fast 1.32 V points; at 0.30 V it refines its own grid, at the shipped points it does not:
`--grids-from RECORD.json` takes the refined grids of the plain 1.20 V library, whose grids hold
every shipped index value of each point, the same at all of them (below threshold the option takes
the record's input-transition factor too, and the record must be at the same supply). The job still probes its
own load floors, runs its final tables at every node of those grids and its own leave-out check, and
the unseen-points gate judges it at its own positions; a record whose grids lack a shipped index
value of the point, of another supply or without a family of the job is refused. This is issue 18's
way of keeping CI inside its hour (characterising five more libraries); the library's comment and
the report say whose grids it took.

Which netlist made a library is told, never guessed from a path: `--netlist-kind plain` (the
default: the kit's netlist, or a copy of it given by `--netlist`) or `--netlist-kind extracted
--netlist FILE` (the netlist Magic extracted from the kit's layout with its parasitics). An
extracted library's name and file name carry `extracted` (`sg13g2_pisublib_extracted_tt_1p20V_25C`;
a plain library keeps `sg13g2_pisublib_tt_1p20V_25C`), and every library's comment names its netlist
and its path. The kit median judges a library against the shipped file of its own point, at the
specification's limit for its netlist: 10 % extracted, 25 % plain (`verify/kit_median.py`
judge_at_point); `verify/kit_median_compare.py` sets plain and extracted libraries side by side,
table by table, with the extracted-over-plain ratio of their tables. At a shipped point the main
job's leave-out check also compares each candidate table with the shipped one at the shipped nodes:
an arc (cell, related pin, when, output edge) with a table whose median error exceeds its netlist's
limit is left out of the written library and stands on the unmet list with that median (the gate
then judges the written library with the record's left-out list: a left-out arc must be absent).
Both compare the same shipped nodes, since the kit's tables exist only there: the gate on the
written library does not judge the kept tables at other points than the leave-out did, which the
unseen-points gate does for the direct runs.

At 0.30 V the input-transition index is the shipped one times one factor, derived from a measured
run of sg13g2_inv_1 and written into the library's comment and the report.

The cells fall in families by the load index their shipped tables give: sg13g2_buf_8's tables carry
their own (1 fF to 2.4 pF), the other cells the `TIMING_DELAY_7x7ds1` template's (1 fF to 0.3 pF).
Each family has its own grid and template (`TIMING_DELAY_9x10_1p20V`, `TIMING_DELAY_7x10_1p20V_2p4pF`),
refined alike, and max_capacitance and max_transition are its grid's ends (at 1.20 V the shipped
values). The specification asks that the grids match the shipped header's. The written grids hold every
shipped index value, exactly, and more: on the shipped grid alone bilinear interpolation misses the
specification's 5 % bound between the nodes (each supply's measured figure is in the report, round
1 of the refinement). Before the final sweep a refinement pass runs every arc at training points on
the grid lines (the geometric midpoint of each interval of one axis on every value of the other)
and inserts an interval's geometric midpoint where the interpolation of the nodes misses by more
than half the bound (2.5 % or 1 ps), for at most 4 rounds and 10 inserted values an axis. One
template serves a family; its name gives its size, supply and family. Every node of the final grid
was run by the refinement (its last round inserts nothing, so its nodes are those it ran), and the
final tables take those runs; a node it did not run (the round cap reached with values inserted)
is swept.

Below threshold a slow input and a light load give delays that change sign, and no table meets
the relative bound near that line. Each output pin carries `min_capacitance`: the grid's first load
(as the shipped library writes it), or at 0.30 V the smallest probe load from which every delay of
the cell at the largest input transition is positive, measured by a probe over the first load
interval and inserted into the load index. The unseen-points gate covers each output's loads from
its min_capacitance up; points below it are run and their misses listed on the unmet list.

Yosys maps the 4-bit adder with `abc -liberty` on each written library and ABC's default script
(no -script, no -D; ABC gets a copy of the library named by a hash of its bytes, as Yosys 0.69
keeps ABC's form of a Liberty file by path and whole-second mtime); every cell left must be one
of the library's. That script ends on signal 11 in ABC's `&nf` on a library without a buffer or
an inverter cell (measured on this machine's Yosys 0.69, on the three-cell libraries among
others), so such a library is refused by name before Yosys runs; the genlib route is gone. The
mapped netlist is proved equal to the RTL twice, with the Liberty functions and with the kit's
Verilog models (the kit's sg13g2_mux2_1 model uses the primitive ihp_mux2, which Yosys does not
read; it is written as a module from its table). `src/pisublib/verify/yosys.py` lists what was
run.

Timed paths (`verify/timed_paths.py`, designs in `verify/designs/`): OpenSTA's arrival against an
ngspice run of the same netlist, stimulus and loads, within the specification's 10 % over the whole
path, at both supplies: `chain` (sg13g2_inv_1, both inputs of sg13g2_nand2_1 and sg13g2_nor2_1),
`adder_carry` (cin to cout of the Yosys-mapped adder) and `when_chain` (every input and every `when`
state of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_a21oi_1, ending in sg13g2_buf_8), side inputs held by
set_case_analysis and by DC sources in the deck. Measured on OpenSTA 3.1.0 (the module's docstring):
under case analysis it takes the `when` group whose condition holds, and the unconditioned group
only where no `when` group of the pin holds.

## Packages
Python 3.11 with jinja2 (deck, Tcl, Yosys and Liberty templates), lark (the Liberty reader),
numpy, scipy (the device fit, the DC solves and K of scale), tqdm (progress), matplotlib (the
variability study's histograms, PNG) and pytest with pytest-xdist for the tests (`make test` runs them on
`JOBS` workers, every core by default); `make setup` installs them into `.venv` from PyPI.

## Layout
`src/pisublib/`: `kit/` (the kit's views), `decks/` (deck templates), `sim/` (ngspice runner),
`characterize/` (arcs, sweeps, measurement, load floor, grid refinement, tables, the run's record),
`liberty/` (parser, reader, builder, writer, lint, compare, the subset, merge and edit commands), `verify/` (check positions and gates:
unseen points, kit median, layout, OpenSTA, Yosys, timed paths), `flow.py` (the main job),
`layout/` (Magic and netgen runs, the layout check's device lists, the extracted netlists),
`models/` (the CV/I stack model, the node model and its capacitance fit, scale and the specification's
form, the variability model), `variability/` (the study's draws, decks, points, ngspice runs, model runs and
plots), `scale_job.py` (scale's capacitance fit, leave-out check and written libraries),
`variability_job.py` (the study), `cli.py`. Tests in `tests/`; test inputs the project writes in `tests/cases/`; files taken from
elsewhere would go in `tests/fixtures/` (there are none yet); the planted faults' helpers, which
write copies that say they are deliberate test bugs, in `tests/planted.py`. Small Liberty samples
in `samples/`, the short report in `reports/`.
