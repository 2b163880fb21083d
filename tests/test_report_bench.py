"""The report's reading-speed section: the benchmark's own page when `make bench` ran, else a
plain line saying it did not."""
from pisublib.report import bench_section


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
