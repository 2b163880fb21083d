"""The variability study's draws: sigma, seed, order, the CSV file's round trip and its refusals."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from pisublib.extract.model import Params
from pisublib.kit import paths
from pisublib.models import stack
from pisublib.variability import draws as D

NMOS = D.NominalDevice("sg13g2_nand2_1", "XN0", "sg13_lv_nmos", 0.55, 7.4e-7, 1.3e-7)
PMOS = D.NominalDevice("sg13g2_nand2_1", "XP0", "sg13_lv_pmos", 0.47, 1.12e-6, 1.3e-7)
INV_N = D.NominalDevice("sg13g2_inv_1", "XN0", "sg13_lv_nmos", 0.56, 7.4e-7, 1.3e-7)


def _relative(draws, kind):
    if kind == "vth":
        return np.array([d.dvth_v / d.vth0_v for d in draws])
    if kind == "w":
        return np.array([d.w_m / d.w_nominal_m - 1 for d in draws])
    return np.array([d.l_m / d.l_nominal_m - 1 for d in draws])


def test_three_sigma_is_ten_percent():
    assert D.SIGMA_FRACTION * 3 == pytest.approx(0.10, rel=1e-12)


@pytest.mark.parametrize("kind", ["vth", "w", "l"])
@pytest.mark.parametrize("device", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_each_quantity_has_sigma_a_thirtieth_of_nominal_and_mean_nominal(kind, device):
    n = 4000
    rel = _relative(D.draw([device, INV_N], n, 7)[0::2], kind)
    assert len(rel) == n
    # the sample's sigma is within 5 % of the wanted one (its own error is about 1.1 % at n = 4000),
    # so a sigma of 10 % (not 10 % / 3) or of 10 % / 6 fails
    assert np.std(rel) / D.SIGMA_FRACTION == pytest.approx(1.0, abs=0.05)
    assert abs(np.mean(rel)) < 4 * D.SIGMA_FRACTION / np.sqrt(n)


def test_vth_w_and_l_are_drawn_independently():
    rows = D.draw([NMOS], 4000, 3)
    rel = np.array([_relative(rows, k) for k in ("vth", "w", "l")])
    corr = np.corrcoef(rel)
    assert np.max(np.abs(corr[np.triu_indices(3, 1)])) < 0.1


def test_same_seed_same_draws_other_seed_other_draws():
    a = D.draw([NMOS, PMOS, INV_N], 20, 1812)
    assert a == D.draw([NMOS, PMOS, INV_N], 20, 1812)
    b = D.draw([NMOS, PMOS, INV_N], 20, 1813)
    assert all(x.dvth_v != y.dvth_v for x, y in zip(a, b))


def test_draw_order_is_device_then_sample_then_vth_l_w():
    """The generator's normals go device by device, each device's samples in turn, each sample
    (Vth, L, W): the first device's draws are the first 3 x samples normals of the seed."""
    samples, seed = 5, 11
    rows = D.draw([NMOS, PMOS], samples, seed)
    z = np.random.default_rng(seed).standard_normal(2 * samples * 3)
    first = z[:samples * 3].reshape(samples, 3)
    second = z[samples * 3:].reshape(samples, 3)
    for s in range(samples):
        n, p = rows[2 * s], rows[2 * s + 1]
        assert (n.transistor, p.transistor, n.sample, p.sample) == ("XN0", "XP0", s, s)
        assert n.dvth_v == pytest.approx(D.SIGMA_FRACTION * NMOS.vth0 * first[s, 0], rel=1e-15)
        assert n.l_m == pytest.approx(NMOS.l * (1 + D.SIGMA_FRACTION * first[s, 1]), rel=1e-15)
        assert n.w_m == pytest.approx(NMOS.w * (1 + D.SIGMA_FRACTION * first[s, 2]), rel=1e-15)
        assert p.dvth_v == pytest.approx(D.SIGMA_FRACTION * PMOS.vth0 * second[s, 0], rel=1e-15)


def test_rows_are_sample_major_and_nominals_carried():
    rows = D.draw([NMOS, PMOS], 3, 1)
    assert [(r.sample, r.transistor) for r in rows] == [(0, "XN0"), (0, "XP0"), (1, "XN0"), (1, "XP0"),
                                                         (2, "XN0"), (2, "XP0")]
    assert all(r.vth_v == r.vth0_v + r.dvth_v for r in rows)
    assert {(r.w_nominal_m, r.l_nominal_m) for r in rows if r.transistor == "XP0"} == {(PMOS.w, PMOS.l)}


