"""The extracted netlists (pisublib extract-netlists, pisublib.layout.extracted).

Fast tests read Magic's netlists of sg13g2_nand2_1 and sg13g2_buf_8 from tests/cases (as the step
wrote them into its run folders) and change one thing at a time in what was read: each change of
a device fails the layout check, naming the cell and what. The slow tests run Magic and netgen on
every characterised cell once (the `extracted` fixture) and check the written netlist and record:
the kit's port order, the transistors read back, the capacitance record against an ngspice run of
the capacitors alone (tests/cases/net_charge.sp.j2), and the netlist in the project's DC deck.
Every file a test writes as a fault says in its first lines that it is a deliberate test bug.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import jinja2
import pytest

from pisublib import cli, flow
from pisublib.characterize.corner import Corner
from pisublib.characterize.truth import check_function
from pisublib.kit import header, paths
from pisublib.kit.netlist import Passive, Subckt, Transistor, read_subckt, read_subckts, spice_value
from pisublib.layout import devices, extracted
from pisublib.layout.magic import MAGIC_SETTINGS
from pisublib.layout.tools import LayoutError, render
from pisublib.sim.ngspice import run_deck

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CELLS = list(flow.DEFAULT_CELLS)
# The charge run against the record: ngspice's integral of the source current agrees with the sum of
# the capacitors to about 4e-8 (the trapezoidal steps of a smooth waveform); the bound lies far
# below the smallest share one nonzero capacitor has of a port net's total (about 4e-4, checked
# in the test), so a capacitor left out, counted twice or a factor of 2 cannot pass.
CHARGE_REL_BOUND = 1e-6


def bug_header(what: str) -> str:
    return ("* DELIBERATE TEST BUG: written by pisublib tests/test_extracted_netlists.py as a faulted input;\n"
            f"* it is not a file of the kit or of the main job. Fault: {what}.\n")


def kit(cell: str) -> Subckt:
    return read_subckt(paths.stdcell_spice(), cell)


def case(cell: str) -> Subckt:
    """Magic's subcircuit of cell from tests/cases, its ports in the kit's order."""
    return extracted.read_extracted(CASES / f"magic_{cell}.spice", kit(cell))


def scaled(sub: Subckt, device: str, key: str, factor: float) -> Subckt:
    """sub with parameter key of transistor device multiplied by factor."""
    found = [t for t in sub.transistors if t.name == device]
    assert len(found) == 1, f"{device} found {len(found)} times in {sub.name}"
    changed = tuple(replace(t, params={**t.params, key: f"{spice_value(t.params[key]) * factor:.12e}"})
                    if t.name == device else t for t in sub.transistors)
    return replace(sub, transistors=changed)


def without(sub: Subckt, device: str) -> Subckt:
    kept = tuple(t for t in sub.transistors if t.name != device)
    assert len(kept) == len(sub.transistors) - 1
    return replace(sub, transistors=kept)


def changed(sub: Subckt, device: str, **fields) -> Subckt:
    return replace(sub, transistors=tuple(replace(t, **fields) if t.name == device else t
                                          for t in sub.transistors))


# ---------------------------------------------------------------- the device lists (fast)

@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "sg13g2_buf_8"])
def test_magics_netlists_agree_with_the_kits(cell):
    assert devices.compare_devices(case(cell), kit(cell)) == []


def test_the_fingers_of_a_device_are_merged_before_the_comparison():
    merged = devices.merged_devices(case("sg13g2_buf_8"))
    assert len(case("sg13g2_buf_8").transistors) == 22 and len(merged) == 4
    widths = sorted(round(d.w * 1e6, 6) for d in merged)
    assert widths == sorted(round(spice_value(t.params["w"]) * 1e6, 6) for t in kit("sg13g2_buf_8").transistors)


@pytest.mark.parametrize("factor, ok", [(1 + 2e-6, False), (1 + 0.5e-6, True), (1 - 2e-6, False),
                                        (1 - 0.5e-6, True)])
def test_w_either_side_of_the_bound(factor, ok):
    problems = devices.compare_devices(scaled(case("sg13g2_nand2_1"), "X1", "w", factor), kit("sg13g2_nand2_1"))
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1
        assert problems[0].startswith("sg13g2_nand2_1: w differs") and "gate A" in problems[0]


@pytest.mark.parametrize("factor, ok", [(1 + 16e-6, False), (1 + 4e-6, True), (1 - 16e-6, False),
                                        (1 - 4e-6, True)])
def test_one_finger_of_eight_either_side_of_the_bound(factor, ok):
    """X3 is one of the eight 0.74 um fingers of buf_8's output NMOS: its change is an eighth of the
    merged device's, so 16e-6 is 2e-6 of the whole (past the bound) and 4e-6 is 0.5e-6 (inside)."""
    problems = devices.compare_devices(scaled(case("sg13g2_buf_8"), "X3", "w", factor), kit("sg13g2_buf_8"))
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1 and problems[0].startswith("sg13g2_buf_8: w differs")


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_a_changed_l_fails(factor):
    problems = devices.compare_devices(scaled(case("sg13g2_nand2_1"), "X2", "l", factor), kit("sg13g2_nand2_1"))
    assert len(problems) == 1 and problems[0].startswith("sg13g2_nand2_1: l differs"), problems


