"""Which sweep points the fit uses, which the leave-out check plays back, which the gate judges;
the playback error and its verdicts.

The Id-Vg grid inside the box is indexed by i = (Vgs - box start) / Vgs step and
j = (Vds - box start) / Vds step. The fit takes even i and even j at the fitted source-body
biases FIT_VSB. The points it does not take are split in two, each half spread over the whole box
(its edges included): the leave-out check (which parameter sets are written) takes odd i with even
j at FIT_VSB, every point at CHECK_VSB, and the Id-Vd points midway between two drain voltages of
the grid whose midway index k = j - 1/2 is even; the gate takes even i with odd j and odd i with
odd j at FIT_VSB, every point at GATE_VSB, and the other Id-Vd points off the fit grid (odd k
among them). Through the midway Id-Vd points the check, like the gate, sees the box's lowest gate
voltage at Vsb 0 with the drain between the grid's two lowest drain voltages, where the form bends
most for the NMOS at mos_ss; without them one set there passed the check at 4.83 % and missed the
gate at 5.23 % (a trial on the sweeps of the widened box's run).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .model import Params
from .sweeps import BOX_VDS, BOX_VGS, VDS_STEP, VGS_STEP, in_box

BOUND = 0.05                    # the specification's 5 % on points the fit never saw
CLASS_LIMIT = 2 * BOUND         # a class figure is at most twice the bound
# The fit holds every fit point's error within this, or within the least worst error the form
# reaches when that is more (model.fit_params, worst); a tenth of the bound is left for the points
# between the fit's. Measured on the sweeps of the widened box's run, five corners, 65 device sets:
# plain least squares leaves 51 sets out; the least-worst (Chebyshev) fit and every target from
# 4.0 % to 4.9 % leave the same 21 out and pass the gate on the rest; the parameter checks pass
# on every written set at 4.4 % to 4.7 % and miss gamma on 1 to 8 sets (by 0.03 to 1.1 %) at
# 4.0 %, 4.2 %, 4.8 %, 4.9 % and the Chebyshev fit.
FIT_TARGET = 0.9 * BOUND
FIT_VSB = (0.0, 0.05, 0.10)
CHECK_VSB = (0.025,)
GATE_VSB = (0.075,)


class PlaybackError(ValueError):
    """Playback that cannot be judged: no points, or a class figure past its limit."""


def _grid_index(values: np.ndarray, start: float, step: float) -> tuple[np.ndarray, np.ndarray]:
    """Index on the grid and whether the value lies on it."""
    x = (values - start) / step
    k = np.round(x).astype(int)
    return k, np.abs(x - k) < 1e-6


def _vsb_in(rows: np.ndarray, values: tuple[float, ...]) -> np.ndarray:
    return np.isin(np.round(rows[:, 2], 6), np.round(values, 6))


def point_sets(rows: np.ndarray) -> dict[str, np.ndarray]:
    """Boolean masks over rows (Vgs, Vds, Vsb, Id): fit, check and gate; disjoint, inside the box.
    Each set is a function of the bias alone, so rows of one bias (an Id-Vd row on the Id-Vg grid
    and the Id-Vg row it repeats) fall in one set, and no bias is in two sets."""
    inside = in_box(rows)
    i, on_i = _grid_index(rows[:, 0], BOX_VGS[0], VGS_STEP)
    j, on_j = _grid_index(rows[:, 1], BOX_VDS[0], VDS_STEP)
    k, midway = _grid_index(rows[:, 1], BOX_VDS[0] + VDS_STEP / 2, VDS_STEP)
    on_grid = on_i & on_j & inside
    fitted = on_grid & _vsb_in(rows, FIT_VSB)
    fit = fitted & (i % 2 == 0) & (j % 2 == 0)
    check = ((fitted & (i % 2 == 1) & (j % 2 == 0)) | (inside & _vsb_in(rows, CHECK_VSB))
             | (inside & on_i & midway & ~on_j & _vsb_in(rows, FIT_VSB) & (k % 2 == 0)))
    gate = inside & ~fit & ~check
    return dict(fit=fit, check=check, gate=gate)


def distinct_biases(rows: np.ndarray) -> int:
    """How many distinct (Vgs, Vds, Vsb) the rows hold (an Id-Vd row on the Id-Vg grid repeats the
    bias of an Id-Vg row)."""
    return len({tuple(np.round(r[:3], 6)) for r in rows})


@dataclass(frozen=True)
class Playback:
    """The magnitude of the model's relative error at a set of points (rows; biases distinct)."""
    points: int
    worst: float
    median: float
    worst_at: tuple[float, float, float]
    biases: int

    def as_dict(self) -> dict:
        return dict(points=self.points, biases=self.biases, worst=self.worst, median=self.median,
                    worst_at=list(self.worst_at))


