"""`pisublib scale` refuses what it must refuse, naming why, and then writes nothing.

Inputs are the job's own (nominal library, parameter file, the one reference and the node
capacitances' fit record, made by `make scaled` when missing); each case changes one of them: the
kit's shipped library as NOMINAL, a parameter file of another corner, a supply just outside the
domain on either side, a garbled parameter file, a missing reference, a fit record that is missing
or garbled, a leave-out list that is missing or garbled (an arc is one timing group's output edge:
cell, related pin, when, output edge).
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from pisublib import cli, scale_job
from pisublib.characterize.corner import Corner
from pisublib.kit import paths
from pisublib.models import scale


def _args(build: Path, out: Path, nominal: Path | None = None, params: Path | None = None,
          supply: float = scale_job.SAMPLE_SUPPLY, refs: list[Path] | None = None,
          left_out: Path | None = None, fit: Path | None = None) -> list[str]:
    return ["scale", str(nominal or build / "lib" / f"{Corner(1.20).liberty_name}.lib"),
            "--params", str(params or scale_job.params_file(build, "mos_tt", 25.0)),
            "--references", *[str(p) for p in (refs or scale_job.reference_paths(build))],
            "--fit", str(fit or scale_job.fit_path(build)),
            "--supply", str(supply), "--out", str(out)] + (["--left-out", str(left_out)] if left_out else [])


def _refused(argv: list[str], out: Path, capsys, words: str) -> None:
    assert cli.main(argv) == 1
    err = capsys.readouterr().err
    assert "pisublib scale: error" in err and words in err, err
    assert not out.exists(), f"{out} was written"


def test_the_unchanged_inputs_are_written(scaled_libraries, build_dir, tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(_args(build_dir, out)) == 0
    name = Corner(scale_job.SAMPLE_SUPPLY).liberty_name
    assert (out / name / "00_header.lib").is_file() and (out / f"{name}.json").is_file()
    record = json.loads((out / f"{name}.json").read_text())
    templates = [g["template"] for g in record["grids"]]
    assert templates and len(set(templates)) == len(templates)
    assert record["cells"] and all(c["template"] in templates for c in record["cells"])


def test_the_shipped_library_is_refused(scaled_libraries, build_dir, tmp_path, capsys):
    shipped = paths.shipped_liberty("typ_1p20V_25C")
    _refused(_args(build_dir, tmp_path / "out", nominal=shipped), tmp_path / "out", capsys, "never reads the kit")


def test_a_parameter_file_of_another_corner_is_refused(scaled_libraries, build_dir, tmp_path, capsys):
    data = json.loads(scale_job.params_file(build_dir, "mos_tt", 25.0).read_text())
    data["corner"] = "mos_ff"
    other = tmp_path / "subthreshold_mos_ff_25C.json"
    other.write_text(json.dumps(data))
    _refused(_args(build_dir, tmp_path / "out", params=other), tmp_path / "out", capsys, "mos_ff")


def domain_ends(build: Path) -> tuple[float, float]:
    """The domain's ends from the job's inputs, worked out here: the parameter file's box in |Vgs| and
    1 mV below the least Vth0 of the sets the reference's cells use."""
    from pisublib.kit.netlist import read_subckt
    from pisublib.liberty.reader import read_library
    from pisublib.models.stack import device_of

    data = json.loads(scale_job.params_file(build, "mos_tt", 25.0).read_text())
    vth = {e["key"]: e["vth0"] for e in data["devices"]}
    cells = read_library(scale_job.reference_paths(build)[0]).cells
    used = [vth[device_of(t).key] for c in cells for t in read_subckt(paths.stdcell_spice(), c).transistors]
    return float(data["box"]["vgs"][0]), min(float(data["box"]["vgs"][1]), min(used) - 1e-3)


@pytest.mark.parametrize("end", [0, 1])
def test_a_supply_just_outside_the_domain_is_refused(scaled_libraries, build_dir, tmp_path, capsys, end):
    lo, hi = domain_ends(build_dir)
    supply = lo - 0.001 if end == 0 else hi + 0.001
    _refused(_args(build_dir, tmp_path / "out", supply=supply), tmp_path / "out", capsys, "outside scale's domain")


