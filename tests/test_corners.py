"""Corners: each library's header is the shipped header of its point, and every deck runs the
library's corner.

The kit ships its standard-cell Liberty at six points; four are built here: typical 1.20 V and
1.50 V at 25 C (mos_tt), slow 1.08 V at 125 C (mos_ss), fast 1.32 V at -40 C (mos_ff). A library at a
shipped point takes its header from that point's file: operating_conditions (name and values),
nom_process, nom_voltage, nom_temperature, default_operating_conditions, thresholds, slew derate,
units, and every shipped index value of its delay template and of each cell's load index. A
library off the shipped points (0.30 V at mos_tt and 25 C) takes the typical 1.20 V file's
header, with operating conditions of its own.

The fast tests run the header-writing code of the main job (flow.header_for, families_for,
operating_point, write_library) with made-up table values: they check the header, not the tables.
The slow tests characterise sg13g2_inv_1 alone at each point with ngspice (two jobs) and compare
the written header, and read back every deck the job and the checks wrote (the DC truth table,
the sweeps, the leave-out check, the unseen-points gate, the entry types' RC and DC runs) and the
timed-path deck made from the written library: each must load cornerMOSlv's section of the
library's point, set .temp to its temperature and the supply to its voltage.

RC: the kit ships one interconnect RC set (libs.tech/parasitics/itf/sg13g2_typ.itf, the typical
one), so every corner, slow and fast included, pairs with the typical RC; Corner.rc_set makes
that choice and refuses a kit with more than one set, and an extracted library's comment names
the set (test_every_corner_pairs_with_the_kits_one_typical_rc_set).
"""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pisublib import flow
from pisublib.characterize.corner import Corner
from pisublib.characterize.families import families_for
from pisublib.characterize.grid import Grid
from pisublib.kit import header, paths
from pisublib.liberty.data import ArcData, CellData, LibraryData, PinData, TableData
from pisublib.liberty.reader import read_library
from pisublib.verify import entry_types, kit_median, library_point, sta, unseen
from pisublib.verify import timed_paths as tp

# Written here from the kit's file names and the list, not read from the code under test.
BUILT = {
    "typ_1p20V_25C": ("mos_tt", 1.20, 25.0),
    "typ_1p50V_25C": ("mos_tt", 1.50, 25.0),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125.0),
    "fast_1p32V_m40C": ("mos_ff", 1.32, -40.0),
}
NAMES = {"typ_1p20V_25C": "sg13g2_pisublib_tt_1p20V_25C", "typ_1p50V_25C": "sg13g2_pisublib_tt_1p50V_25C",
         "slow_1p08V_125C": "sg13g2_pisublib_ss_1p08V_125C", "fast_1p32V_m40C": "sg13g2_pisublib_ff_1p32V_m40C"}
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}
CELLS = ("sg13g2_inv_1", "sg13g2_buf_8")


def corner_of(key: str) -> Corner:
    mos, vdd, temperature = BUILT[key]
    return Corner(vdd, mos, temperature)


# ---------------------------------------------------------------- points and names

def test_the_shipped_points_are_the_kits_files():
    assert {p.key for p in header.SHIPPED_POINTS} == set(paths.SHIPPED_CORNERS)
    for key, (mos, vdd, temperature) in BUILT.items():
        point = header.shipped_point(mos, vdd, temperature)
        assert point is not None and point.key == key
        lib = header.point_library(key)
        assert (lib.nom_voltage, lib.nom_temperature) == (vdd, temperature)


def test_off_the_points_the_typical_header_is_taken():
    assert Corner(0.30).shipped_point is None and Corner(0.30).header_key == "typ_1p20V_25C"
    assert Corner(1.20, "mos_ss", 125.0).header_key == "typ_1p20V_25C"
    assert Corner(1.08, "mos_tt", 125.0).shipped_point is None