def relative_errors(params: Params, rows: np.ndarray) -> np.ndarray:
    """|model / simulated - 1| at each row: a model above or below the simulated current counts alike."""
    return np.abs(params.current(rows[:, 0], rows[:, 1], rows[:, 2]) / rows[:, 3] - 1.0)


def playback(params: Params, rows: np.ndarray) -> Playback:
    if len(rows) == 0:
        raise PlaybackError("no point to play back")
    err = relative_errors(params, rows)
    if not np.all(np.isfinite(err)):
        raise PlaybackError("a played-back current is not finite")
    k = int(np.argmax(err))
    return Playback(int(len(rows)), float(err[k]), float(np.median(err)),
                    tuple(round(float(v), 6) for v in rows[k, :3]), distinct_biases(rows))


@dataclass(frozen=True)
class ClassBound:
    """A wider bound for a class of devices that cannot reach BOUND: one measured figure with its
    reason, at most CLASS_LIMIT."""
    bound: float
    reason: str

    def __post_init__(self):
        if not (BOUND < self.bound <= CLASS_LIMIT) or not self.reason.strip():
            raise PlaybackError(f"a class figure must lie above {BOUND:.0%} and at most {CLASS_LIMIT:.0%}, "
                                f"with its reason; {self.bound!r} given")


@dataclass
class Item:
    """One device set (corner, device label) with its playback figure."""
    corner: str
    device: str
    model: str
    playback: Playback

    @property
    def label(self) -> str:
        return f"{self.device} at {self.corner}"


@dataclass
class Verdict:
    passed: bool
    worst: Item | None
    misses: list[str] = field(default_factory=list)
    judged: int = 0

    def summary(self) -> str:
        if not self.judged:
            return "no device set judged"
        head = (f"{self.judged} device sets; worst {self.worst.playback.worst:.2%} "
                f"({self.worst.label}, at Vgs/Vds/Vsb {self.worst.playback.worst_at})")
        return head + ("" if self.passed else "; misses: " + "; ".join(self.misses))


def allowed(item: Item, classes: dict[tuple[str, str], ClassBound]) -> float:
    bound = classes.get((item.model, item.corner))
    return bound.bound if bound is not None else BOUND


def judge(items: list[Item], classes: dict[tuple[str, str], ClassBound] | None = None) -> Verdict:
    """Every item's worst error within its bound (BOUND, or its class's declared figure)."""
    classes = classes or {}
    for cls in classes.values():
        ClassBound(cls.bound, cls.reason)
    if not items:
        return Verdict(False, None, ["no device set to judge"], 0)
    worst = max(items, key=lambda it: it.playback.worst)
    misses = [f"{it.label}: worst {it.playback.worst:.2%} (bound {allowed(it, classes):.0%}) at "
              f"Vgs/Vds/Vsb {it.playback.worst_at} over {it.playback.points} points"
              for it in items if not it.playback.worst <= allowed(it, classes)]
    return Verdict(not misses, worst, misses, len(items))