def test_a_dropped_device_fails():
    problems = devices.compare_devices(without(case("sg13g2_nand2_1"), "X0"), kit("sg13g2_nand2_1"))
    assert problems == ["sg13g2_nand2_1: kit device missing from the layout: sg13_lv_nmos gate B between"
                        " (internal) and VSS (bulk VSS), w=0.74 um l=0.13 um (XN1)"]


def test_a_dropped_finger_fails():
    problems = devices.compare_devices(without(case("sg13g2_buf_8"), "X3"), kit("sg13g2_buf_8"))
    assert len(problems) == 1 and problems[0].startswith("sg13g2_buf_8: w differs")
    assert "w=5.18 um" in problems[0] and "w=5.92 um" in problems[0]


def test_an_added_device_fails():
    sub = case("sg13g2_nand2_1")
    extra = Transistor("X9", "Y", "B", "VSS", "VSS", "sg13_lv_nmos", {"w": "0.74u", "l": "0.13u"})
    problems = devices.compare_devices(replace(sub, transistors=sub.transistors + (extra,)), kit("sg13g2_nand2_1"))
    assert problems == ["sg13g2_nand2_1: extra layout device: sg13_lv_nmos gate B between VSS and Y"
                        " (bulk VSS), w=0.74 um l=0.13 um (X9)"]


def test_an_added_parallel_device_fails_as_a_changed_width():
    sub = case("sg13g2_nand2_1")
    twin = replace(sub.transistors[0], name="X9")
    problems = devices.compare_devices(replace(sub, transistors=sub.transistors + (twin,)), kit("sg13g2_nand2_1"))
    assert len(problems) == 1 and problems[0].startswith("sg13g2_nand2_1: w differs"), problems


@pytest.mark.parametrize("fields, expected", [
    ({"gate": "B"}, ["extra layout device: sg13_lv_nmos gate B", "kit device missing from the layout: sg13_lv_nmos gate A"]),
    ({"model": "sg13_lv_pmos"}, ["extra layout device: sg13_lv_pmos", "kit device missing from the layout: sg13_lv_nmos"]),
    ({"bulk": "VDD"}, ["extra layout device", "kit device missing from the layout"]),
    ({"drain": "B"}, ["extra layout device", "kit device missing from the layout"]),
])
def test_a_changed_connection_or_model_fails(fields, expected):
    problems = devices.compare_devices(changed(case("sg13g2_nand2_1"), "X1", **fields), kit("sg13g2_nand2_1"))
    assert len(problems) == len(expected), problems
    assert all(problem.startswith("sg13g2_nand2_1: ") for problem in problems), problems
    for text in expected:
        assert sum(text in problem for problem in problems) == 1, (text, problems)