def test_a_shipped_file_at_another_point_is_refused(tmp_path, monkeypatch):
    text = paths.shipped_liberty("slow_1p08V_125C").read_text().replace("nom_temperature : 125;", "nom_temperature : 25;")
    wrong = tmp_path / "sg13g2_stdcell_slow_1p08V_125C.lib"
    wrong.write_text(text)
    monkeypatch.setattr(header.paths, "shipped_liberty", lambda key: wrong)
    with pytest.raises(header.HeaderError, match="not the point slow_1p08V_125C"):
        header.point_library("slow_1p08V_125C")


@pytest.mark.parametrize("key", BUILT)
def test_library_names(key):
    corner = corner_of(key)
    assert corner.liberty_name == corner.library_name("plain") == NAMES[key]
    assert corner.library_name("extracted") == NAMES[key].replace("sg13g2_pisublib_", "sg13g2_pisublib_extracted_")
    with pytest.raises(ValueError, match="nokit"):
        corner.library_name("nokit")


def test_the_job_is_told_the_kind():
    with pytest.raises(ValueError, match="needs its netlist"):
        flow.JobConfig(netlist_kind="extracted")
    with pytest.raises(ValueError, match="nokit"):
        flow.JobConfig(netlist_kind="nokit")
    assert flow.JobConfig(netlist=Path("x.spice")).netlist_kind == "plain"


def test_the_command_line_takes_the_kind():
    out = subprocess.run([str(Path(__file__).resolve().parent.parent / ".venv" / "bin" / "python"), "-m",
                          "pisublib.cli", "characterise", "--netlist-kind", "extracted", "--cells", "sg13g2_inv_1"],
                         capture_output=True, text=True)
    assert out.returncode != 0 and "needs its netlist" in out.stderr


def test_comments_name_the_netlist(tmp_path):
    corner = corner_of("typ_1p20V_25C")
    plain = flow.netlist_text("plain", paths.stdcell_spice(), corner)
    assert plain.startswith("the kit's plain netlist, no parasitics (ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/")
    extracted = flow.netlist_text("extracted", tmp_path / "sg13g2_stdcell_extracted.spice", corner)
    assert extracted.startswith("the netlist Magic extracted from the kit's layout with its parasitics (")
    assert str(tmp_path / "sg13g2_stdcell_extracted.spice") in extracted
    comment = flow.library_comment(corner, None, extracted)
    assert "cornerMOSlv mos_tt, 1.2 V, 25 C, the netlist Magic extracted" in comment
    assert "from the kit's sg13g2_stdcell_typ_1p20V_25C.lib" in comment


def test_every_corner_pairs_with_the_kits_one_typical_rc_set(monkeypatch, tmp_path):
    """The kit holds one RC set, the typical one: every corner, slow and fast included, pairs with it,
    and the extracted library's comment says so. A kit with two sets is refused until the pairing is
    chosen."""
    (only,) = paths.rc_sets()
    assert only.name == "sg13g2_typ.itf" and only.parent.name == "itf"
    for key in BUILT:
        assert corner_of(key).rc_set == only
        text = flow.netlist_text("extracted", tmp_path / "x.spice", corner_of(key))
        assert "RC set sg13g2_typ.itf, the kit's only one, paired with every corner" in text
    monkeypatch.setattr(paths, "rc_sets", lambda kit=paths.KIT_NAME: [only, only.with_name("nokit_max.itf")])
    with pytest.raises(paths.KitError, match="2 RC sets"):
        _ = corner_of("slow_1p08V_125C").rc_set


# ---------------------------------------------------------------- the written header (no ngspice)

def _table(grid, template: str) -> TableData:
    """Made-up values (the header is under test): every node different."""
    values = [[1e-11 * (1 + i + 0.1 * j) for j in range(len(grid.loads))] for i in range(len(grid.slews))]
    return TableData(template, list(grid.slews), list(grid.loads), values)


