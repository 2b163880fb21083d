"""The 0.30 V input-transition factor, against direct runs of its own (ngspice .meas decks).

The factor and the transitions it was derived from are written in the library's comment;
a separate deck re-measures those transitions, and the factor recomputed from them must
be the written one.
"""
from __future__ import annotations

import re

import pytest

from pisublib.characterize.arcs import arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import greater_ratio, round_up_2sig
from pisublib.kit import header, paths
from pisublib.liberty.reader import read_library
from pisublib.verify.unseen import CheckPoint, measure_points

TOLERANCE = 0.05   # a factor of 2 or a swapped edge is far outside this


def _comment(lib_path) -> str:
    lib = read_library(lib_path)
    comment = lib.group.attribute("comment")
    if comment is None:
        raise AssertionError(f"{lib_path}: no comment holding the transition factor")
    return comment.value


@pytest.mark.slow
def test_written_transitions_and_factor_match_direct_runs(written_libraries, tmp_path):
    text = _comment(written_libraries["0p30V"])
    factor = float(re.search(r"shipped index x ([0-9.eE+-]+):", text).group(1))
    written = {(float(v), e): float(t) * 1e-9
               for e, t, v in re.findall(r"(rise|fall) ([0-9.eE+-]+) ns at ([0-9.]+) V", text)}
    assert len(written) == 4, text
    th = header.thresholds(header.shipped_library())
    tpl = header.delay_template(header.shipped_library())
    point = CheckPoint(float(tpl.index_1[0]), float(tpl.index_2[-1]))
    arc = arcs_from_function("sg13g2_inv_1", "!A", ["A"], "Y")[0]
    measured = {}
    for vdd in (0.3, 1.2):
        for in_edge in ("rise", "fall"):
            m = measure_points(arc, in_edge, [point], Corner(vdd), paths.stdcell_spice(), th,
                               tmp_path / f"{vdd}_{in_edge}")[0]
            measured[(vdd, m.out_edge)] = m.transition
    for key, value in measured.items():
        assert abs(written[key] - value) <= TOLERANCE * value, (key, written[key], value)
    low = {e: measured[(0.3, e)] for e in ("rise", "fall")}
    nominal = {e: measured[(1.2, e)] for e in ("rise", "fall")}
    assert round_up_2sig(greater_ratio(low, nominal)) == factor
    lib = read_library(written_libraries["0p30V"])
    index = [float(x) for x in lib.templates["TIMING_DELAY_7x7_0p30V"].index_1]
    assert index == pytest.approx([float(x) * factor for x in tpl.index_1], rel=1e-9)
