"""The check runner: a check that cannot run fails; the unmet list holds the measured misses."""
from __future__ import annotations

import json

import pytest

from pisublib.kit.paths import stdcell_spice

from pisublib import unmet
from pisublib.verify import run_checks


def test_missing_libraries_fail_naming_them(tmp_path):
    with pytest.raises(FileNotFoundError, match="make libs"):
        run_checks.library_paths(tmp_path)


def test_a_check_that_raises_is_a_failing_result_never_a_pass():
    def boom():
        raise RuntimeError("tool crashed")
    result = run_checks.guarded("some gate", "1p20V", boom)
    assert not result.passed and "tool crashed" in result.summary


@pytest.mark.slow
def test_garbled_and_removed_library_fail_lint_and_unseen(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    # the job's records are present and valid, so the failure comes from the library alone
    (tmp_path / "results").mkdir()
    arcs = [["sg13g2_inv_1", "A", "", "rise"], ["sg13g2_inv_1", "A", "", "fall"]]
    for name in ("garbled", "removed"):
        (tmp_path / "results" / f"{name}.json").write_text(json.dumps({"arcs": arcs, "left_out": [], "netlist": str(KIT_NETLIST)}))
    for gate, body in (("lint", lambda p: run_checks.lint_check("x", p)),
                       ("unseen", lambda p: run_checks.unseen_check("x", p, tmp_path, tmp_path / "w", 1)),
                       ("entry", lambda p: run_checks.entry_types_check("x", p, tmp_path / "e"))):
        for path in (garbled, tmp_path / "removed.lib"):
            result = run_checks.guarded(gate, "x", lambda: body(path))
            assert not result.passed, f"{gate} passed on {path.name}"


LIBS = run_checks.LIBRARIES
KIT_NETLIST = stdcell_spice()


def _build(tmp_path, records=None, checks=None):
    """A build folder with a record per library and a checks.json; None writes the default."""
    (tmp_path / "results").mkdir(exist_ok=True)
    miss = dict(library=LIBS["1p20V"], cell="sg13g2_inv_1", pin="A", when="", state="", in_edge="rise",
                out_edge="fall", quantity="delay", slew=1e-9, load=1.2e-14, predicted=1.0, measured=1.2,
                relative_error=1 / 6, allowed=0.06)
    when_miss = dict(miss, cell="sg13g2_xor2_1", when="B", state="B", in_edge="fall", out_edge="rise",
                     quantity="transition", relative_error=0.0723)
    state_miss = dict(miss, cell="sg13g2_xor2_1", state="!B", in_edge="rise", out_edge="rise", relative_error=0.0645)
    kit_miss = dict(library=LIBS["1p20V_extracted"], cell="sg13g2_mux2_1", pin="S", when="", state=None,
                    in_edge=None, out_edge="fall", quantity="kit median of cell_fall", slew=None, load=None,
                    predicted=None, measured=None, relative_error=0.166, allowed=0.10, check="kit median",
                    table="sg13g2_mux2_1 S->X cell_fall")
    if records is None:
        records = {name: {"left_out": []} for name in LIBS.values()}
        records.update({LIBS["1p20V"]: {"left_out": [miss, when_miss]}, LIBS["0p30V"]: {"left_out": [state_miss]},
                        LIBS["1p20V_extracted"]: {"left_out": [kit_miss]}})
    for name, record in records.items():
        (tmp_path / "results" / f"{name}.json").write_text(json.dumps(record))
    (tmp_path / "reports").mkdir(exist_ok=True)
    checks = checks if checks is not None else [
        dict(gate="kit median", subject="1p20V", passed=False, summary="median 26 %", figures={}),
        dict(gate="unseen points", subject="0p30V", passed=True, summary="PASS",
             figures=dict(listed_misses=["x at (1 ns, 1 fF): error 9.0 % (bound 5.0 %), below the declared min_capacitance"]))]
    (tmp_path / "reports" / "checks.json").write_text(json.dumps(checks))
    (tmp_path / "scale").mkdir(exist_ok=True)
    scaled_miss = dict(miss, library="sg13g2_pisublib_tt_0p25V_25C", cell="sg13g2_nor2_1", in_edge="fall",
                       out_edge="rise", relative_error=0.0512, measured=1.0, allowed=0.05, vdd=0.25)
    (tmp_path / "scale" / "left_out.json").write_text(json.dumps(dict(
        check_supplies=[0.25], misses=[scaled_miss],
        cells_left_out=[dict(cell="sg13g2_buf_8", reason="a two-stage cell", vdd=0.25)],
        floors=[dict(vdd=0.25, cell="sg13g2_inv_1", scaled_floor=20e-15, direct_floor=10e-15,
                     probe_loads=[1e-15, 64e-15])])))
    md = tmp_path / "UNMET.md"
    md.write_text("# Unmet\n- a row\n")
    return md


def test_unmet_list_prints_each_measured_miss_and_each_failed_check(tmp_path):
    text = unmet.render(_build(tmp_path), tmp_path)
    assert "- a row" in text
    assert "sg13g2_inv_1 pin A output fall (input rise) delay" in text and "16.7 %" in text
    assert "sg13g2_xor2_1 pin A when B output rise (input fall, state B) transition" in text and "7.2 %" in text
    assert "sg13g2_xor2_1 pin A output rise (input rise, state !B) delay" in text and "6.5 %" in text
    assert "left out of the written library" in text
    assert (f"{LIBS['1p20V_extracted']} sg13g2_mux2_1 pin S output fall: kit median of cell_fall 16.6 % against "
            "the kit's shipped table of the library's point (limit 10 %), left out of the written library") in text
    assert "check kit median (1p20V) failed: median 26 %" in text
    assert "below the declared min_capacitance" in text
    assert "sg13g2_nor2_1 pin A output rise (input fall) delay" in text and "5.1 %" in text
    assert "scale: left out of every scaled library (leave-out check at 0.25 V)" in text
    assert "scale: cell sg13g2_buf_8 left out at 0.25 V: a two-stage cell" in text
    assert "scale: sg13g2_inv_1 at 0.25 V: scaled load floor 20 fF against the direct 10 fF, 2.00 times" in text


@pytest.mark.parametrize("garble", ["no UNMET.md", "no record", "record without left_out", "record not JSON",
                                    "no checks.json", "empty checks.json", "no scale list", "scale list not JSON",
                                    "scale list without misses", "scale list without floors", "a miss without its when", "a miss without its state",
                                    "a scale miss without its when"])
def test_unmet_list_with_a_missing_or_garbled_input_fails(tmp_path, garble):
    md = _build(tmp_path)
    record = json.loads((tmp_path / "results" / f"{LIBS['0p30V']}.json").read_text())
    scale_list = json.loads((tmp_path / "scale" / "left_out.json").read_text())
    if garble.startswith("a miss without its "):
        del record["left_out"][0][garble.rsplit(" ", 1)[1]]
        (tmp_path / "results" / f"{LIBS['0p30V']}.json").write_text(json.dumps(record))
    elif garble == "a scale miss without its when":
        del scale_list["misses"][0]["when"]
        (tmp_path / "scale" / "left_out.json").write_text(json.dumps(scale_list))
    elif garble == "no UNMET.md":
        md.unlink()
    elif garble == "no record":
        (tmp_path / "results" / f"{LIBS['0p30V']}.json").unlink()
    elif garble == "record without left_out":
        (tmp_path / "results" / f"{LIBS['0p30V']}.json").write_text("{}")
    elif garble == "record not JSON":
        (tmp_path / "results" / f"{LIBS['0p30V']}.json").write_text("{")
    elif garble == "no checks.json":
        (tmp_path / "reports" / "checks.json").unlink()
    elif garble == "no scale list":
        (tmp_path / "scale" / "left_out.json").unlink()
    elif garble == "scale list not JSON":
        (tmp_path / "scale" / "left_out.json").write_text("{")
    elif garble == "scale list without misses":
        (tmp_path / "scale" / "left_out.json").write_text(json.dumps(dict(cells_left_out=[])))
    elif garble == "scale list without floors":
        del scale_list["floors"]
        (tmp_path / "scale" / "left_out.json").write_text(json.dumps(scale_list))
    else:
        (tmp_path / "reports" / "checks.json").write_text("[]")
    # a miss record without a field the row prints raises KeyError, which `pisublib unmet` reports as
    # "cannot make the unmet list" (test_the_unmet_command_exits_non_zero_when_it_cannot_make_the_list)
    with pytest.raises((unmet.UnmetError, KeyError) if garble.startswith("a ") else unmet.UnmetError):
        unmet.render(md, tmp_path)


def test_the_unmet_command_exits_non_zero_when_it_cannot_make_the_list(tmp_path, capsys):
    from pisublib import cli

    assert cli.main(["unmet", "--build", str(tmp_path), "--unmet", str(tmp_path / "UNMET.md")]) == 1
    assert "cannot make the unmet list" in capsys.readouterr().err
    md = _build(tmp_path)
    assert cli.main(["unmet", "--build", str(tmp_path), "--unmet", str(md)]) == 0
    capsys.readouterr()
    path = tmp_path / "results" / f"{LIBS['1p20V']}.json"
    record = json.loads(path.read_text())
    del record["left_out"][1]["when"]
    path.write_text(json.dumps(record))
    assert cli.main(["unmet", "--build", str(tmp_path), "--unmet", str(md)]) == 1
    assert "cannot make the unmet list" in capsys.readouterr().err


def _row(rel: float, measured: float = 1e-9):
    from pisublib.verify.unseen import Comparison
    return Comparison("L", "c", "A", "rise", "delay", 1e-10, 1e-15, measured * (1 + rel), measured, "fall", "fall")


def test_reported_greatest_error_in_both_orders():
    small, large = _row(0.01), _row(0.03, measured=1e-12)
    for rows in ([small, large], [large, small]):
        assert run_checks.greatest_error(rows) == pytest.approx(0.03)
        assert run_checks.greatest_error(rows, relative=False) == pytest.approx(0.01e-9)


def test_greatest_error_of_no_rows_is_an_error_never_a_zero():
    with pytest.raises(ValueError, match="no rows"):
        run_checks.greatest_error([])


@pytest.mark.parametrize("record", [None, {"arcs": []}, {"left_out": []}])
def test_the_gate_without_the_jobs_record_fails(tmp_path, record):
    (tmp_path / "results").mkdir()
    lib = tmp_path / "L.lib"
    if record is not None:
        (tmp_path / "results" / "L.json").write_text(json.dumps(record))
    with pytest.raises((FileNotFoundError, KeyError)):
        run_checks.job_record(tmp_path, lib)


def test_one_arc_missing_at_one_supply_fails_that_supply_alone(tmp_path, monkeypatch):
    """The gate runs per written library: a single arc's single row just past the bound at 0.30 V
    (the `when B` group of xor2's pin A, output rise) fails the 0.30 V verdict, while 1.20 V (every
    row inside) passes. Arcs are (cell, pin, when, output edge), read from the job's record."""
    from pisublib.verify import unseen
    from pisublib.verify.unseen import Comparison

    other = {"rise": "fall", "fall": "rise"}
    arcs = [["sg13g2_xor2_1", "A", w, e] for w in ("!B", "B", "") for e in ("rise", "fall")]
    arcs += [["sg13g2_nand2_1", p, "", e] for p in "AB" for e in ("rise", "fall")]
    (tmp_path / "results").mkdir()
    libs = {}
    for label, name in LIBS.items():
        (tmp_path / "results" / f"{name}.json").write_text(json.dumps({"arcs": arcs, "left_out": [], "netlist": str(KIT_NETLIST)}))
        libs[label] = tmp_path / f"{name}.lib"

    def row(lib, c, p, w, e, predicted=1.01e-9, **kw):
        return Comparison(lib, c, p, other[e], "delay", 1e-10, 1e-14, predicted, 1e-9, e, e, when=w, **kw)

    def rows_for(lib_path):
        rows = [row(lib_path.stem, *a) for a in arcs]
        if "0p30V" in lib_path.stem:
            rows[arcs.index(["sg13g2_xor2_1", "A", "B", "rise"])] = row(lib_path.stem, "sg13g2_xor2_1", "A", "B",
                                                                        "rise", predicted=1.0501e-9)
        node = row(lib_path.stem, "sg13g2_nand2_1", "A", "", "fall", predicted=1e-9, gated=False, on_grid=True)
        return rows + [node]

    def fake_check(lib_path, work, jobs, netlist=None, expected=None, left_out=frozenset()):
        rows = rows_for(lib_path)
        return unseen.judge_unseen(rows, expected, left_out), rows
    monkeypatch.setattr(unseen, "check_library", fake_check)
    results = {label: run_checks.unseen_check(label, lib, tmp_path, tmp_path / "w", 1) for label, lib in libs.items()}
    assert results["1p20V"].passed, results["1p20V"].summary
    assert not results["0p30V"].passed
    assert "sg13g2_xor2_1 A when B output rise, input fall, delay" in results["0p30V"].summary
    assert "1 failing" in results["0p30V"].summary
    assert set(results["1p20V"].figures["per_cell"]) == {"sg13g2_xor2_1", "sg13g2_nand2_1"}


def _left_out(cell, pin, when, out_edge):
    return dict(library="L", cell=cell, pin=pin, when=when, state="", in_edge=out_edge, out_edge=out_edge,
                quantity="delay", slew=1e-10, load=1e-14, predicted=1.2e-9, measured=1e-9, relative_error=0.2,
                allowed=5e-11)


@pytest.mark.parametrize("when, passes", [("!B", True), ("", False), ("B", False)])
def test_a_left_out_arc_is_read_with_its_when(tmp_path, monkeypatch, when, passes):
    """The record leaves out xor2's `when !B` group on output fall and the library lacks it: the
    gate passes. The same miss recorded for another group of the pin fails: the arc is then neither
    in the library nor left out, and the named group is both."""
    from pisublib.verify import unseen
    from pisublib.verify.unseen import Comparison

    arcs = [["sg13g2_xor2_1", "A", w, e] for w in ("!B", "") for e in ("rise", "fall")]
    (tmp_path / "results").mkdir()
    lib = tmp_path / f"{LIBS['1p20V']}.lib"
    (tmp_path / "results" / f"{lib.stem}.json").write_text(json.dumps(
        {"arcs": arcs, "left_out": [_left_out("sg13g2_xor2_1", "A", when, "fall")], "netlist": str(KIT_NETLIST)}))
    assert run_checks.miss_key(_left_out("sg13g2_xor2_1", "A", when, "fall")) == ("sg13g2_xor2_1", "A", when, "fall")

    def fake_check(lib_path, work, jobs, netlist=None, expected=None, left_out=frozenset()):
        rows = [Comparison(lib_path.stem, c, p, e, "delay", 1e-10, 1e-14, 1e-9, 1e-9, e, e, when=w)
                for c, p, w, e in arcs if (w, e) != ("!B", "fall")]
        rows.append(Comparison(lib_path.stem, "sg13g2_xor2_1", "A", "rise", "delay", 1e-10, 1e-15, 1e-9, 1e-9,
                               "rise", "rise", gated=False, on_grid=True))
        return unseen.judge_unseen(rows, expected, left_out), rows
    monkeypatch.setattr(unseen, "check_library", fake_check)
    result = run_checks.unseen_check("1p20V", lib, tmp_path, tmp_path / "w", 1)
    assert result.passed is passes, result.summary
    if not passes:
        assert "sg13g2_xor2_1 A when !B output fall: neither in the library nor on the left-out list" in result.summary


def test_comparisons_a_table_least_and_greatest_in_both_orders():
    from pisublib.verify.unseen import Comparison

    def rows(pin, n, when="", in_edge="rise", out_edge="fall"):
        return [Comparison("L", "c", pin, in_edge, "delay", 1e-10 * (k + 1), 1e-15, 1e-9, 1e-9, out_edge, out_edge,
                           when=when) for k in range(n)]
    few, many = rows("A", 16), rows("B", 19)
    # a when-group of pin A is its own table; a non_unate group's two input edges on one output edge are one
    when_rows = rows("A", 17, when="B", out_edge="rise")
    non_unate = rows("C", 9, in_edge="rise") + rows("C", 9, in_edge="fall")
    for ordered in (few + many + when_rows + non_unate, non_unate + when_rows + many + few):
        counts = run_checks.per_table(ordered)
        assert counts == {"c A output fall delay": 16, "c B output fall delay": 19, "c A when B output rise delay": 17,
                          "c C output fall delay": 18}
        assert run_checks.count_range(counts) == (16, 19)
    with pytest.raises(ValueError):
        run_checks.count_range({})


@pytest.mark.parametrize("order", [0, 1], ids=["worse_last", "worse_first"])
def test_per_cell_worst_is_each_cells_greatest_share_of_the_bound_in_both_orders(order):
    """Cell a: rows at 0.2 and 0.8 of the bound; cell b: 0.5. Each cell's worst, in either order."""
    from pisublib.verify.unseen import Comparison

    def row(cell, share, pin="A"):
        return Comparison("L", cell, pin, "rise", "delay", 1e-10, 1e-15, 1e-9 * (1 + 0.05 * share), 1e-9, "fall", "fall")
    rows = [row("a", 0.2), row("b", 0.5), row("a", 0.8, pin="B")]
    if order:
        rows.reverse()
    worst = run_checks.per_cell_worst(rows)
    assert set(worst) == {"a", "b"}
    assert worst["a"]["of_bound"] == pytest.approx(0.8) and " B " in worst["a"]["at"]
    assert worst["a"]["relative"] == pytest.approx(0.04)
    assert worst["b"]["of_bound"] == pytest.approx(0.5)


def test_scale_results_with_no_scaled_library_fail_every_scaled_check(tmp_path, monkeypatch):
    """Guards run_checks.scale_results' branch for a missing scaled library: the gate and every check
    of the sample library fail, each naming the missing file; none passes or goes unreported."""
    from pisublib.verify import run_checks as rc

    monkeypatch.setattr(rc, "scale_gate_check", lambda build, work, jobs: (_ for _ in ()).throw(
        FileNotFoundError("the scale gate's inputs")))
    results = rc.scale_results(tmp_path / "build", tmp_path / "work", 1)
    gates = {r.gate for r in results}
    assert {"scale: unseen supplies", "lint", "OpenSTA reads Liberty and SDF",
            "Yosys maps the adder, proved equal to the RTL", "timed paths (scaled)"} <= gates
    assert results and not any(r.passed for r in results)
    for r in results[1:]:
        assert "scaled library missing" in r.summary and "scale/lib" in r.summary, r.summary
        assert r.subject == "0p25V scaled"


def test_a_library_with_no_timeable_path_fails_the_timed_path_gate(tmp_path, monkeypatch):
    """Every path of one library lacks an arc (all listed, none run): the gate fails naming it, even
    though no row misses; the paths not run are listed as misses."""
    from pisublib.verify import timed_paths

    libs = {"1p20V": tmp_path / "a.lib", "1p20V_extracted": tmp_path / "b.lib"}
    row = timed_paths.TimedPathRow(path="chain", supply="1p20V", input_edge="rise", sta_arrival=1.0e-9,
                                   spice_arrival=1.0e-9, sta_output_edge="rise", spice_output_edge="rise")
    fall = timed_paths.TimedPathRow(path="chain", supply="1p20V", input_edge="fall", sta_arrival=1.0e-9,
                                    spice_arrival=1.0e-9, sta_output_edge="fall", spice_output_edge="fall")
    monkeypatch.setattr(run_checks, "record_netlist", lambda build, lib: KIT_NETLIST)
    monkeypatch.setattr(timed_paths, "run_libraries", lambda l, w, j: (
        [row, fall], {("chain", "1p20V", "rise"), ("chain", "1p20V", "fall")},
        ["1p20V_extracted: timed path chain not run: lacks A cell_rise"]))
    result = run_checks.timed_paths_check(libs, tmp_path, tmp_path, 1)
    assert not result.passed
    assert "no path can be timed on 1p20V_extracted" in result.summary
    assert result.figures["listed_misses"] == ["1p20V_extracted: timed path chain not run: lacks A cell_rise"]