def written_by_the_job(corner: Corner, folder: Path) -> Path:
    """The job's header path: its header file, families and grids (a value inserted in each axis, as a
    refinement would), operating point and writer; sg13g2_inv_1 and sg13g2_buf_8 with made-up tables."""
    head = flow.header_for(corner)
    cells = []
    for family in families_for(corner, CELLS, None, head):
        slews = sorted(set(family.base.slews) | {math.sqrt(family.base.slews[0] * family.base.slews[1])})
        loads = sorted(set(family.base.loads) | {math.sqrt(family.base.loads[0] * family.base.loads[1])})
        suffix = f"_{family.name}" if family.name else ""
        grid = Grid(f"TIMING_DELAY_{len(slews)}x{len(loads)}_{corner.label}{suffix}", tuple(slews), tuple(loads))
        for cell in family.cells:
            tables = {k: _table(grid, grid.template) for k in ("cell_rise", "rise_transition", "cell_fall",
                                                              "fall_transition")}
            view = header.cell_view(head, cell)
            pins = [PinData(p, "input", capacitance=2e-15) for p in view.inputs]
            sense = "negative_unate" if cell.startswith("sg13g2_inv") else "positive_unate"
            pins.append(PinData(view.output, "output", function=view.function,
                                arcs=[ArcData(view.inputs[0], sense, tables=tables)]))
            cells.append(CellData(cell, 1.0, pins))
    name = corner.library_name("plain")
    data = LibraryData(name, flow.operating_point(corner, name, head), cells,
                       flow.library_comment(corner, None, flow.netlist_text("plain", paths.stdcell_spice(), corner)))
    return flow.write_library(data, folder / f"{name}.lib", head)


def assert_header_is_the_shipped_one(path: Path, key: str) -> None:
    ours, kit = read_library(path), read_library(paths.shipped_liberty(key))
    _, vdd, temperature = BUILT[key]
    # operating conditions, process, voltage, temperature: the values written here and the shipped ones
    assert (ours.nom_process, ours.nom_voltage, ours.nom_temperature) == (1.0, vdd, temperature)
    assert (ours.nom_process, ours.nom_voltage, ours.nom_temperature) == \
        (kit.nom_process, kit.nom_voltage, kit.nom_temperature)
    assert list(ours.operating_conditions) == list(kit.operating_conditions) == [f"sg13g2_stdcell_{key}"]
    (oc,), (koc,) = ours.operating_conditions.values(), kit.operating_conditions.values()
    assert (oc.process, oc.temperature, oc.voltage) == (koc.process, koc.temperature, koc.voltage) == \
        (1.0, temperature, vdd)
    assert ours.default_operating_conditions == kit.default_operating_conditions == f"sg13g2_stdcell_{key}"
    # thresholds, slew derate, units
    assert ours.thresholds == kit.thresholds == THRESHOLDS
    assert ours.slew_derate_from_library == kit.slew_derate_from_library == 1.0
    assert ours.units == kit.units
    assert (ours.units.time, ours.units.capacitance, ours.units.voltage) == (1e-9, 1e-12, 1.0)
    # every shipped index value of the delay template, and of each cell's load index
    shipped_template = header.delay_template(kit)
    for cell in ours.cells.values():
        tables = [t for p in cell.pins.values() for g in p.timings for t in g.tables.values()]
        assert tables
        for t in tables:
            assert set(shipped_template.index_1) <= set(t.index_1), (cell.name, sorted(t.index_1))
            assert set(header.cell_loads(kit, cell.name)) <= set(t.index_2), (cell.name, sorted(t.index_2))
            template = ours.templates[t.template]
            np.testing.assert_array_equal(template.index_1, t.index_1)
            np.testing.assert_array_equal(template.index_2, t.index_2)


@pytest.mark.parametrize("key", BUILT)
def test_the_written_header_is_the_shipped_header_of_its_point(key, tmp_path):
    assert_header_is_the_shipped_one(written_by_the_job(corner_of(key), tmp_path), key)


@pytest.mark.parametrize("key", BUILT)
def test_no_slew_factor_at_a_shipped_point(key, tmp_path):
    """At a shipped point the grid is the point's own (no factor; slew_factor_for returns before any run)."""
    cfg = flow.JobConfig(cells=("sg13g2_inv_1",), mos=BUILT[key][0], temperature=BUILT[key][2], build=tmp_path)
    assert flow.slew_factor_for(corner_of(key), cfg, paths.stdcell_spice()) is None