def test_an_unread_line_fails():
    sub = replace(case("sg13g2_nand2_1"), other_lines=("D1 A VSS dmodel",))
    assert devices.compare_devices(sub, kit("sg13g2_nand2_1")) == [
        "sg13g2_nand2_1: unparsed line in the layout subcircuit: 'D1 A VSS dmodel'"]


@pytest.mark.parametrize("params, expected", [({"l": "0.13u"}, "device X1 has no w"),
                                              ({"w": "wide", "l": "0.13u"}, "device X1: w='wide' is not a number"),
                                              ({"w": "0", "l": "0.13u"}, "device X1: w='0' is not positive")])
def test_a_device_without_a_readable_size_fails(params, expected):
    problems = devices.compare_devices(changed(case("sg13g2_nand2_1"), "X1", params=params), kit("sg13g2_nand2_1"))
    assert problems == [f"sg13g2_nand2_1: {expected}"]


def test_other_ports_fail():
    sub = replace(case("sg13g2_nand2_1"), ports=("Y", "A", "VDD", "VSS"))
    problems = devices.compare_devices(sub, kit("sg13g2_nand2_1"))
    assert problems and problems[0] == "sg13g2_nand2_1: ports differ: layout A VDD VSS Y, kit A B VDD VSS Y"


def test_a_layout_with_no_transistor_fails():
    problems = devices.compare_devices(replace(case("sg13g2_nand2_1"), transistors=()), kit("sg13g2_nand2_1"))
    assert problems[0] == "sg13g2_nand2_1: the layout subcircuit holds no transistor"
    assert len(problems) == 5


# ---------------------------------------------------------------- reading and writing (fast)

def test_magics_ports_are_put_in_the_kits_order():
    text = (CASES / "magic_sg13g2_nand2_1.spice").read_text()
    assert ".subckt sg13g2_nand2_1 Y VDD A VSS B" in text
    assert case("sg13g2_nand2_1").ports == kit("sg13g2_nand2_1").ports == ("Y", "A", "B", "VDD", "VSS")


def test_magics_netlist_with_other_ports_or_without_the_cell_fails(tmp_path):
    text = (CASES / "magic_sg13g2_nand2_1.spice").read_text()
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(bug_header("port B renamed B2") + text.replace(" B\n", " B2\n", 1))
    with pytest.raises(LayoutError, match=r"sg13g2_nand2_1: the layout's ports Y VDD A VSS B2 are not the kit's"):
        extracted.read_extracted(renamed, kit("sg13g2_nand2_1"))
    cut = tmp_path / "cut.spice"
    cut.write_text(bug_header("the .ends line removed") + text.replace(".ends", ""))
    with pytest.raises(LayoutError, match=r"holds no complete \.subckt sg13g2_nand2_1"):
        extracted.read_extracted(cut, kit("sg13g2_nand2_1"))


def test_capacitance_record_sums_every_capacitor_on_a_net():
    sub = Subckt("cell_a", ("Y", "A", "VDD", "VSS"), (), (
        Passive("C0", "C", "Y", "A", 1e-15), Passive("C1", "C", "A", "Y", 2e-15), Passive("C2", "C", "Y", "VSS", 4e-15),
        Passive("C3", "C", "n1", "Y", 8e-15), Passive("C4", "C", "A", "VDD", 16e-15), Passive("C5", "C", "Y", "Y", 32e-15),
        Passive("R0", "R", "Y", "n1", 5.0)))
    record = extracted.capacitance_record(sub, {"Y": "output", "A": "input", "VDD": "supply", "VSS": "supply"})
    assert record["Y"]["total_F"] == pytest.approx(15e-15)
    assert record["Y"]["to_F"] == {"A": pytest.approx(3e-15), "VSS": pytest.approx(4e-15), "n1": pytest.approx(8e-15)}
    assert record["A"]["total_F"] == pytest.approx(19e-15) and record["A"]["role"] == "input"
    assert record["VDD"]["total_F"] == pytest.approx(16e-15)
    assert record["VSS"]["total_F"] == pytest.approx(4e-15)


