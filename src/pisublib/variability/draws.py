"""Seeded Gaussian draws of every transistor's Vth, L and W, and their CSV file.

The specification, paragraph 'The same release carries the variability study': "Vth, L and W of
every device are drawn Gaussian, with plus or minus 3 sigma equal to plus or minus 10% of nominal."
So sigma = 10 % / 3 of the nominal: of the extracted Vth0 of the device's parameter set (the
parameter file's set of the transistor's size, models.stack.DeviceSets; a magnitude for the PMOS
too), and of the kit netlist's L and W.

The draws come from one numpy Generator (PCG64) seeded with the seed given, in a fixed order:
cells in the order given (the library record's), in each cell its transistors by name, for each
transistor its samples in turn, each sample three standard normals in the order Vth, L, W. The
same seed, cells and sample count give the same draws; another sample count gives other draws
after the first transistor.

The CSV file holds one row a sample and device (COLUMNS); a sample is rerun alone from its rows.
read_draws refuses a file that is missing, garbled (a row of another width, a value that does not
read, a length that is not positive), holds a device twice in one sample, is short (a sample that
lacks devices the others hold) or disagrees with itself (one device with two nominals): the error
names the file and the line.
"""
from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisublib.extract.devices import MODELS, spice_length
from pisublib.extract.params_file import params_of, read_params
from pisublib.kit.netlist import read_subckt
from pisublib.models import stack

SIGMA_FRACTION = 0.10 / 3.0        # sigma over nominal: 3 sigma is 10 % of the nominal
COLUMNS = ("sample", "cell", "transistor", "model", "vth0_v", "dvth_v", "w_m", "l_m",
           "w_nominal_m", "l_nominal_m")


class DrawsError(ValueError):
    """Draws that cannot be made, or a draws file that is refused (the message names file and line)."""


@dataclass(frozen=True)
class NominalDevice:
    """One transistor of one cell at nominal: Vth0 (V, magnitude) of its parameter set, the kit
    netlist's W and L (m)."""
    cell: str
    transistor: str
    model: str
    vth0: float
    w: float
    l: float

    @property
    def key(self) -> tuple[str, str]:
        return self.cell, self.transistor


@dataclass(frozen=True)
class DeviceDraw:
    """One device of one sample: its nominal Vth0, the drawn shift of Vth (V; positive weakens the
    device, NMOS and PMOS alike), and its drawn and nominal W and L (m)."""
    sample: int
    cell: str
    transistor: str
    model: str
    vth0_v: float
    dvth_v: float
    w_m: float
    l_m: float
    w_nominal_m: float
    l_nominal_m: float

    @property
    def key(self) -> tuple[str, str]:
        return self.cell, self.transistor

    @property
    def vth_v(self) -> float:
        """The sample's Vth (magnitude): nominal Vth0 plus the drawn shift."""
        return self.vth0_v + self.dvth_v


def cells_of_record(record: Path) -> list[str]:
    """The cells a characterisation record (build/results/<library>.json) holds, in its order."""
    try:
        data = json.loads(Path(record).read_text())
    except FileNotFoundError:
        raise DrawsError(f"library record missing: {record}") from None
    except (OSError, json.JSONDecodeError) as exc:
        raise DrawsError(f"{record}: cannot read the library record: {exc}") from None
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise DrawsError(f"{record}: no list of cells")
    return cells


def device_sets(params_path: Path) -> stack.DeviceSets:
    """The parameter sets of a parameter file (the extractor's), by device key."""
    data = read_params(params_path)
    sets = {e["key"]: params_of(e, data["vt"], str(params_path)) for e in data["devices"]}
    return stack.DeviceSets(sets, data["corner"])