def test_a_library_at_the_wrong_point_fails_the_comparison(tmp_path):
    """The comparison itself: a slow library's header is not the fast point's header."""
    path = written_by_the_job(corner_of("slow_1p08V_125C"), tmp_path)
    with pytest.raises(AssertionError):
        assert_header_is_the_shipped_one(path, "fast_1p32V_m40C")


def test_below_threshold_the_typical_header_with_operating_conditions_of_its_own(tmp_path):
    corner = Corner(0.30)
    head = flow.header_for(corner)
    assert head.source == str(paths.shipped_liberty("typ_1p20V_25C"))
    point = flow.operating_point(corner, corner.liberty_name, head)
    assert (point.name, point.process, point.temperature, point.voltage) == \
        ("sg13g2_pisublib_tt_0p30V_25C", 1.0, 25.0, 0.30)


# ---------------------------------------------------------------- the library says its corner

@pytest.mark.parametrize("key", BUILT)
def test_the_checks_read_the_corner_from_the_written_library(key, tmp_path):
    lib = read_library(written_by_the_job(corner_of(key), tmp_path))
    assert library_point.library_corner(lib) == corner_of(key)
    assert library_point.netlist_kind(lib) == "plain"
    assert library_point.shipped_key(lib) == key
    assert tp.liberty_facts(lib).mos == BUILT[key][0]


def test_a_library_whose_name_and_comment_disagree_is_refused(tmp_path):
    path = written_by_the_job(corner_of("slow_1p08V_125C"), tmp_path)
    path.write_text(path.read_text().replace("cornerMOSlv mos_ss", "cornerMOSlv mos_ff"))
    with pytest.raises(library_point.PointError, match="disagree"):
        library_point.library_corner(read_library(path))
    path.write_text(path.read_text().replace("cornerMOSlv mos_ff", "corner unknown"))
    with pytest.raises(library_point.PointError, match="0 cornerMOSlv sections"):
        library_point.library_corner(read_library(path))


# ---------------------------------------------------------------- decks

_LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.M | re.I)
_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.M | re.I)
_VDD = re.compile(r"^(?:\.param\s+vdd\s*=\s*(\S+)|v\w*\s+vdd\s+0\s+(?:dc\s+)?([-+0-9.eE]+))", re.M | re.I)


def deck_corner(text: str) -> tuple[str, str, float, float]:
    """(model file, section, .temp, supply) of one deck; a deck without one of them raises."""
    libs, temps, vdds = _LIB.findall(text), _TEMP.findall(text), _VDD.findall(text)
    assert len(libs) == 1 and len(temps) == 1 and len(vdds) >= 1, (libs, temps, vdds)
    supplies = {float(a or b) for a, b in vdds}
    assert len(supplies) == 1, supplies
    return libs[0][0], libs[0][1], float(temps[0]), supplies.pop()


def assert_deck_runs(text: str, corner: Corner) -> None:
    model, section, temperature, vdd = deck_corner(text)
    assert Path(model) == paths.corner_mos_lv()
    assert (section, temperature) == (corner.mos, corner.temperature)
    assert vdd == pytest.approx(corner.vdd, rel=1e-9)


def test_the_deck_reader_reads_a_deck_written_here():
    text = (".lib /x/cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\nvdd vdd 0 {vdd}\n")
    assert deck_corner(text) == ("/x/cornerMOSlv.lib", "mos_ss", 125.0, 1.08)
    with pytest.raises(AssertionError):
        deck_corner(".lib /x/cornerMOSlv.lib mos_ss\n.param vdd=1.08\n")


def chain_netlist():
    from pisublib.verify import netlist_spice
    return netlist_spice.Netlist(
        top="chain", ports={"a": ("input", "a"), "en": ("input", "en"), "en_n": ("input", "en_n"),
                            "y": ("output", "y")},
        instances=(netlist_spice.Instance("u1", "sg13g2_nand2_1", {"A": "a", "B": "en", "Y": "n1"}),
                   netlist_spice.Instance("u2", "sg13g2_nor2_1", {"A": "n1", "B": "en_n", "Y": "y"})))