def test_port_roles_come_from_the_kits_liberty():
    assert extracted.port_roles("sg13g2_mux2_1", kit("sg13g2_mux2_1").ports) == {
        "X": "output", "A0": "input", "A1": "input", "S": "input", "VDD": "supply", "VSS": "supply"}
    with pytest.raises(LayoutError, match="sg13g2_inv_1: the kit's Liberty gives pins A VDD VSS Y"):
        extracted.port_roles("sg13g2_inv_1", ("Y", "A", "B", "VDD", "VSS"))


def _render_netlist(subs: list[Subckt], target: Path) -> Path:
    target.write_text(render("extracted_netlist.spice.j2", **extracted.netlist_values(subs, "a test")))
    return target


def test_the_written_netlist_reads_back_with_the_same_elements(tmp_path):
    subs = [case("sg13g2_nand2_1"), case("sg13g2_buf_8")]
    back = read_subckts(_render_netlist(subs, tmp_path / "netlist.spice"))
    assert list(back) == ["sg13g2_nand2_1", "sg13g2_buf_8"]
    for sub in subs:
        read = back[sub.name]
        assert read.ports == kit(sub.name).ports
        assert read.transistors == sub.transistors
        assert [(p.name, p.kind, p.a, p.b) for p in read.passives] == [(p.name, p.kind, p.a, p.b) for p in sub.passives]
        assert [p.value for p in read.passives] == pytest.approx([p.value for p in sub.passives], rel=1e-9)
        assert read.other_lines == ()
        assert devices.compare_devices(read, kit(sub.name)) == []
    assert len(back["sg13g2_buf_8"].passives) == 10 and len(back["sg13g2_nand2_1"].passives) == 13


def test_netgens_copy_holds_the_devices_only(tmp_path):
    sub = case("sg13g2_buf_8")
    back = read_subckt(extracted.devices_only(sub, tmp_path / "layout_devices.spice"), "sg13g2_buf_8")
    assert back.transistors == sub.transistors and back.passives == () and back.other_lines == ()


# ---------------------------------------------------------------- tools and inputs missing (fast)

def _path_with(tmp_path: Path, tools: set[str]) -> str:
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in tools:
        os.symlink(shutil.which(tool), bin_dir / tool)
    return str(bin_dir)


@pytest.mark.parametrize("missing", ["magic", "netgen"])
def test_a_missing_tool_fails_the_cell(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("PATH", _path_with(tmp_path, {"magic", "netgen"} - {missing}))
    result = extracted.extract_cell("sg13g2_inv_1", paths.stdcell_spice(), paths.stdcell_gds(), tmp_path / "runs")
    assert not result.ok and result.subckt is None
    assert result.reason == f"sg13g2_inv_1: {missing} is not on PATH: the layout check cannot run"


def test_the_command_without_magic_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", _path_with(tmp_path, {"netgen"}))
    status = cli.main(["extract-netlists", "--cells", "sg13g2_inv_1", "--out", str(tmp_path / "out"),
                       "--work", str(tmp_path / "runs"), "--jobs", "1", "--quiet"])
    assert status == 1
    assert "pisublib extract-netlists: error: magic is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "out" / extracted.NETLIST_NAME).exists()


def test_a_missing_gds_or_kit_cell_fails_the_cell(tmp_path):
    result = extracted.extract_cell("sg13g2_inv_1", paths.stdcell_spice(), tmp_path / "absent.gds", tmp_path / "runs")
    assert not result.ok and result.reason == f"sg13g2_inv_1: GDS missing: {tmp_path / 'absent.gds'}"
    result = extracted.extract_cell("sg13g2_nocell_1", paths.stdcell_spice(), paths.stdcell_gds(), tmp_path / "runs")
    assert not result.ok and "sg13g2_nocell_1" in result.reason and "not in" in result.reason
    result = extracted.extract_cell("sg13g2_inv_{1}", paths.stdcell_spice(), paths.stdcell_gds(), tmp_path / "runs")
    assert not result.ok and "is not a plain cell name" in result.reason


def test_no_cells_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="no cells"):
        extracted.extract_netlists([], tmp_path, tmp_path / "runs", 1)


