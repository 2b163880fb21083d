"""The main job runs one netlist throughout: the one configured (JobConfig.netlist) is the one its
leave-out check runs and its record names as the reference, not the kit's.

No ngspice here: the characterisation, the writing and the direct runs are stubs that keep the
netlist they are given; tests/test_planted_faults.py runs the whole path with a faulted netlist.
"""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

from pisublib import flow
from pisublib.characterize.corner import Corner
from pisublib.kit import paths


def test_the_leave_out_check_and_the_record_take_the_configured_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "copy_of_the_kit_netlist.spice"
    netlist.write_text("* a netlist the job is configured with\n")
    assert netlist.resolve() != Path(paths.stdcell_spice()).resolve()
    cfg = flow.JobConfig(cells=("sg13g2_inv_1",), supplies=(1.2,), build=tmp_path / "build", jobs=1, netlist=netlist)
    seen: dict[str, object] = {}
    data = SimpleNamespace(name="lib_x")

    def run_corner(cfg_, vdd):
        return SimpleNamespace(netlist=cfg_.netlist or paths.stdcell_spice(), data=data, corner=Corner(vdd))

    def measure_batches(batches, mos, net, th, jobs):
        seen["leave-out check"] = net
        return [{}]

    def corner_record(run, left_out, reference):
        seen["record's reference"] = reference
        return {}
    monkeypatch.setattr(flow, "run_corner", run_corner)
    monkeypatch.setattr(flow, "write_library", lambda d, path, head: path)
    monkeypatch.setattr(flow, "read_library", lambda path: SimpleNamespace(name="lib_x"))
    monkeypatch.setattr(flow.unseen, "measure_batches", measure_batches)
    monkeypatch.setattr(flow.unseen, "compare_library", lambda lib, measured, plan, extras: [])
    monkeypatch.setattr(flow, "without_arcs", lambda d, missed: d)
    monkeypatch.setattr(flow, "kit_median_misses", lambda cfg_, lib, head, corner: {})
    monkeypatch.setattr(flow, "corner_record", corner_record)
    monkeypatch.setattr(flow, "write_outputs", lambda cfg_, kept, record, head: cfg_.build / "lib" / kept.name)
    assert flow.run_job(cfg) == [cfg.build / "lib" / "lib_x"]
    assert seen == {"leave-out check": netlist, "record's reference": netlist}