@pytest.mark.parametrize("key", BUILT)
def test_the_timed_path_deck_runs_the_written_librarys_corner(key, tmp_path):
    """The timed-path deck from the facts of a written library (no ngspice; OpenSTA's arrivals made up)."""
    corner = corner_of(key)
    facts = tp.read_liberty_facts(written_by_the_job(corner, tmp_path))
    stimulus = tp.Stimulus(input_transition=0.1e-9, load=10e-15)
    reports = {e: sta.PathReport("a", "y", e, e, 2e-10) for e in tp.EDGES}
    deck = tp.spice_deck(tp.CHAIN, chain_netlist(), corner.label, stimulus, facts, reports)
    assert_deck_runs(deck, corner)
    netlist = tmp_path / "copy.spice"
    netlist.write_text(paths.stdcell_spice().read_text())
    deck = tp.spice_deck(tp.CHAIN, chain_netlist(), corner.label, stimulus, facts, reports, netlist)
    assert f".include {netlist}" in deck


# ---------------------------------------------------------------- slow: characterised with ngspice

JOBS = 2


def join_split(folder: Path, out: Path) -> Path:
    """The Makefile's join: the split files in C-locale name order."""
    out.write_text("".join(p.read_text() for p in sorted(folder.glob("*.lib"), key=lambda p: p.name.encode())))
    return out


@pytest.fixture(scope="module", params=list(BUILT))
def characterised(request, tmp_path_factory):
    """sg13g2_inv_1 characterised at one point with the kit's plain netlist (two jobs), then judged by
    the unseen-points gate and the entry types: (key, library file, folder of every deck)."""
    key = request.param
    mos, vdd, temperature = BUILT[key]
    root = tmp_path_factory.mktemp(key)
    cfg = flow.JobConfig(cells=("sg13g2_inv_1",), supplies=(vdd,), mos=mos, temperature=temperature,
                         build=root / "build", jobs=JOBS)
    (split,) = flow.run_job(cfg)
    lib = join_split(split, root / f"{split.name}.lib")
    verdict, _ = unseen.check_library(lib, root / "checks" / "unseen", JOBS)
    entry = entry_types.check_entry_types(lib, root / "checks" / "entry_types")
    return key, lib, root, verdict, entry


@pytest.mark.slow
def test_a_characterised_librarys_header_is_the_shipped_header_of_its_point(characterised):
    key, lib, _, _, _ = characterised
    assert read_library(lib).name == NAMES[key]
    assert_header_is_the_shipped_one(lib, key)
    median = kit_median.judge_at_point(lib)      # reported here; the gate is the integrator's to run
    assert median.shipped == str(paths.shipped_liberty(key)) and all(r.problem is None for r in median.rows)
    print(f"\n{key}: {median.verdict.summary()}")


@pytest.mark.slow
def test_every_deck_runs_the_librarys_corner(characterised):
    key, lib, root, verdict, entry = characterised
    corner = corner_of(key)
    decks = sorted(root.rglob("*.sp"))
    for deck in decks:
        assert_deck_runs(deck.read_text(), corner)
    where = {"/".join(d.relative_to(root).parts[:2]) for d in decks}
    # the job's runs (truth table, domain probe, refinement, final sweeps), its leave-out check, and the
    # checks' unseen points and entry types: each wrote decks, all read above
    assert {"build/runs", "checks/unseen", "checks/entry_types"} <= where, sorted(where)
    names = {d.name for d in decks}
    assert {"truth.sp", "sweep_try0.sp", "check_expected_try0.sp", "check_refine_try0.sp"} <= names, sorted(names)
    assert any("pin_cap" in str(d) for d in decks)
    facts = tp.read_liberty_facts(lib)
    reports = {e: sta.PathReport("a", "y", e, e, 2e-10) for e in tp.EDGES}
    assert_deck_runs(tp.spice_deck(tp.CHAIN, chain_netlist(), corner.label,
                                   tp.Stimulus(input_transition=0.1e-9, load=10e-15), facts, reports), corner)
    print(f"\n{key}: {len(decks)} decks; unseen points: {verdict.summary()[:200]}; entry types: "
          f"{entry.summary()[:200]}")
