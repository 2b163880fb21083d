"""The libraries the main job writes: pisublib.libraries.WRITTEN against the Makefile's lists, the
names each netlist kind and point give, and the checks that run on each."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from pisublib import libraries
from pisublib.characterize.corner import Corner
from pisublib.kit import header
from pisublib.verify import run_checks

ROOT = Path(__file__).resolve().parent.parent


def _make_list(text: str, name: str) -> list[str]:
    m = re.search(rf"^{name}\s*:?=\s*((?:.*\\\n)*.*)$", text, re.MULTILINE)
    assert m is not None, f"the Makefile sets no {name}"
    return m.group(1).replace("\\\n", " ").split()


def test_the_makefile_writes_the_libraries_the_checks_judge():
    text = (ROOT / "Makefile").read_text()
    listed = _make_list(text, "LIBS") + _make_list(text, "XLIBS") + _make_list(text, "CORNER_LIBS")
    assert listed == [w.name for w in libraries.WRITTEN]
    assert run_checks.LIBRARIES == libraries.LIBRARIES


def test_names_say_which_netlist_made_each_library():
    names = {w.label: w.name for w in libraries.WRITTEN}
    assert names["1p20V"] == "sg13g2_pisublib_tt_1p20V_25C"
    assert names["1p20V_extracted"] == "sg13g2_pisublib_extracted_tt_1p20V_25C"
    assert Corner(1.08, "mos_ss", 125.0).library_name("extracted") == "sg13g2_pisublib_extracted_ss_1p08V_125C"
    assert names["ff_1p32V_m40C_extracted"] == "sg13g2_pisublib_extracted_ff_1p32V_m40C"
    assert all(("extracted" in w.name) == (w.kind == "extracted") for w in libraries.WRITTEN)
    assert len(set(names.values())) == len(names)


def test_the_extracted_libraries_stand_at_the_shipped_points_the_issue_names():
    """Typical 1.20 and 1.50 V at 25 C and fast 1.32 V at -40 C, each at its cornerMOSlv section (the
    slow 1.08 V point is left out, UNMET.md); 0.30 V (typical) is at no shipped point."""
    points = {(w.mos, w.vdd, w.temperature): header.shipped_point(w.mos, w.vdd, w.temperature)
              for w in libraries.WRITTEN if w.kind == "extracted"}
    assert {p.key for p in points.values() if p} == {"typ_1p20V_25C", "typ_1p50V_25C", "fast_1p32V_m40C"}
    assert points[("mos_tt", 0.30, 25.0)] is None


def test_every_written_library_gets_the_per_library_checks_and_the_shipped_ones_the_kit_median(tmp_path):
    for w in libraries.WRITTEN:
        (tmp_path / "lib").mkdir(exist_ok=True)
        (tmp_path / "lib" / f"{w.name}.lib").write_text("library (x) {\n}\n")
    names = [name for name, _ in run_checks.planned_checks(tmp_path, 1)]
    for w in libraries.WRITTEN:
        for gate in ("lint", "unseen points", "entry types", "OpenSTA reads Liberty and SDF",
                     "Yosys maps the adder, proved equal to the RTL"):
            assert f"{gate} [{w.label}]" in names
        assert (f"kit median [{w.label}]" in names) == w.at_shipped_point
    assert "timed paths [every library]" in names
    assert "layout vs netlist [kit GDS]" in names


def test_an_unknown_label_is_refused_naming_the_valid_ones():
    with pytest.raises(KeyError, match="1p20V_extracted"):
        libraries.by_label("nokit_1p20V")


def test_each_written_library_at_a_shipped_point_carries_that_points_header(written_libraries):
    """The libraries `make` wrote (plain and extracted) at the kit's shipped points: operating
    conditions, process, voltage, temperature, thresholds, slew derate, units and every shipped index
    value, against the shipped file of the point (tests/test_corners.py's comparison)."""
    from test_corners import BUILT, assert_header_is_the_shipped_one

    judged = []
    for w in libraries.WRITTEN:
        point = w.corner.shipped_point
        if point is None:
            continue
        assert BUILT[point.key][1:] == (w.vdd, w.temperature)
        assert_header_is_the_shipped_one(written_libraries[w.label], point.key)
        judged.append(w.label)
    assert judged == ["1p20V", "1p20V_extracted", "1p50V_extracted", "ff_1p32V_m40C_extracted"]


def test_each_written_librarys_comment_names_its_netlist_and_corner(written_libraries, build_dir):
    """The comment names the cornerMOSlv section and the netlist (plain kit netlist or the extracted
    one, with its path); the job's record names the same netlist, kind and point."""
    import json

    from pisublib.liberty.reader import read_library

    for w in libraries.WRITTEN:
        lib = read_library(written_libraries[w.label])
        comment = lib.group.attribute("comment").value
        record = json.loads((build_dir / "results" / f"{w.name}.json").read_text())
        assert f"cornerMOSlv {w.mos}" in comment
        assert (record["netlist_kind"], record["mos"], record["temperature"], record["vdd"]) == \
            (w.kind, w.mos, w.temperature, w.vdd)
        if w.kind == "extracted":
            assert record["netlist"].endswith("sg13g2_stdcell_extracted.spice") and "extracted" in comment
        else:
            assert record["netlist"].endswith("sg13g2_stdcell.spice")
