"""The 0.30 V input-transition factor, against direct runs of its own (ngspice .meas decks).

The factor and the transitions it was derived from are written in the library's comment;
a separate deck re-measures those transitions, and the factor recomputed from them must
be the written one.
"""
from __future__ import annotations

import math
import re

import pytest

from pisublib.characterize.arcs import arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.kit import header, paths
from pisublib.liberty.reader import read_library
from pisublib.verify.unseen import CheckPoint, measure_points

TOLERANCE = 0.05   # a factor of 2 or a swapped edge is far outside this


def _round_up_two_digits(x: float) -> float:
    """Written here, not taken from the product: 3951 -> 4000."""
    step = 10.0 ** (math.floor(math.log10(x)) - 1)
    return math.ceil(round(x / step, 9)) * step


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
    ratio = max(measured[(0.3, e)] / measured[(1.2, e)] for e in ("rise", "fall"))
    assert _round_up_two_digits(ratio) == pytest.approx(factor, rel=1e-12)
    lib = read_library(written_libraries["0p30V"])
    templates = [t for t in lib.templates.values() if t.variable_1 == "input_net_transition"]
    assert len(templates) == 2          # one a family: the small cells' and sg13g2_buf_8's
    for template in templates:
        for value in tpl.index_1:
            assert any(math.isclose(float(x), float(value) * factor, rel_tol=1e-9) for x in template.index_1)
