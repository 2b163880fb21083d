"""The report's sections of issue 18: the extracted netlists' capacitances and the kit median of every
library at a shipped point; a missing or garbled input is an error, never a gap."""
from __future__ import annotations

import json

import pytest

from pisublib import report
from pisublib.libraries import WRITTEN

SHIPPED = [w.label for w in WRITTEN if w.at_shipped_point]


def _result(label, median=0.05, passed=True):
    return dict(gate="kit median", subject=label, passed=passed, summary="s",
                figures=dict(medians={"cell_rise": median}, table_medians={"t": median}, limit=0.10,
                             kind="extracted", shipped="x.lib"))


def test_every_library_at_a_shipped_point_has_its_kit_median():
    found = report.kit_median_figures([dict(_result(label), figures=dict(_result(label)["figures"],
                                                                          shipped="/some/kit/x.lib"))
                                       for label in SHIPPED])
    assert [f["label"] for f in found] == SHIPPED
    assert {f["shipped"] for f in found} == {"x.lib"}          # the file's name, not a machine's path
    with pytest.raises(report.ReportError, match="kit-median results"):
        report.kit_median_figures([_result(label) for label in SHIPPED[1:]])
    with pytest.raises(report.ReportError, match="kit-median results"):
        report.kit_median_figures([_result(label) for label in SHIPPED] + [_result("0p30V")])
    broken = [_result(label) for label in SHIPPED]
    del broken[0]["figures"]["limit"]
    with pytest.raises(report.ReportError, match="no limit"):
        report.kit_median_figures(broken)


def _extracted(tmp_path, cells):
    (tmp_path / "extracted").mkdir(exist_ok=True)
    (tmp_path / "extracted" / "extracted.json").write_text(json.dumps(
        dict(netlist="n.spice", resistance=False, cells=cells)))


def test_the_extracted_section_gives_each_cells_output_and_input_capacitance(tmp_path):
    cap = {"Y": dict(role="output", total_F=7.9643e-16), "A": dict(role="input", total_F=4.6549e-16),
           "B": dict(role="input", total_F=4.4194e-16), "VDD": dict(role="supply", total_F=8e-16)}
    _extracted(tmp_path, {"sg13g2_nand2_1": dict(verdict=dict(ok=True, reason=""), written=True, capacitance=cap,
                                                   elements=dict(C=13))})
    text = report.extracted_netlist_section(tmp_path)["text"]
    assert "| sg13g2_nand2_1 | match | Y 0.796 | A 0.465, B 0.442 | 13 |" in text
    assert "resistance: not extracted" in text


@pytest.mark.parametrize("garble", ["missing", "no cells", "cell without capacitance"])
def test_a_missing_or_garbled_extraction_record_is_an_error(tmp_path, garble):
    if garble == "no cells":
        (tmp_path / "extracted").mkdir()
        (tmp_path / "extracted" / "extracted.json").write_text(json.dumps(dict(netlist="n", resistance=False)))
    elif garble == "cell without capacitance":
        _extracted(tmp_path, {"sg13g2_inv_1": dict(verdict=dict(ok=True, reason=""), written=True, elements={})})
    with pytest.raises(report.ReportError):
        report.extracted_netlist_section(tmp_path)