def test_the_command_and_its_options_are_registered():
    args = cli.parser().parse_args(["extract-netlists"])
    assert args.func is cli._extract_netlists
    assert args.cells == CELLS and args.out == "build/extracted" and args.work == "build/extracted/runs"
    args = cli.parser().parse_args(["extract-netlists", "--cells", "sg13g2_inv_1", "--out", "o", "--work", "w",
                                    "--jobs", "2"])
    assert (args.cells, args.out, args.work, args.jobs) == (["sg13g2_inv_1"], "o", "w", 2)


def test_make_has_the_target_and_the_main_job_runs_it_before_the_extracted_libraries(tmp_path):
    def dry(*targets: str) -> str:
        return subprocess.run(["make", "-n", *targets, f"BUILD={tmp_path / 'build'}", "JOBS=2"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
    assert "pisublib.cli extract-netlists --out " + str(tmp_path / "build" / "extracted") in dry("extracted-netlists")
    assert dry("extracted-netlists") == dry(str(tmp_path / "build" / "extracted" / extracted.NETLIST_NAME))
    made = dry("all")
    assert made.index("extract-netlists") < made.index("--netlist-kind extracted")
    assert "extract-netlists" in dry("test")


# ---------------------------------------------------------------- Magic and netgen on every cell (slow)

@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory) -> tuple[extracted.Outcome, dict]:
    out = tmp_path_factory.mktemp("extracted")
    outcome = extracted.extract_netlists(CELLS, out, out / "runs", 2)
    return outcome, json.loads(outcome.record.read_text())


@pytest.mark.slow
def test_every_cell_passes_and_is_written(extracted_run):
    outcome, record = extracted_run
    assert outcome.failed == [], [r.reason for r in outcome.failed]
    assert list(record["cells"]) == CELLS
    assert record["resistance"]["extracted"] is False
    assert record["magic"]["version"].startswith("8.3.")
    assert record["magic"]["settings"] == [list(s) for s in MAGIC_SETTINGS]
    for cell, entry in record["cells"].items():
        assert entry["verdict"]["ok"] and entry["written"], entry["verdict"]
        assert "match uniquely with no property errors" in entry["verdict"]["reason"]
        assert entry["elements"]["R"] == 0 and entry["resistance_extracted"] is False
        assert entry["elements"]["C"] > 0 and entry["elements"]["transistors"] >= len(kit(cell).transistors)
        roles = [c["role"] for c in entry["capacitance"].values()]
        assert roles.count("output") == 1 and roles.count("supply") == 2


@pytest.mark.slow
def test_the_netlist_has_the_kits_names_and_port_order(extracted_run):
    outcome, _ = extracted_run
    back = read_subckts(outcome.netlist)
    assert list(back) == CELLS
    for cell in CELLS:
        assert back[cell].ports == kit(cell).ports
    assert re.search(r"^\.subckt sg13g2_inv_1 Y A VDD VSS$", outcome.netlist.read_text(), re.M)


@pytest.mark.slow
def test_the_netlist_reads_back_with_the_transistors_magic_wrote(extracted_run):
    outcome, record = extracted_run
    back = read_subckts(outcome.netlist)
    for cell in CELLS:
        magic = read_subckt(Path(record["cells"][cell]["run_dir"]) / "magic_parasitics.spice", cell)
        assert back[cell].transistors == magic.transistors
        assert [(p.name, p.a, p.b) for p in back[cell].passives] == [(p.name, p.a, p.b) for p in magic.passives]
        assert [p.value for p in back[cell].passives] == pytest.approx([p.value for p in magic.passives], rel=1e-9)
        assert back[cell].other_lines == magic.other_lines == ()
        assert devices.compare_devices(back[cell], kit(cell)) == []


def _subckt_text(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """The ports and the capacitor lines of cell's .subckt in the written file, as text."""
    found = re.search(rf"^\.subckt {cell} (.*?)\n(.*?)^\.ends", netlist.read_text(), re.M | re.S)
    assert found, f"no .subckt {cell} in {netlist}"
    return found.group(1).split(), [line for line in found.group(2).splitlines() if line[:1] in "Cc"]


def simulated_charges(netlist: Path, cell: str, run_dir: Path) -> dict[str, float]:
    """Port net -> the charge (C) ngspice finds it draws when stepped by 1 V, every other net held."""
    ports, capacitors = _subckt_text(netlist, cell)
    nets = sorted({word for line in capacitors for word in line.split()[1:3]} | set(ports))
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    probes = [(nets.index(port) + 1, port) for port in ports]
    deck = env.get_template("net_charge.sp.j2").render(cell=cell, nets=nets, capacitors=capacitors, probes=probes)
    result = run_deck(deck, run_dir, name="charge.sp")
    printed = dict(re.findall(r"^charge(\d+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    assert sorted(printed, key=int) == [str(index) for index, _ in sorted(probes)], result.stdout[-2000:]
    return {port: float(printed[str(index)]) for index, port in probes}


@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_the_capacitance_record_against_an_ngspice_charge_run(extracted_run, cell, tmp_path):
    outcome, record = extracted_run
    charges = simulated_charges(outcome.netlist, cell, tmp_path / "charge")
    caps = record["cells"][cell]["capacitance"]
    assert set(charges) == set(caps)
    for net, entry in caps.items():
        if entry["role"] == "supply":
            continue
        shares = [value / entry["total_F"] for value in entry["to_F"].values() if value > 0]
        assert min(shares) > 100 * CHARGE_REL_BOUND, (net, shares)
        assert charges[net] == pytest.approx(entry["total_F"], rel=CHARGE_REL_BOUND), (cell, net)
        assert math.isclose(sum(entry["to_F"].values()), entry["total_F"], rel_tol=1e-12)


@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_the_netlist_in_the_projects_dc_deck_gives_the_cells_function(extracted_run, cell, tmp_path):
    outcome, _ = extracted_run
    view = header.cell_view(header.shipped_library(), cell)
    check_function(read_subckt(outcome.netlist, cell), view.output, view.function, Corner(1.2), outcome.netlist,
                   tmp_path / "truth")


# ---------------------------------------------------------------- a failing cell (slow)

def faulted_kit_netlist(tmp_path: Path) -> Path:
    """A copy of the kit's netlist in which XN0 of sg13g2_inv_1 is twice as wide."""
    text = paths.stdcell_spice().read_text()
    start = text.index(".subckt sg13g2_inv_1 ")
    end = text.index(".ends", start)
    body = text[start:end].replace("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n", "XN0 Y A VSS VSS sg13_lv_nmos w=1.48u")
    assert body != text[start:end]
    target = tmp_path / "faulted.spice"
    target.write_text(bug_header("w of XN0 in sg13g2_inv_1 doubled") + text[:start] + body + text[end:])
    return target


@pytest.mark.slow
def test_a_cell_that_differs_from_the_kit_fails_alone_and_is_not_written(tmp_path):
    outcome = extracted.extract_netlists(["sg13g2_inv_1", "sg13g2_nand2_1"], tmp_path / "out", tmp_path / "runs", 2,
                                         kit_netlist=faulted_kit_netlist(tmp_path))
    assert [r.cell for r in outcome.failed] == ["sg13g2_inv_1"]
    reason = outcome.failed[0].reason
    assert reason.startswith("sg13g2_inv_1: w differs") and "w=0.74 um l=0.13 um (X0)" in reason and "w=1.48 um l=0.13 um (XN0)" in reason
    assert "netgen: property mismatch in sg13g2_inv_1" in reason
    assert list(read_subckts(outcome.netlist)) == ["sg13g2_nand2_1"]
    record = json.loads(outcome.record.read_text())["cells"]
    assert record["sg13g2_inv_1"]["written"] is False and record["sg13g2_nand2_1"]["written"] is True


@pytest.mark.slow
def test_the_command_exits_1_naming_a_cell_it_cannot_extract(tmp_path, capsys):
    status = cli.main(["extract-netlists", "--cells", "sg13g2_inv_1", "sg13g2_nocell_1", "--out", str(tmp_path / "out"),
                       "--work", str(tmp_path / "runs"), "--jobs", "2", "--quiet"])
    captured = capsys.readouterr()
    assert status == 1
    assert "left out of the netlist, failing the layout check: sg13g2_nocell_1" in captured.err
    assert re.search(r"^FAIL  sg13g2_nocell_1: ", captured.out, re.M)
    assert list(read_subckts(tmp_path / "out" / extracted.NETLIST_NAME)) == ["sg13g2_inv_1"]


@pytest.mark.slow
def test_a_garbled_gds_fails_naming_the_cell_and_magic(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bug_header("garbled GDS").encode() + b"this is not a GDS stream\n" * 20)
    result = extracted.extract_cell("sg13g2_inv_1", paths.stdcell_spice(), garbled, tmp_path / "runs")
    assert not result.ok and result.reason.startswith("sg13g2_inv_1: magic")


# ---------------------------------------------------------------- a planted fault in the record (slow)

PATCH = ROOT / "tests" / "patches" / "extracted_record_drops_coupling.patch"


@pytest.mark.slow
def test_a_record_without_the_coupling_capacitors_fails_the_charge_run(tmp_path):
    """The planted patch (its first lines say it is a deliberate test bug) leaves the coupling
    capacitors out of the record's totals; the copy's command runs in a subprocess. Against the
    ngspice charge run, every cell's output net misses the bound, and the netlist is the same."""
    from planted import patched_copy

    src = patched_copy(PATCH, ROOT / "src" / "pisublib", tmp_path / "patched")
    out = tmp_path / "out"
    subprocess.run([sys.executable, "-m", "pisublib.cli", "extract-netlists", "--out", str(out), "--work",
                    str(out / "runs"), "--jobs", "2", "--quiet"], env={**os.environ, "PYTHONPATH": str(src)},
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    record = json.loads((out / extracted.RECORD_NAME).read_text())["cells"]
    for cell in CELLS:
        charges = simulated_charges(out / extracted.NETLIST_NAME, cell, tmp_path / "charge" / cell)
        output = [net for net, entry in record[cell]["capacitance"].items() if entry["role"] == "output"]
        assert len(output) == 1
        total = record[cell]["capacitance"][output[0]]["total_F"]
        assert abs(charges[output[0]] / total - 1) > CHARGE_REL_BOUND, (cell, charges[output[0]], total)


def test_netgens_schematic_of_an_extracted_netlist_holds_its_transistors_and_no_capacitor(tmp_path):
    """verify/layout's gate gives netgen the characterised netlist with its capacitors left out
    (the kit's netgen set-up has no C class): the same transistors, no C line; a plain netlist as it is."""
    from pisublib.kit import paths as kit_paths
    from pisublib.kit.netlist import read_subckts
    from pisublib.layout.extracted import devices_only_netlist

    extracted = tmp_path / "x.spice"
    extracted.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n"
                         "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nX1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                         "C0 A Y 7.2e-17\nC1 Y VSS 2.1e-16\n.ends\n")
    out = devices_only_netlist(extracted, tmp_path / "devices.spice")
    before, after = read_subckts(extracted)["sg13g2_inv_1"], read_subckts(out)["sg13g2_inv_1"]
    assert after.transistors == before.transistors and len(before.passives) == 2 and after.passives == ()
    assert not any(line.startswith("C") for line in out.read_text().splitlines())
    assert devices_only_netlist(kit_paths.stdcell_spice(), tmp_path / "p.spice") == kit_paths.stdcell_spice()
