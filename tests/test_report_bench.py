"""The report's reading-speed section: the benchmark's own page when `make bench` ran, else a
plain line saying it did not; and the title's list of the written cells."""
import pytest

from pisublib.report import ReportError, bench_section, cells_in_words


def test_without_a_benchmark_run_the_report_says_so(tmp_path):
    section = bench_section(tmp_path)
    assert "`make bench` was not run for this build" in section["text"]


def test_the_benchmark_page_is_given_with_its_run(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "bench.md").write_text(
        "# Liberty reading benchmark, 2026-12-17T20:36:33Z, commit abc1234\n\n| corner | MB |\n- ratio 3.26\n")
    section = bench_section(tmp_path)
    assert section["title"] == "Liberty reading speed (Liberty reading benchmark, 2026-12-17T20:36:33Z, commit abc1234)"
    assert section["text"].startswith("| corner | MB |") and "ratio 3.26" in section["text"]


def _bench_module():
    """bench/liberty_readers.py, loaded as test_bench_liberty.py loads it (once a session)."""
    import importlib.util
    import sys
    from pathlib import Path

    if "liberty_readers" not in sys.modules:
        path = Path(__file__).resolve().parent.parent / "bench" / "liberty_readers.py"
        spec = importlib.util.spec_from_file_location("liberty_readers", path)
        module = importlib.util.module_from_spec(spec)
        sys.modules["liberty_readers"] = module
        spec.loader.exec_module(module)
    return sys.modules["liberty_readers"]


def test_the_section_of_a_benchmark_rendering_names_lark_the_run_the_three_readers_and_the_ratio(tmp_path):
    bench = _bench_module()
    lib = tmp_path / "c1.lib"
    lib.write_text("library (x) {\n}\n")
    seconds = {bench.LARK: 0.5, bench.READ_LIBRARY: 0.8, bench.LIBERTY_PARSER: 1.5, bench.OPENSTA: 0.1}
    rows = [bench.ReaderRow(key, f"made-up {key}", None, raw_seconds={"c1": [t, t, t]}) for key, t in seconds.items()]
    facts = {"date_utc": "2026-12-18T09:00:00Z", "commit": "abc1234", "command_line": "make bench",
             "machine": {"cpu_count": 8, "cpu": "made-up", "python": "3.11", "platform": "linux",
                         "load_average_at_start": [1.0, 1.0, 1.0], "load_average_at_end": [1.0, 1.0, 1.0]}}
    report = bench.bench_report(facts, {"c1": lib}, rows, {"c1": {"kept": True, "detail": "no difference"}})
    bench.write_reports(report, tmp_path / "reports" / "bench.json")
    section = bench_section(tmp_path)
    assert section["title"] == ("Liberty reading speed (Liberty reading benchmark: lark, the project's reader, "
                                "against liberty-parser and OpenSTA; 2026-12-18T09:00:00Z, commit abc1234)")
    assert "Command: `make bench`" in section["text"]
    assert "| corner | MB | lark | read_library | liberty-parser | OpenSTA |" in section["text"]
    assert "| c1 | 0.00 | 0.500 | 0.800 | 1.500 | 0.100 |" in section["text"]
    assert "- ratio liberty-parser/lark (totals): 3.00" in section["text"]
    assert "- goal (liberty-parser/lark >= 1.5 with the round trip kept): MET" in section["text"]


@pytest.mark.parametrize("libraries, words", [
    ([{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]},
      {"cells": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]}],
     "sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1"),
    ([{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1"]}, {"cells": ["sg13g2_inv_1", "sg13g2_nor2_1"]}],
     "sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1"),
    ([{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1"]}], "sg13g2_inv_1 and sg13g2_nand2_1"),
    ([{"cells": ["sg13g2_nor2_1"]}, {"cells": []}], "sg13g2_nor2_1"),
])
def test_the_title_names_every_written_cell_once_in_library_order(libraries, words):
    assert cells_in_words(libraries) == words


def test_no_written_cell_is_an_error():
    with pytest.raises(ReportError, match="no cell"):
        cells_in_words([{"cells": []}, {"cells": []}])


def _usage(tmp_path, **changes):
    import json

    row = dict(label="total", wall_seconds=100.0, cpu_seconds=720.0, share=0.9, cores=8, machine_busy_share=0.92)
    record = dict(date="2026-12-18 00:00 UTC", cells=["a", "b"], jobs=8,
                  supplies=[dict(row, label="lib_1p20V")], total=row)
    record.update(changes)
    (tmp_path / "results").mkdir(exist_ok=True)
    (tmp_path / "results" / "characterise_usage.json").write_text(json.dumps(record))


def test_the_cpu_share_section_gives_each_supply_and_the_total(tmp_path):
    from pisublib.report import usage_section

    _usage(tmp_path)
    section = usage_section(tmp_path)
    assert section["title"] == "CPU share of the characterise step"
    assert "| lib_1p20V | 100 | 720 | 90 % of 8 | 92 % |" in section["text"]
    assert "| total | 100 | 720 | 90 % of 8 | 92 % |" in section["text"]


def test_a_missing_or_garbled_usage_record_is_an_error(tmp_path):
    import pytest

    from pisublib.report import ReportError, usage_section

    with pytest.raises(ReportError, match="missing"):
        usage_section(tmp_path)
    _usage(tmp_path)
    import json
    path = tmp_path / "results" / "characterise_usage.json"
    record = json.loads(path.read_text())
    del record["total"]
    path.write_text(json.dumps(record))
    with pytest.raises(ReportError, match="total"):
        usage_section(tmp_path)