def nominal_devices(cells: list[str], netlist: Path, sets: stack.DeviceSets) -> list[NominalDevice]:
    """Every transistor of the cells at nominal, cells in the order given, transistors by name."""
    if len(set(cells)) != len(cells):
        raise DrawsError(f"a cell is named twice: {cells}")
    found = []
    for cell in cells:
        sub = read_subckt(netlist, cell)
        for t in sorted(sub.transistors, key=lambda t: t.name):
            if t.model not in MODELS:
                raise DrawsError(f"{cell}: transistor {t.name} is a {t.model}, not one of {', '.join(MODELS)}")
            try:
                vth0 = sets.of(t).vth0
            except stack.ModelError as exc:
                raise DrawsError(f"{cell}: {exc}") from None
            found.append(NominalDevice(cell, t.name, t.model, vth0, spice_length(t.params["w"]),
                                       spice_length(t.params["l"])))
    return found


def draw(devices: list[NominalDevice], samples: int, seed: int) -> list[DeviceDraw]:
    """samples draws of every device, Gaussian with sigma = SIGMA_FRACTION of each nominal; rows in
    sample order, then the devices' order (the draws themselves are made device by device)."""
    if not isinstance(samples, int) or samples < 1:
        raise DrawsError(f"the number of samples must be a positive integer, not {samples!r}")
    if not isinstance(seed, int) or seed < 0:
        raise DrawsError(f"the seed must be a non-negative integer, not {seed!r}")
    rng = np.random.default_rng(seed)
    normals = [rng.standard_normal((samples, 3)) for _ in devices]       # (Vth, L, W) of each sample
    rows = []
    for s in range(samples):
        for d, z in zip(devices, normals):
            vth, l, w = (float(v) for v in z[s])
            rows.append(DeviceDraw(s, d.cell, d.transistor, d.model, d.vth0, SIGMA_FRACTION * d.vth0 * vth,
                                   d.w * (1.0 + SIGMA_FRACTION * w), d.l * (1.0 + SIGMA_FRACTION * l), d.w, d.l))
    return rows


def nominal_draws(devices: list[NominalDevice], sample: int = -1) -> list[DeviceDraw]:
    """Every device at its nominal (no shift, nominal W and L), as rows of one sample (the study's
    nominal runs use sample -1)."""
    return [DeviceDraw(sample, d.cell, d.transistor, d.model, d.vth0, 0.0, d.w, d.l, d.w, d.l) for d in devices]