@pytest.mark.parametrize("samples, seed", [(0, 1), (-2, 1), (3, -1), (2.5, 1), (3, 1.0)])
def test_draw_refuses_bad_counts_and_seeds(samples, seed):
    with pytest.raises(D.DrawsError):
        D.draw([NMOS], samples, seed)


def test_csv_round_trip_is_exact(tmp_path):
    rows = D.draw([NMOS, PMOS, INV_N], 7, 5)
    path = D.write_draws(tmp_path / "draws.csv", rows)
    assert D.read_draws(path) == rows
    assert D.read_draws(path, samples=7) == rows
    assert path.read_text().splitlines()[0] == ",".join(D.COLUMNS)


def test_one_sample_reads_alone(tmp_path):
    rows = [r for r in D.draw([NMOS, PMOS], 4, 5) if r.sample == 2]
    path = D.write_draws(tmp_path / "one.csv", rows)
    assert D.read_draws(path) == rows
    assert D.cell_draws(rows, 2, "sg13g2_nand2_1") == {"XN0": rows[0], "XP0": rows[1]}
    with pytest.raises(D.DrawsError, match="no draws of sg13g2_nand2_1 in sample 1"):
        D.cell_draws(rows, 1, "sg13g2_nand2_1")


def _written(tmp_path, samples=3) -> tuple[Path, list[str]]:
    path = D.write_draws(tmp_path / "draws.csv", D.draw([NMOS, PMOS], samples, 2))
    return path, path.read_text().splitlines()


def _rewrite(path: Path, lines: list[str], end: str = "\n") -> Path:
    path.write_text("\n".join(lines) + end)
    return path


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(D.DrawsError, match="draws file missing: .*nothing.csv"):
        D.read_draws(tmp_path / "nothing.csv")


def test_wrong_header_is_refused_at_line_1(tmp_path):
    path, lines = _written(tmp_path)
    with pytest.raises(D.DrawsError, match=r"draws.csv line 1: the header"):
        D.read_draws(_rewrite(path, ["sample,cell"] + lines[1:]))


def test_header_alone_is_refused(tmp_path):
    path, lines = _written(tmp_path)
    with pytest.raises(D.DrawsError, match="line 2: no draws"):
        D.read_draws(_rewrite(path, lines[:1]))


def test_row_of_another_width_is_refused_with_its_line(tmp_path):
    path, lines = _written(tmp_path)
    lines[4] = ",".join(lines[4].split(",")[:-1])
    with pytest.raises(D.DrawsError, match="draws.csv line 5: 9 fields"):
        D.read_draws(_rewrite(path, lines))


def test_value_that_does_not_read_is_refused_with_its_line(tmp_path):
    path, lines = _written(tmp_path)
    words = lines[3].split(",")
    words[5] = "0.0x1"
    lines[3] = ",".join(words)
    with pytest.raises(D.DrawsError, match="draws.csv line 4: could not convert"):
        D.read_draws(_rewrite(path, lines))


@pytest.mark.parametrize("column, value", [(6, "-7.4e-07"), (7, "0"), (4, "nan"), (3, "sg13_hv_nmos"),
                                           (0, "-1")])
def test_impossible_values_are_refused(tmp_path, column, value):
    path, lines = _written(tmp_path)
    words = lines[2].split(",")
    words[column] = value
    lines[2] = ",".join(words)
    with pytest.raises(D.DrawsError, match="draws.csv line 3"):
        D.read_draws(_rewrite(path, lines))


def test_short_file_is_refused_naming_the_sample_and_line(tmp_path):
    path, lines = _written(tmp_path, samples=3)
    with pytest.raises(D.DrawsError, match=r"line 6: sample 2 ends lacking 1 of the 2 devices .*short file"):
        D.read_draws(_rewrite(path, lines[:-1]))


def test_file_cut_inside_a_row_is_refused(tmp_path):
    path, lines = _written(tmp_path)
    text = "\n".join(lines) + "\n"
    path.write_text(text[:-12])
    with pytest.raises(D.DrawsError, match=r"draws.csv line 7"):
        D.read_draws(path)


def test_file_cut_at_a_line_end_without_newline_is_refused(tmp_path):
    path, lines = _written(tmp_path)
    with pytest.raises(D.DrawsError, match="line 7: the last line has no line end"):
        D.read_draws(_rewrite(path, lines, end=""))


