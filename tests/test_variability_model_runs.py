"""The study's model side and its plots on made-up rows: draws gathered per transistor in sample
order, the nominal runs keyed as the results, the model file's round trip and refusals, and one
histogram an input arc plus a contact sheet, written as PNG."""
from __future__ import annotations

import numpy as np
import pytest

from pisublib.variability import model_runs, plots
from pisublib.variability.draws import DeviceDraw


def draw(sample, transistor, dv, cell="sg13g2_inv_1"):
    return DeviceDraw(sample, cell, transistor, "sg13_lv_nmos", 0.5, dv, 7.4e-7 * (1 + dv), 1.3e-7, 7.4e-7, 1.3e-7)


def test_draw_arrays_are_in_sample_order_whatever_the_row_order():
    rows = [draw(1, "XN0", 0.02), draw(0, "XN0", -0.01), draw(0, "XP0", 0.03), draw(1, "XP0", 0.0),
            draw(0, "XN0", 0.5, cell="sg13g2_nand2_1")]
    arrays = model_runs.draw_arrays(rows, "sg13g2_inv_1", 2)
    assert set(arrays) == {"XN0", "XP0"}
    assert arrays["XN0"][:, 0].tolist() == [-0.01, 0.02]
    assert arrays["XN0"][1, 1] == pytest.approx(7.4e-7 * 1.02)
    with pytest.raises(model_runs.ModelRunError, match="draws of 1 samples, not 2"):
        model_runs.draw_arrays(rows[:1] + rows[2:4], "sg13g2_inv_1", 2)
    with pytest.raises(model_runs.ModelRunError, match="no draws"):
        model_runs.draw_arrays(rows, "sg13g2_xor2_1", 2)


def model_rows(samples=6, supply=0.3, node="middle", edge="rise", scale=1.0):
    return [dict(sample=s, cell="sg13g2_inv_1", pin="A", when="", input_edge=edge, supply_v=supply, node=node,
                 slew_s=1e-7, load_f=1e-14, model_delay_s=scale * 1e-6 * (1 + 0.1 * s),
                 pure_delay_s=1e-6 * (1 + 0.3 * s)) for s in range(samples)]


def test_the_model_file_round_trips_and_refuses_a_garbled_one(tmp_path):
    rows = model_rows()
    path = model_runs.write_model_rows(tmp_path / "model.csv", rows)
    assert model_runs.read_model_rows(path) == rows
    lines = path.read_text().splitlines()
    for bad, words in ((lines[:3] + ["1,2"] + lines[4:], "fields"), (["x"] + lines[1:], "header"),
                       (lines[:1], "no rows"), ([lines[0], lines[1].replace(repr(rows[0]["model_delay_s"]), "nan")],
                                                "not finite")):
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(model_runs.ModelRunError, match=words):
            model_runs.read_model_rows(path)


def test_nominal_delays_are_keyed_as_the_results():
    rows = [dict(cell="c", pin="A", when="B", input_edge="fall", supply_v=0.25, node="middle", delay_s=2e-6)]
    assert model_runs.nominal_delays(rows) == {("c", "A", "B", "fall", 0.25, "middle"): 2e-6}


def test_one_histogram_an_input_arc_and_a_contact_sheet(tmp_path):
    ngspice = []
    model = []
    for edge in ("rise", "fall"):
        for supply in (0.3, 0.25):
            for node in ("middle", "fast_heavy"):
                m = model_rows(supply=supply, node=node, edge=edge)
                model += m
                ngspice += [dict(r, delay_s=r["model_delay_s"] * 1.01) for r in m]
    written = plots.arc_histograms(ngspice, model, tmp_path / "plots")
    assert sorted(p.name for p in written) == ["sg13g2_inv_1_A_fall.png", "sg13g2_inv_1_A_rise.png"]
    sheet = plots.contact_sheet(ngspice, model, 0.3, tmp_path / "sheet.png")
    for p in written + [sheet]:
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError, match="no arc at 0.2 V"):
        plots.contact_sheet(ngspice, model, 0.2, tmp_path / "none.png")