def test_the_domain_reaches_the_gates_lowest_supply(scaled_libraries, build_dir):
    lo, hi = domain_ends(build_dir)
    assert lo <= min(scale_job.GATE_SUPPLIES) and max(scale_job.GATE_SUPPLIES) <= hi


def test_a_garbled_parameter_file_is_refused(scaled_libraries, build_dir, tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(scale_job.params_file(build_dir, "mos_tt", 25.0).read_text()[:-200])
    _refused(_args(build_dir, tmp_path / "out", params=garbled), tmp_path / "out", capsys, "cannot read")


def test_a_missing_reference_is_refused(scaled_libraries, build_dir, tmp_path, capsys):
    _refused(_args(build_dir, tmp_path / "out", refs=[tmp_path / "none.lib"]), tmp_path / "out", capsys, "none.lib")


def test_a_missing_fit_record_is_refused(scaled_libraries, build_dir, tmp_path, capsys):
    _refused(_args(build_dir, tmp_path / "out", fit=tmp_path / "none.json"), tmp_path / "out", capsys,
             "cannot read the node capacitances' fit record")


@pytest.mark.parametrize("cut", [10, 200])
def test_a_garbled_fit_record_is_refused(scaled_libraries, build_dir, tmp_path, capsys, cut):
    garbled = tmp_path / "node_fit.json"
    garbled.write_text(scale_job.fit_path(build_dir).read_text()[:-cut])
    _refused(_args(build_dir, tmp_path / "out", fit=garbled), tmp_path / "out", capsys, "node_fit.json")


def test_a_missing_leave_out_list_is_refused(scaled_libraries, build_dir, tmp_path, capsys):
    _refused(_args(build_dir, tmp_path / "out", left_out=tmp_path / "none.json"), tmp_path / "out", capsys,
             "cannot read the leave-out list")


@pytest.mark.parametrize("miss", [dict(cell="sg13g2_nor2_1", pin="A", out_edge="rise"),         # no when
                                  dict(cell="sg13g2_nor2_1", when="", out_edge="rise")])         # no pin
def test_a_garbled_leave_out_list_is_refused(scaled_libraries, build_dir, tmp_path, capsys, miss):
    garbled = tmp_path / "left_out.json"
    garbled.write_text(json.dumps(dict(misses=[dict(cell="sg13g2_inv_1", pin="A", when="", out_edge="fall"), miss])))
    _refused(_args(build_dir, tmp_path / "out", left_out=garbled), tmp_path / "out", capsys,
             "cannot read the leave-out list")


def test_the_leave_out_list_names_each_arc_by_its_timing_group(tmp_path):
    listed = tmp_path / "left_out.json"
    listed.write_text(json.dumps(dict(misses=[
        dict(cell="sg13g2_xor2_1", pin="A", when="B", state="B", out_edge="rise", vdd=0.25),
        dict(cell="sg13g2_xor2_1", pin="A", when="", state="!B", out_edge="rise", vdd=0.25),
        dict(cell="sg13g2_xor2_1", pin="A", when="B", state="B", out_edge="rise", vdd=0.27)])))
    assert scale_job.read_left_out(listed) == {("sg13g2_xor2_1", "A", "B", "rise"), ("sg13g2_xor2_1", "A", "", "rise")}
    for text in ("{", "[]", json.dumps(dict(misses=[dict(cell="c", pin="A", out_edge="rise")]))):
        listed.write_text(text)
        with pytest.raises(scale.ScaleError, match="cannot read the leave-out list"):
            scale_job.read_left_out(listed)


def test_a_refused_supply_among_several_writes_none_of_them(scaled_libraries, build_dir, tmp_path, capsys):
    """Guards the order of scale's CLI (every supply solved before any is written): the sample supply
    first, then one just past the domain's upper end; nothing is written for either."""
    lo, hi = domain_ends(build_dir)
    out = tmp_path / "out"
    argv = _args(build_dir, out)
    at = argv.index("--supply")
    argv[at + 1:at + 2] = [str(scale_job.SAMPLE_SUPPLY), str(hi + 0.001)]
    _refused(argv, out, capsys, "outside scale's domain")