def write_draws(path: Path, draws: list[DeviceDraw]) -> Path:
    """The draws as CSV (COLUMNS), every number in full precision."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.writer(f, lineterminator="\n")
        out.writerow(COLUMNS)
        for d in draws:
            out.writerow([d.sample, d.cell, d.transistor, d.model, repr(d.vth0_v), repr(d.dvth_v), repr(d.w_m),
                          repr(d.l_m), repr(d.w_nominal_m), repr(d.l_nominal_m)])
    return path


def _row(words: list[str], where: str) -> DeviceDraw:
    if len(words) != len(COLUMNS):
        raise DrawsError(f"{where}: {len(words)} fields, not the {len(COLUMNS)} of {', '.join(COLUMNS)}")
    try:
        sample = int(words[0])
        numbers = [float(w) for w in words[4:]]
    except ValueError as exc:
        raise DrawsError(f"{where}: {exc}") from None
    if sample < 0:
        raise DrawsError(f"{where}: sample {sample} is negative")
    if not all(math.isfinite(v) for v in numbers):
        raise DrawsError(f"{where}: a value is not finite: {words[4:]}")
    if words[3] not in MODELS:
        raise DrawsError(f"{where}: model {words[3]!r} is not one of {', '.join(MODELS)}")
    if not all(v > 0 for v in numbers[:1] + numbers[2:]):
        raise DrawsError(f"{where}: Vth0, W and L must be positive: {words[4:]}")
    if not words[1] or not words[2]:
        raise DrawsError(f"{where}: no cell or transistor name")
    return DeviceDraw(sample, words[1], words[2], words[3], *numbers)


def _nominal_of(d: DeviceDraw) -> tuple:
    return d.model, d.vth0_v, d.w_nominal_m, d.l_nominal_m


def _check_complete(draws: list[tuple[int, DeviceDraw]], path: Path) -> None:
    """Each sample holds every device the file holds, once, with one nominal a device."""
    nominal: dict[tuple[str, str], tuple] = {}
    held: dict[int, dict[tuple[str, str], int]] = {}
    for line, d in draws:
        if nominal.setdefault(d.key, _nominal_of(d)) != _nominal_of(d):
            raise DrawsError(f"{path} line {line}: {d.cell} {d.transistor} has another model or nominal "
                             f"than in an earlier row")
        if d.key in held.setdefault(d.sample, {}):
            raise DrawsError(f"{path} line {line}: sample {d.sample} holds {d.cell} {d.transistor} twice "
                             f"(first on line {held[d.sample][d.key]})")
        held[d.sample][d.key] = line
    for sample, devices in held.items():
        lacking = sorted(set(nominal) - set(devices))
        if lacking:
            last = max(devices.values())
            names = ", ".join(f"{c} {t}" for c, t in lacking[:4]) + (" ..." if len(lacking) > 4 else "")
            raise DrawsError(f"{path} line {last}: sample {sample} ends lacking {len(lacking)} of the "
                             f"{len(nominal)} devices ({names}): a short file")


def read_draws(path: Path, samples: int | None = None) -> list[DeviceDraw]:
    """The rows of a draws file, in file order; a refused file raises DrawsError naming file and line.
    samples, when given: the file must hold samples 0 to samples - 1, each whole (a file cut between
    two samples is refused too)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DrawsError(f"draws file missing: {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise DrawsError(f"{path}: cannot read the draws file: {exc}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DrawsError(f"{path} line 1: the header must be {','.join(COLUMNS)}")
    draws = [(n, _row(words, f"{path} line {n}")) for n, words in enumerate(lines[1:], start=2)]
    if not draws:
        raise DrawsError(f"{path} line 2: no draws after the header")
    if not text.endswith("\n"):
        raise DrawsError(f"{path} line {len(lines)}: the last line has no line end: a cut file")
    _check_complete(draws, path)
    if samples is not None:
        held = sorted({d.sample for _, d in draws})
        if held != list(range(samples)):
            lacking = sorted(set(range(samples)) - set(held))
            raise DrawsError(f"{path} line {draws[-1][0]}: {len(held)} samples held where 0 to {samples - 1} "
                             f"are wanted (lacking {lacking[:5]}{' ...' if len(lacking) > 5 else ''}, "
                             f"others {sorted(set(held) - set(range(samples)))[:5]})")
    return [d for _, d in draws]


def check_devices(draws: list[DeviceDraw], devices: list[NominalDevice], where: str) -> None:
    """The draws are of exactly these devices, with their nominals (a draws file of other cells, of
    another netlist or parameter file is refused)."""
    want = {d.key: (d.model, d.vth0, d.w, d.l) for d in devices}
    have = {d.key: _nominal_of(d) for d in draws}
    if set(want) != set(have):
        extra, lacking = sorted(set(have) - set(want)), sorted(set(want) - set(have))
        raise DrawsError(f"{where}: the draws hold other devices than the cells: not in the cells {extra[:4]}, "
                         f"not drawn {lacking[:4]}")
    for key, nominal in want.items():
        got = have[key]
        if got[0] != nominal[0] or not all(math.isclose(a, b, rel_tol=1e-12) for a, b in zip(got[1:], nominal[1:])):
            raise DrawsError(f"{where}: {key[0]} {key[1]}: drawn around {got}, but its nominal is {nominal}")


def by_sample(draws: list[DeviceDraw]) -> dict[int, dict[tuple[str, str], DeviceDraw]]:
    """sample -> (cell, transistor) -> its draw."""
    out: dict[int, dict[tuple[str, str], DeviceDraw]] = {}
    for d in draws:
        out.setdefault(d.sample, {})[d.key] = d
    return out


def cell_draws(draws: list[DeviceDraw], sample: int, cell: str) -> dict[str, DeviceDraw]:
    """transistor name -> draw of one cell in one sample (none found raises)."""
    found = {d.transistor: d for d in draws if d.sample == sample and d.cell == cell}
    if not found:
        raise DrawsError(f"no draws of {cell} in sample {sample}")
    return found
