"""Every device set the extractor characterises, at every corner, is either written or left out by
name: a parameter file that drops a corner's sets or one set fails device playback, the parameter
checks and the corner order, naming the set and the corner.

The parameter files are copies of the build's (the extract step's output; their sweeps are read
where the build keeps them). The parameter checks' ngspice deck is replaced here by values equal
to each written set (and corner-order currents in order), so that these tests judge only which
sets a file accounts for; the deck itself is run by tests/test_param_checks.py and
tests/test_extract.py.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from pisublib.characterize.corner import MOS_CORNERS
from pisublib.extract import param_checks as pc
from pisublib.extract.devices import extraction_devices
from pisublib.extract.params_file import coverage_problems, file_name, params_of, read_params, run_dir_of
from pisublib.kit.paths import stdcell_spice
from pisublib.verify import device_playback
from pisublib.verify.run_checks import parameter_checks

CURRENTS = {   # corner -> model -> a current in order (ff above tt above ss; sf slow n, fast p)
    "mos_tt": {"sg13_lv_nmos": 1.2e-9, "sg13_lv_pmos": 3.0e-9},
    "mos_ss": {"sg13_lv_nmos": 0.9e-10, "sg13_lv_pmos": 2.4e-10},
    "mos_ff": {"sg13_lv_nmos": 7.2e-9, "sg13_lv_pmos": 2.4e-8},
    "mos_sf": {"sg13_lv_nmos": 3.4e-10, "sg13_lv_pmos": 8.7e-9},
    "mos_fs": {"sg13_lv_nmos": 2.9e-9, "sg13_lv_pmos": 8.8e-10},
}
TT_SET = "sg13_lv_pmos W1u L0.13u ng1"


@pytest.fixture(scope="module")
def expected_labels() -> list[str]:
    return [d.label for d in extraction_devices(stdcell_spice())]


def copy_files(build_dir: Path, out: Path) -> Path:
    """The build's five parameter files under out/extract, each naming the build's sweeps."""
    extract = out / "extract"
    extract.mkdir(parents=True)
    for mos in MOS_CORNERS:
        src = build_dir / "extract" / file_name(mos, 25.0)
        data = read_params(src)
        data["run_dir"] = str(run_dir_of(data, src))
        (extract / file_name(mos, 25.0)).write_text(json.dumps(data))
    return extract


def edit(extract: Path, mos: str, change) -> None:
    path = extract / file_name(mos, 25.0)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def empty(data: dict) -> None:
    data["devices"], data["left_out"] = [], []


def drop_tt_set(data: dict) -> None:
    data["devices"] = [e for e in data["devices"] if e["label"] != TT_SET]


@pytest.fixture
def fake_deck(monkeypatch, tmp_path):
    """check_devices answers with each written set's own parameters (every row passes) and with
    CURRENTS for the corner order; it records the devices asked for."""
    asked = {}

    def answer(devices, corner, run_dir):
        data = read_params(tmp_path / "extract" / file_name(corner.mos, 25.0))
        by_key = {e["key"]: params_of(e, data["vt"], "copy") for e in data["devices"]}
        asked[corner.mos] = [d.label for d in devices]
        out = {}
        for d in devices:
            p = by_key.get(d.key)
            values = (p.m, p.eta, p.gamma, p.vth0, p.i0) if p else (1.4, 0.08, 0.15, 0.5, 1e-6)
            out[d.key] = pc.CheckValues(d.label, corner.mos, *values[:4], CURRENTS[corner.mos][d.model],
                                        values[4], data["vt"])
        return out
    monkeypatch.setattr(pc, "check_devices", answer)
    return asked


def test_the_build_files_account_for_every_set(build_dir, expected_labels):
    for mos in MOS_CORNERS:
        data = read_params(build_dir / "extract" / file_name(mos, 25.0))
        assert coverage_problems(data, expected_labels, mos) == []


def test_coverage_names_each_set_missing_repeated_or_unknown(expected_labels):
    data = dict(devices=[dict(label=label) for label in expected_labels[1:]] + [dict(label=expected_labels[2])],
                left_out=[dict(label="sg13_lv_nmos W9u L0.13u ng1")])
    assert coverage_problems(data, expected_labels, "mos_sf (f.json)") == [
        f"mos_sf (f.json): {expected_labels[0]} is neither written nor left out",
        f"mos_sf (f.json): {expected_labels[2]} stands 2 times among the written and left-out sets",
        "mos_sf (f.json): sg13_lv_nmos W9u L0.13u ng1 is not a device set the extractor characterises"]


def test_the_checks_pass_on_the_copied_files(build_dir, tmp_path, fake_deck):
    extract = copy_files(build_dir, tmp_path)
    params, order = parameter_checks(tmp_path, tmp_path / "work")
    assert params.passed and order.passed, (params.summary, order.summary)
    verdict, items, listed = device_playback.playback_gate(extract)
    assert verdict.passed, verdict.summary()
    assert set(fake_deck) == set(MOS_CORNERS)


@pytest.mark.parametrize("fault", ["mos_ss emptied", "one mos_tt set deleted"])
def test_a_corner_or_a_set_missing_from_a_file_fails_each_check_naming_it(build_dir, tmp_path, fake_deck,
                                                                           expected_labels, fault):
    extract = copy_files(build_dir, tmp_path)
    if fault == "mos_ss emptied":
        edit(extract, "mos_ss", empty)
        named = [f"mos_ss (subthreshold_mos_ss_25C.json): {label} is neither written nor left out"
                 for label in expected_labels]
    else:
        edit(extract, "mos_tt", drop_tt_set)
        named = [f"mos_tt (subthreshold_mos_tt_25C.json): {TT_SET} is neither written nor left out"]
    params, order = parameter_checks(tmp_path, tmp_path / "work")
    assert not params.passed and not order.passed
    for line in named:
        assert line in params.summary and line in order.summary
    assert params.summary.count("neither written nor left out") == len(named)
    verdict, _, _ = device_playback.playback_gate(extract)
    assert not verdict.passed
    assert [m for m in verdict.misses if "neither written" in m] == named
