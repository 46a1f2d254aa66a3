"""Random-jitter estimate of CKOUT per source, as the model bench saves it beside each corner's fit."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from habqdll import model
from habqdll.model import ModelError

SOURCES = ("receiver", "line", "interpolator", "buffer", "vreg")

# Architecture, Budgets: random jitter 1 MHz to 1.6 GHz, ps rms
BUDGET_PS = {"receiver": 0.15, "line": 0.2, "interpolator": 0.15, "vreg": 0.15, "buffer": 0.1, "total": 0.5}

KIND = ("estimate from .noise at the cycle's bias points and output-edge sensitivities from charge kicks "
        "(transistor-level ngspice), not a measured jitter")
POINT_KEYS = ("frequency_hz", "band", "code", "interpolator_code", "low_hz", "high_hz")

# the run's own CPU time moves with the machine's load, so it is not kept
RUN_ONLY = ("cpu_s",)


@dataclass
class Estimate:
    """The estimate of one corner: figures in ps rms (``rj_ps``, ``<source>_ps``, ``<source>_flicker_ps``
    and the per-node terms of benches/noise.py), and the lock point at which it was made."""

    corner: str
    generator: str
    point: dict
    figures: dict

    @property
    def rj_ps(self):
        return self.figures["rj_ps"]

    def source_ps(self):
        return {source: self.figures[f"{source}_ps"] for source in SOURCES}

    def flicker_ps(self):
        """Flicker part of each device source; VREG's noise is one density with no split."""
        return {source: self.figures[f"{source}_flicker_ps"] for source in SOURCES
                if f"{source}_flicker_ps" in self.figures}

    def budget(self):
        """Rows of (name, estimate in ps, budget in ps), every source and then the total."""
        rows = [(source, value, BUDGET_PS[source]) for source, value in self.source_ps().items()]
        return rows + [("total", self.rj_ps, BUDGET_PS["total"])]


def save_estimate(path, corner, figures, point, generator):
    """Write the figures of benches/noise.py's rj_estimate with the lock point they were made at."""
    kept = {key: float(value) for key, value in figures.items()
            if key not in RUN_ONLY and isinstance(value, (int, float))}
    values = {"corner": corner, "generator": generator, "kind": KIND, "point": dict(point), "figures": kept}
    check(values, Path(path).name)
    Path(path).write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")


def check(values, name):
    if not isinstance(values, dict):
        raise ModelError(f"{name} holds no estimate")
    missing = [key for key in ("corner", "generator", "kind", "point", "figures") if key not in values]
    if missing:
        raise ModelError(f"{name} lacks {', '.join(missing)}")
    if values["kind"] != KIND:
        raise ModelError(f"{name} is not an estimate of this kind: {values['kind']!r}")
    if not isinstance(values["generator"], str) or not values["generator"].strip():
        raise ModelError(f"{name} names no generator")
    point, figures = values["point"], values["figures"]
    if not isinstance(point, dict) or any(not isinstance(point.get(key), (int, float)) for key in POINT_KEYS):
        raise ModelError(f"{name} needs a lock point with {', '.join(POINT_KEYS)}")
    needed = ["rj_ps"] + [f"{source}_ps" for source in SOURCES]
    if not isinstance(figures, dict) or any(key not in figures for key in needed):
        raise ModelError(f"{name} needs rj_ps and the {', '.join(SOURCES)} terms")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name}: {key} is not a finite number")
    sources = [figures[f"{source}_ps"] for source in SOURCES]
    if min(sources) < 0:
        raise ModelError(f"{name}: a source term is negative")
    total = math.sqrt(sum(value * value for value in sources))
    if not math.isclose(figures["rj_ps"], total, rel_tol=1e-6, abs_tol=1e-9):
        raise ModelError(f"{name}: rj_ps {figures['rj_ps']:.4f} ps is not the root sum of squares of its "
                         f"sources ({total:.4f} ps)")


def load_estimate(path):
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path.name} cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path.name} is garbled: {error}") from None
    check(values, path.name)
    return Estimate(corner=values["corner"], generator=values["generator"], point=values["point"],
                    figures=values["figures"])


def corner_path(corner):
    if corner not in model.CORNERS:
        raise ModelError(f"unknown corner {corner!r}; the committed estimates are {', '.join(model.CORNERS)}")
    return model.PARAMS_FOLDER / f"{corner}_jitter.json"


def load_corner(corner):
    """The estimate that ``make model-params`` saved at a corner (tt, ss or ff), from the package.

    It was made at one lock point at 3.2 GHz (``estimate.point``), whatever input frequency a figure of
    the model is asked for; another point, corner or circuit needs a new transistor run
    (``HABQDLL_CORNER=tt python3 benches/noise.py``).
    """
    path = corner_path(corner)
    estimate = load_estimate(path)
    if estimate.corner != corner:
        raise ModelError(f"{path.name} holds the {estimate.corner} estimate, not {corner}")
    return estimate
