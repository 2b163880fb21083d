"""The variability study's model side (models.variation; NodeModel.sample_tables), no ngspice.

Two kinds of parameter file: a made-up one (every width and length set different; known answers
written out in each test) and the committed sample of the extractor's tt file
(samples/extract/subthreshold_mos_tt_25C.json, this project's own ngspice sweeps).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from pisublib.characterize.arcs import Arc
from pisublib.extract.devices import Device
from pisublib.extract.model import Params
from pisublib.kit import paths
from pisublib.kit.header import Thresholds
from pisublib.kit.netlist import Transistor, read_subckt
from pisublib.models import node_circuit as nc
from pisublib.models import node_model as nm
from pisublib.models import stack
from pisublib.models import variation as va

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_PARAMS = ROOT / "samples" / "extract" / "subthreshold_mos_tt_25C.json"
VT = 0.0257
VDD = 0.25
TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
COEFF = nc.Coefficients(diffusion=1.2e-3, overlap=4.0e-10, gate=6.0e-3)
NAND_A = Arc("sg13g2_nand2_1", "A", "Y", (("B", True),), "negative_unate")
NAND_B = Arc("sg13g2_nand2_1", "B", "Y", (("A", True),), "negative_unate")
POINTS = [(2.0e-7, 3.0e-15), (6.0e-8, 2.0e-14)]
L0 = va.DRAWN_LENGTH

# made-up sets: (model, w, l, ng) -> i0, m, vth0, eta, gamma; every value distinct
MADE_UP = {
    ("sg13_lv_nmos", 0.55e-6, L0, 1): (1.6e-7, 1.36, 0.431, 0.071, 0.121),
    ("sg13_lv_nmos", 0.74e-6, L0, 1): (2.0e-7, 1.35, 0.420, 0.070, 0.120),
    ("sg13_lv_nmos", 0.74e-6, 0.9 * L0, 1): (2.4e-7, 1.39, 0.441, 0.074, 0.113),
    ("sg13_lv_nmos", 0.74e-6, 1.1 * L0, 1): (1.75e-7, 1.31, 0.402, 0.067, 0.126),
    ("sg13_lv_pmos", 0.84e-6, L0, 1): (4.7e-8, 1.54, 0.376, 0.052, 0.205),
    ("sg13_lv_pmos", 1.00e-6, L0, 1): (5.5e-8, 1.53, 0.372, 0.051, 0.202),
    ("sg13_lv_pmos", 1.12e-6, L0, 1): (6.0e-8, 1.52, 0.370, 0.050, 0.200),
    ("sg13_lv_pmos", 1.12e-6, 0.9 * L0, 1): (6.3e-8, 1.57, 0.379, 0.063, 0.193),
    ("sg13_lv_pmos", 1.12e-6, 1.1 * L0, 1): (5.8e-8, 1.48, 0.361, 0.041, 0.207),
}


def made_up_file(table=MADE_UP) -> dict:
    devices = []
    for (model, w, l, ng), values in table.items():
        d = Device(model, w, l, ng)
        devices.append(dict(label=d.label, key=d.key, model=model, w=w, l=l, ng=ng, **dict(zip(va.FIELDS, values))))
    return dict(corner="mos_tt", vt=VT, devices=devices)


def sets_of(data: dict) -> stack.DeviceSets:
    return stack.DeviceSets({e["key"]: Params(*(float(e[k]) for k in va.FIELDS), vt=float(data["vt"]))
                             for e in data["devices"]}, data["corner"])


def nand() -> "Subckt":
    return read_subckt(paths.stdcell_spice(), "sg13g2_nand2_1")


def made_up_model() -> nm.NodeModel:
    data = made_up_file()
    return nm.NodeModel(sets_of(data), paths.stdcell_spice(),
                        {("sg13g2_nand2_1", "A"): COEFF, ("sg13g2_nand2_1", "B"): COEFF})


def random_draws(sub, samples: int, seed: int, sets) -> dict[str, np.ndarray]:
    """delta-Vth, W and L with sigma = 10 % / 3 of nominal (Vth: the set's Vth0)."""
    rng = np.random.default_rng(seed)
    out = {}
    for t in sub.transistors:
        w, l, _ = va.netlist_size(t)
        sigma = 0.1 / 3
        out[t.name] = np.column_stack([rng.normal(0.0, sigma * sets.of(t).vth0, samples),
                                       w * (1 + rng.normal(0.0, sigma, samples)),
                                       l * (1 + rng.normal(0.0, sigma, samples))])
    return out


def transistor(model: str, w: str, l: str = "130n", ng: str = "1") -> Transistor:
    return Transistor("XT", "d", "g", "s", "b", model, {"w": w, "l": l, "ng": ng})


def as_vector(p: Params) -> np.ndarray:
    return np.array([np.log(p.i0), p.m, p.vth0, p.eta, p.gamma])


# --- the length and width curves ---------------------------------------------------------------------

def _length_expected(model: str, w_ref: float, length: float) -> np.ndarray:
    """The parabola in ln L through the made-up length sets, by numpy's polynomial fit (exact
    through three points), not the module's Lagrange weights."""
    ls = [0.9 * L0, L0, 1.1 * L0]
    ys = np.array([[np.log(MADE_UP[(model, w_ref, l, 1)][0]), *MADE_UP[(model, w_ref, l, 1)][1:]] for l in ls])
    return np.array([np.polyval(np.polyfit(np.log(ls), ys[:, k], 2), np.log(length)) for k in range(5)])


@pytest.mark.parametrize("model, w_ref", [("sg13_lv_nmos", 0.74e-6), ("sg13_lv_pmos", 1.12e-6)])
@pytest.mark.parametrize("factor", [0.93, 0.97, 1.0, 1.04, 1.08, 0.86, 1.13])
def test_the_length_curve_is_the_parabola_in_ln_l_off_the_three_lengths_and_beyond(model, w_ref, factor):
    """0.93 and 0.97 in the first interval, 1.04 and 1.08 in the last, 0.86 and 1.13 beyond each end."""
    ts = va.size_scaling(made_up_file()).of(model)
    assert ts.length_width == w_ref
    np.testing.assert_allclose(ts.length_curve(factor * L0), _length_expected(model, w_ref, factor * L0),
                               rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("factor", [0.9, 1.0, 1.1])
def test_a_draw_at_a_measured_length_gives_its_set(factor):
    sc = va.size_scaling(made_up_file())
    nominal = Params(*MADE_UP[("sg13_lv_nmos", 0.74e-6, L0, 1)], vt=VT)
    got = va.sample_set(nominal, transistor("sg13_lv_nmos", "740n"), 0.0, 0.74e-6, factor * L0, sc)
    want = Params(*MADE_UP[("sg13_lv_nmos", 0.74e-6, factor * L0, 1)], vt=VT)
    np.testing.assert_allclose(as_vector(got), as_vector(want), rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("direction", [-1, 1])
def test_a_shorter_and_a_longer_draw_move_every_field_towards_that_length_set(direction):
    sc = va.size_scaling(made_up_file())
    key = ("sg13_lv_pmos", 1.12e-6, L0, 1)
    nominal = Params(*MADE_UP[key], vt=VT)
    got = as_vector(va.sample_set(nominal, transistor("sg13_lv_pmos", "1.12u"), 0.0, 1.12e-6,
                                  (1 + 0.05 * direction) * L0, sc))
    far = as_vector(Params(*MADE_UP[("sg13_lv_pmos", 1.12e-6, (1 + 0.1 * direction) * L0, 1)], vt=VT))
    near = as_vector(nominal)
    assert np.all(np.abs(got - near) > 0) and np.all(np.sign(got - near) == np.sign(far - near))
    assert np.all(np.abs(got - near) < np.abs(far - near))


def _width_expected(model: str, finger_w: float) -> np.ndarray:
    """(ln(I0/W), m, Vth0, eta, gamma) by np.interp on each field through the made-up width sets,
    and a line through the end interval beyond the ends."""
    ws = sorted(w for (m, w, l, ng) in MADE_UP if m == model and l == L0)
    ys = np.array([[np.log(MADE_UP[(model, w, L0, 1)][0] / w), *MADE_UP[(model, w, L0, 1)][1:]] for w in ws])
    out = []
    for k in range(5):
        if ws[0] <= finger_w <= ws[-1]:
            out.append(np.interp(finger_w, ws, ys[:, k]))
        else:
            i = 0 if finger_w < ws[0] else len(ws) - 2
            out.append(ys[i, k] + (finger_w - ws[i]) * (ys[i + 1, k] - ys[i, k]) / (ws[i + 1] - ws[i]))
    return np.array(out)


@pytest.mark.parametrize("finger_w", [0.80e-6, 0.90e-6, 1.05e-6, 1.20e-6])
def test_the_width_curve_is_piecewise_linear_off_the_widths_in_the_last_interval_and_beyond(finger_w):
    """0.80 below the first width, 0.90 in the first interval, 1.05 in the last, 1.20 beyond it."""
    ts = va.size_scaling(made_up_file()).of("sg13_lv_pmos")
    np.testing.assert_allclose(ts.width_curve(finger_w), _width_expected("sg13_lv_pmos", finger_w), rtol=1e-12)


@pytest.mark.parametrize("w_new, l_new", [(0.95e-6, 0.95 * L0), (1.07e-6, 1.06 * L0)])
def test_a_draw_off_the_grid_in_both_w_and_l_adds_the_two_changes(w_new, l_new):
    """Both axes off their grid (the first and the last interval of each): the set is the nominal
    one plus the width curve's change (with ln of the widths' ratio on ln I0) plus the length curve's."""
    sc = va.size_scaling(made_up_file())
    nominal = Params(*MADE_UP[("sg13_lv_pmos", 1.12e-6, L0, 1)], vt=VT)
    got = as_vector(va.sample_set(nominal, transistor("sg13_lv_pmos", "1.12u"), 0.0, w_new, l_new, sc))
    want = (as_vector(nominal) + _width_expected("sg13_lv_pmos", w_new) - _width_expected("sg13_lv_pmos", 1.12e-6)
            + _length_expected("sg13_lv_pmos", 1.12e-6, l_new) - _length_expected("sg13_lv_pmos", 1.12e-6, L0))
    want[0] += np.log(w_new / 1.12e-6)
    np.testing.assert_allclose(got, want, rtol=1e-10, atol=1e-14)


def test_a_device_of_several_fingers_moves_along_its_finger_width():
    sc = va.size_scaling(made_up_file())
    nominal = Params(3 * 6.0e-8, 1.52, 0.370, 0.050, 0.200, vt=VT)
    got = as_vector(va.sample_set(nominal, transistor("sg13_lv_pmos", "3.36u", ng="3"), 0.0, 3.0e-6, L0, sc))
    want = as_vector(nominal) + _width_expected("sg13_lv_pmos", 1.0e-6) - _width_expected("sg13_lv_pmos", 1.12e-6)
    want[0] += np.log(3.0 / 3.36)
    np.testing.assert_allclose(got, want, rtol=1e-12)


# --- against the extractor's own sets ---------------------------------------------------------------

def _file_sets() -> tuple[dict, dict[str, Params]]:
    data = json.loads(SAMPLE_PARAMS.read_text())
    return data, {e["label"]: Params(*(float(e[k]) for k in va.FIELDS), vt=float(data["vt"])) for e in data["devices"]}


def _box_currents(p: Params) -> np.ndarray:
    vgs, vds, vsb = np.meshgrid(np.arange(0.05, 0.3001, 0.01), np.arange(0.01, 0.3001, 0.01), [0.0, 0.05, 0.1],
                                indexing="ij")
    return p.current(vgs, vds, vsb)


@pytest.mark.parametrize("source", ["sg13_lv_pmos W1.12u L0.13u ng1", "sg13_lv_pmos W0.84u L0.13u ng1"])
def test_a_width_set_left_out_is_predicted_within_its_own_measured_spread(source):
    """The PMOS set of 1.0 um left out of the file: the curve through 0.84 and 1.12 um moves the
    source set to 1.0 um; its currents over the box agree with the left-out set's within that set's
    own worst error against ngspice at the leave-out check's points (measured: 0.25 % against 4.7 %)."""
    data, sets = _file_sets()
    left = "sg13_lv_pmos W1u L0.13u ng1"
    sc = va.size_scaling(dict(data, devices=[e for e in data["devices"] if e["label"] != left]))
    w = "1.12u" if "W1.12u" in source else "840n"
    got = va.sample_set(sets[source], transistor("sg13_lv_pmos", w), 0.0, 1.0e-6, L0, sc)
    spread = next(e for e in data["devices"] if e["label"] == left)["check"]["worst"]
    err = np.max(np.abs(_box_currents(got) / _box_currents(sets[left]) - 1))
    assert err < spread, (err, spread)


def test_the_width_curve_holds_the_i0_per_aspect_record():
    data, _ = _file_sets()
    sc = va.size_scaling(data)
    for model, record in data["i0_per_aspect"].items():
        ts = sc.of(model)
        for label, ratio in record["sizes"].items():
            e = next(d for d in data["devices"] if d["label"] == label)
            own = np.exp(ts.width_curve(float(e["w"]) / int(e["ng"]))[0]) * L0   # I0 / (W/L) of the curve
            assert own / record["mean_i0_per_aspect"] == pytest.approx(ratio, rel=1e-4), label


@pytest.mark.parametrize("label, w, l", [("sg13_lv_nmos W0.55u L0.13u ng1", 0.55e-6, L0),
                                         ("sg13_lv_nmos W0.74u L0.117u ng1", 0.74e-6, 0.117e-6),
                                         ("sg13_lv_pmos W1.12u L0.143u ng1", 1.12e-6, 0.143e-6)])
def test_a_draw_at_a_measured_size_gives_the_files_set(label, w, l):
    data, sets = _file_sets()
    sc = va.size_scaling(data)
    model = label.split()[0]
    base = "sg13_lv_nmos W0.74u L0.13u ng1" if model == "sg13_lv_nmos" else "sg13_lv_pmos W1.12u L0.13u ng1"
    got = va.sample_set(sets[base], transistor(model, "740n" if model == "sg13_lv_nmos" else "1.12u"), 0.0, w, l, sc)
    np.testing.assert_allclose(as_vector(got), as_vector(sets[label]), rtol=1e-9)


def test_a_file_without_the_length_sets_is_refused():
    data = made_up_file({k: v for k, v in MADE_UP.items() if not (k[0] == "sg13_lv_nmos" and k[2] > L0)})
    with pytest.raises(va.VariationError, match="sg13_lv_nmos widths hold sets at every length"):
        va.size_scaling(data)


# --- the node model on the samples -----------------------------------------------------------------

def test_zero_draws_equal_the_nominal_model():
    model, sub = made_up_model(), nand()
    sc = va.size_scaling(made_up_file())
    for arc in (NAND_A, NAND_B):
        for edge in ("rise", "fall"):
            got = va.sample_tables(model, [(arc, edge)], VDD, POINTS, va.nominal_draws(sub, 3), sc, TH)[0]
            for k, (slew, load) in enumerate(POINTS):
                want = model.tables(arc, edge, VDD, [slew], [load], TH)
                for q in ("delay", "transition"):
                    np.testing.assert_allclose(got[q][:, k], want[q][0, 0], rtol=1e-9)


def test_a_batch_of_samples_equals_each_sample_solved_alone():
    model, sub = made_up_model(), nand()
    sc = va.size_scaling(made_up_file())
    draws = random_draws(sub, 6, 5, model.sets)
    requests = [(NAND_A, "rise"), (NAND_A, "fall"), (NAND_B, "rise")]
    batch = va.sample_tables(model, requests, VDD, POINTS, draws, sc, TH)
    spread = np.std(batch[0]["delay"][:, 0]) / np.mean(batch[0]["delay"][:, 0])
    assert spread > 0.02                      # the samples differ
    for s in range(6):
        one = {name: d[[s]] for name, d in draws.items()}
        for (arc, edge), got in zip(requests, batch):
            alone = va.sample_tables(model, [(arc, edge)], VDD, POINTS[::-1], one, sc, TH)[0]
            for q in ("delay", "transition"):
                np.testing.assert_allclose(got[q][s], alone[q][0, ::-1], rtol=1e-9)


def test_each_samples_dc_state_is_the_stack_solve_on_its_own_sets():
    model, sub = made_up_model(), nand()
    sc = va.size_scaling(made_up_file())
    draws = random_draws(sub, 4, 9, model.sets)
    params = va.sample_sets(sub, model.sets, draws, sc)
    _, c = model.cell("sg13g2_nand2_1", "Y")
    held = nm.held_levels(c, NAND_A, "rise", VDD)
    nominal = nc.dc_state(c, sub, model.sets, held, VDD)
    states = nm.sample_starts(c, sub, held, VDD, nominal, params, nm.sample_constants(c, params), "test")
    for s in range(4):
        own = stack.TransistorSets({t.name: Params(*params[s, k], vt=VT) for k, t in enumerate(sub.transistors)},
                                   "mos_tt")
        v = stack.solve_nodes(sub, own, {"VDD": VDD, "VSS": 0.0, **held}, VDD)
        np.testing.assert_allclose(states[s], [v[n] for n in c.nodes], rtol=1e-6, atol=1e-9)
    assert np.max(np.abs(states - nominal)) > 1e-6                     # the samples moved it


@pytest.mark.parametrize("model_name, arc, in_edge", [("sg13_lv_nmos", NAND_A, "rise"), ("sg13_lv_pmos", NAND_A, "fall"),
                                                      ("sg13_lv_nmos", NAND_B, "rise"), ("sg13_lv_pmos", NAND_B, "fall")])
def test_a_positive_delta_vth_slows_the_arc_and_a_negative_one_speeds_it(model_name, arc, in_edge):
    """The output falls through the NMOS and rises through the PMOS: +20 mV on every device of that
    type slows the edge, -20 mV speeds it."""
    model, sub = made_up_model(), nand()
    sc = va.size_scaling(made_up_file())
    draws = va.nominal_draws(sub, 3)
    for t in sub.transistors:
        if t.model == model_name:
            draws[t.name][:, 0] = [0.0, 0.02, -0.02]
    delay = va.sample_tables(model, [(arc, in_edge)], VDD, POINTS, draws, sc, TH)[0]["delay"]
    assert np.all(delay[1] > 1.1 * delay[0]) and np.all(delay[2] < delay[0] / 1.1)


def test_garbled_draws_are_refused():
    sub, sets = nand(), sets_of(made_up_file())
    sc = va.size_scaling(made_up_file())
    draws = va.nominal_draws(sub, 2)
    with pytest.raises(va.VariationError, match="draws missing for \\['XN0'\\]"):
        va.sample_sets(sub, sets, {k: v for k, v in draws.items() if k != "XN0"}, sc)
    with pytest.raises(va.VariationError, match="W or L is not above zero"):
        va.sample_sets(sub, sets, {**draws, "XP1": draws["XP1"] * [1, -1, 1]}, sc)
    with pytest.raises(va.VariationError, match="different sample counts"):
        va.sample_sets(sub, sets, {**draws, "XP1": draws["XP1"][:1]}, sc)
    with pytest.raises(va.VariationError, match="must be \\(samples, 3"):
        va.sample_sets(sub, sets, {**draws, "XP1": draws["XP1"][:, :2]}, sc)


def test_a_samples_array_of_the_wrong_shape_or_value_is_refused():
    model = made_up_model()
    good = va.sample_sets(nand(), model.sets, va.nominal_draws(nand(), 2), va.size_scaling(made_up_file()))
    with pytest.raises(nc.NodeModelError, match="4 transistors"):
        model.sample_tables([(NAND_A, "rise")], VDD, POINTS, good[:, :3], TH)
    bad = good.copy()
    bad[1, 2, 0] = -1.0
    with pytest.raises(nc.NodeModelError, match="sample 1, transistor"):
        model.sample_tables([(NAND_A, "rise")], VDD, POINTS, bad, TH)


# --- the pure form ----------------------------------------------------------------------------------

def _path(sub, arc: Arc, out_edge: str) -> stack.DrivePath:
    rising_input = arc.input_edge(out_edge) == "rise"
    return stack.drive_path(sub, arc.output, arc.pin, rising_input, dict(arc.side), out_edge)


def test_the_pure_form_on_a_single_device_is_w_over_l_and_the_vth_shift():
    """sg13g2_inv_1's falling output: one NMOS at Vgs = Vds = VDD, so I_sample / I_nominal =
    (W'/W) (L/L') exp(-delta-Vth / (m Vt)); the delay times its inverse."""
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_inv_1")
    inv = Arc("sg13g2_inv_1", "A", "Y", (), "negative_unate")
    sets = sets_of(made_up_file())
    draws = va.nominal_draws(sub, 2)
    nmos = next(t for t in sub.transistors if t.model == stack.NMOS)
    w, l, _ = va.netlist_size(nmos)
    draws[nmos.name][1] = [0.012, 1.1 * w, 0.9 * l]
    p = sets.of(nmos)
    want = (0.9 / 1.1) * np.exp(0.012 / (p.m * p.vt))
    got = va.pure_form_delays(sub, _path(sub, inv, "fall"), sets, draws, VDD, [2e-7, 5e-7])
    np.testing.assert_allclose(got, [[2e-7, 5e-7], [2e-7 * want, 5e-7 * want]], rtol=1e-12)


def test_the_pure_form_of_a_two_high_stack_is_its_rail_devices_eq_12():
    """sg13g2_nand2_1's falling output through XN0 (output side) over XN1 (rail side): Eq. (12)
    takes the rail device at Vgs = VDD and Vds = Vx of Eq. (11), which neither I0 nor Vth0 moves;
    so a draw on XN1 scales the current by its I0 and Vth0 alone, and a draw on XN0 not at all."""
    sub, sets = nand(), sets_of(made_up_file())
    path = _path(sub, NAND_A, "fall")
    assert [t.name for t in path.devices] == ["XN0", "XN1"]
    draws = va.nominal_draws(sub, 3)
    w, l, _ = va.netlist_size(next(t for t in sub.transistors if t.name == "XN1"))
    draws["XN1"][1] = [-0.01, 0.95 * w, 1.05 * l]
    draws["XN0"][2] = [0.03, 1.08 * w, 0.91 * l]
    p = sets.of(next(t for t in sub.transistors if t.name == "XN1"))
    want = [1.0, (1.05 / 0.95) * np.exp(-0.01 / (p.m * p.vt)), 1.0]
    np.testing.assert_allclose(va.pure_form_ratios(sub, path, sets, draws, VDD), want, rtol=1e-12)


def test_one_nmos_width_alone_misses_the_other_by_more_than_its_spread():
    """Why both NMOS widths are used: from 0.74 um alone (I0 proportional to W, the other fields
    held) the 0.55 um set is missed by more than that set's own worst error (measured: 8.8 %
    against 4.3 %)."""
    data, sets = _file_sets()
    left = "sg13_lv_nmos W0.55u L0.13u ng1"
    sc = va.size_scaling(dict(data, devices=[e for e in data["devices"] if e["label"] != left]))
    got = va.sample_set(sets["sg13_lv_nmos W0.74u L0.13u ng1"], transistor("sg13_lv_nmos", "740n"), 0.0, 0.55e-6,
                        L0, sc)
    spread = next(e for e in data["devices"] if e["label"] == left)["check"]["worst"]
    assert np.max(np.abs(_box_currents(got) / _box_currents(sets[left]) - 1)) > spread