def test_file_cut_between_samples_is_refused_when_the_count_is_given(tmp_path):
    path, lines = _written(tmp_path, samples=3)
    cut = _rewrite(path, lines[:5])
    assert len(D.read_draws(cut)) == 4
    with pytest.raises(D.DrawsError, match=r"line 5: 2 samples held where 0 to 2 are wanted \(lacking \[2\]"):
        D.read_draws(cut, samples=3)


def test_device_twice_in_a_sample_is_refused(tmp_path):
    path, lines = _written(tmp_path)
    with pytest.raises(D.DrawsError, match="line 4: sample 0 holds sg13g2_nand2_1 XN0 twice .first on line 2"):
        D.read_draws(_rewrite(path, lines[:3] + [lines[1]] + lines[3:]))


def test_device_with_two_nominals_is_refused(tmp_path):
    path, lines = _written(tmp_path)
    words = lines[3].split(",")
    words[8] = "7.5e-07"
    lines[3] = ",".join(words)
    with pytest.raises(D.DrawsError, match="line 4: sg13g2_nand2_1 XN0 has another model or nominal"):
        D.read_draws(_rewrite(path, lines))


def test_check_devices_refuses_draws_of_other_devices_or_nominals():
    rows = D.draw([NMOS, PMOS], 2, 1)
    D.check_devices(rows, [NMOS, PMOS], "here")
    with pytest.raises(D.DrawsError, match="other devices"):
        D.check_devices(rows, [NMOS, PMOS, INV_N], "here")
    moved = D.NominalDevice(NMOS.cell, NMOS.transistor, NMOS.model, NMOS.vth0, NMOS.w, 1.43e-7)
    with pytest.raises(D.DrawsError, match="its nominal is"):
        D.check_devices(rows, [moved, PMOS], "here")


def _sets(vth_n: float, vth_p: float) -> stack.DeviceSets:
    def params(vth):
        return Params(i0=1e-6, m=1.4, vth0=vth, eta=0.08, gamma=0.15, vt=0.0257)
    keys = ["n_w740_l130_ng1", "p_w1120_l130_ng1"]
    return stack.DeviceSets({keys[0]: params(vth_n), keys[1]: params(vth_p)}, "mos_tt")


def test_nominal_devices_read_the_netlist_and_the_sets():
    devices = D.nominal_devices(["sg13g2_nand2_1", "sg13g2_inv_1"], paths.stdcell_spice(), _sets(0.55, 0.47))
    assert [(d.cell, d.transistor) for d in devices] == [
        ("sg13g2_nand2_1", "XN0"), ("sg13g2_nand2_1", "XN1"), ("sg13g2_nand2_1", "XP0"), ("sg13g2_nand2_1", "XP1"),
        ("sg13g2_inv_1", "XN0"), ("sg13g2_inv_1", "XP0")]
    by = {(d.cell, d.transistor): d for d in devices}
    assert (by[("sg13g2_nand2_1", "XN1")].vth0, by[("sg13g2_nand2_1", "XN1")].w) == (0.55, pytest.approx(7.4e-7))
    assert (by[("sg13g2_inv_1", "XP0")].vth0, by[("sg13g2_inv_1", "XP0")].w) == (0.47, pytest.approx(1.12e-6))
    assert by[("sg13g2_inv_1", "XP0")].l == pytest.approx(1.3e-7)


def test_nominal_devices_refuse_a_device_without_a_set_and_a_cell_twice():
    with pytest.raises(D.DrawsError, match="sg13g2_buf_8: transistor .* has no parameter set"):
        D.nominal_devices(["sg13g2_buf_8"], paths.stdcell_spice(), _sets(0.55, 0.47))
    with pytest.raises(D.DrawsError, match="named twice"):
        D.nominal_devices(["sg13g2_inv_1", "sg13g2_inv_1"], paths.stdcell_spice(), _sets(0.55, 0.47))


def test_cells_of_record_reads_the_list_and_refuses_a_record_without_one(tmp_path):
    good = tmp_path / "good.json"
    good.write_text('{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1"]}')
    assert D.cells_of_record(good) == ["sg13g2_inv_1", "sg13g2_nand2_1"]
    bad = tmp_path / "bad.json"
    bad.write_text('{"cell": []}')
    with pytest.raises(D.DrawsError, match="no list of cells"):
        D.cells_of_record(bad)
    with pytest.raises(D.DrawsError, match="library record missing"):
        D.cells_of_record(tmp_path / "none.json")
