"""The fit: one model family for every leakage path, log10 of its power over (1000/T in kelvin, VDD).

The training points hold the box's four corners for each flavour beside the hypercube: on one
nmos_rvt, 64 hypercube points and the corners gave a worst error of 0.59% over 400 held-out points
in -40..125 C, 0.63..0.77 V, and the hypercube alone 13%. The points the libraries are written at
(the grid's and the screen points) are training points too.
"""

from __future__ import annotations

import dataclasses
import functools
import hashlib
import json
import os
import pickle
from pathlib import Path

import numpy as np

KELVIN = 273.15


class FitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Box:
    temp_c: tuple   # (lowest, highest)
    vdd_v: tuple


def hypercube(points: int, seed: int, box: Box, flavours: list) -> dict:
    """{flavour: [(temp_c, vdd_v), ...]} from one Latin hypercube over (T, VDD, flavour)."""
    from scipy.stats import qmc   # seconds to import, which a bench that draws no point need not pay
    sample = qmc.LatinHypercube(d=3, seed=seed).random(points)
    found = {flavour: [] for flavour in flavours}
    for u_temp, u_vdd, u_flavour in sample:
        flavour = flavours[min(int(u_flavour * len(flavours)), len(flavours) - 1)]
        found[flavour].append((round(box.temp_c[0] + u_temp * (box.temp_c[1] - box.temp_c[0]), 4),
                               round(box.vdd_v[0] + u_vdd * (box.vdd_v[1] - box.vdd_v[0]), 5)))
    return found


def box_corners(box: Box) -> list:
    return [(t, v) for t in box.temp_c for v in box.vdd_v]


def training_points(points: int, seed: int, box: Box, flavours: list, library_points: list = ()) -> dict:
    """{flavour: [(temp_c, vdd_v)]}: the box's corners, the points the libraries are written at (the
    grid's and the screen points; each must lie in the box), then the hypercube's, each point once."""
    outside = [point for point in library_points if not (box.temp_c[0] <= point[0] <= box.temp_c[1]
                                                         and box.vdd_v[0] <= point[1] <= box.vdd_v[1])]
    if outside:
        raise FitError(f"library points {outside} lie outside the fit's box {box}")
    cube = hypercube(points, seed, box, flavours)
    return {flavour: list(dict.fromkeys(box_corners(box) + [tuple(map(float, point)) for point in library_points] + cube[flavour]))
            for flavour in flavours}


def heldout_points(points: int, seed: int, train_seed: int, box: Box, flavours: list, train_points: int) -> dict:
    """A second hypercube; a point it shares with the training set is an error, not dropped."""
    if seed == train_seed:
        raise FitError("the held-out hypercube needs a seed of its own")
    held = hypercube(points, seed, box, flavours)
    train = training_points(train_points, train_seed, box, flavours)
    for flavour in flavours:
        shared = set(held[flavour]) & set(train[flavour])
        if shared:
            raise FitError(f"held-out points {sorted(shared)[:3]} of flavour {flavour} are training points")
    return held


def features(temps_c, vdds_v) -> np.ndarray:
    temps_k = np.asarray(temps_c, dtype=float) + KELVIN
    return np.column_stack([1000.0 / temps_k, np.asarray(vdds_v, dtype=float)])


@dataclasses.dataclass
class LeakageFit:
    """log10(power in W) over (1000/T, VDD); refuses points outside the box it was fitted on."""

    knots: int = 4
    alpha: float = 1e-8
    # Each point weighs by the accuracy bound it will be judged by: its squared log error counts in
    # units of max(share, floor / P), so the fit spends its freedom where an error would show, and
    # does not chase the sub-picowatt scatter of cold off stacks (measured while adding the
    # first-release cells: a PMOS off stack of NOR2xp33 R scatters 20-50% around 0.1 pW at -40 C,
    # and the unweighted fit missed its own run by 39% at 25 C, 0.77 V). None: all points alike.
    weight_share: float | None = None
    weight_floor_w: float | None = None
    # A point weighed down to the floor may still be missed by more than the floor: the spline
    # bends freely in a corner of the box that only such a point holds (AOI222xp33 R's pull-up
    # stack read 4.09 pA at -40 C, 0.63 V, where its run gives 0.388 pA). Each round gives every
    # point missed by more than its allowance at least a resolved point's weight, times
    # (2 x miss / allowance)^2, and fits again; a fit that misses no point is the first, unchanged.
    bound_rounds: int = 0

    def weights(self, powers: np.ndarray, floors=None):
        """floors: each point's own floor in place of weight_floor_w (0 where the run resolves it)."""
        if self.weight_share is None or self.weight_floor_w is None:
            return None
        floor = self.weight_floor_w if floors is None else np.asarray(floors, dtype=float)
        return 1.0 / np.maximum(self.weight_share, floor / powers) ** 2

    def fit(self, temps_c, vdds_v, powers_w, floors=None, allowances=None) -> "LeakageFit":
        """allowances: each point's largest miss, in the units of powers_w; with bound_rounds, the
        points missed by more are weighed up."""
        powers = np.asarray(powers_w, dtype=float)
        if len(powers) < 8:
            raise FitError(f"{len(powers)} points are too few to fit")
        if not np.all(np.isfinite(powers)) or np.any(powers <= 0):
            raise FitError("a leakage power to fit is zero, negative or not finite")
        x = features(temps_c, vdds_v)
        self.low_, self.high_ = x.min(axis=0), x.max(axis=0)
        # scikit-learn takes seconds to import, which a bench that fits nothing need not pay
        from sklearn.linear_model import Ridge
        from sklearn.pipeline import make_pipeline
        from sklearn.preprocessing import PolynomialFeatures, SplineTransformer
        self.model_ = make_pipeline(
            SplineTransformer(n_knots=self.knots, degree=3, knots="uniform"),
            PolynomialFeatures(degree=2, interaction_only=True, include_bias=False),
            Ridge(alpha=self.alpha))
        if floors is not None and len(floors) != len(powers):
            raise FitError(f"{len(floors)} floors for {len(powers)} points")
        weights = self.weights(powers, floors)
        self.model_.fit(self._scaled(x), np.log10(powers),
                        **({"ridge__sample_weight": weights} if weights is not None else {}))
        fitted = 10 ** self.model_.predict(self._scaled(x))

        # weigh up the points missed by more than their allowance
        self.rounds_ = 0
        if allowances is not None:
            allowances = np.asarray(allowances, dtype=float)
            if len(allowances) != len(powers) or not np.all(allowances > 0):
                raise FitError(f"allowances must be {len(powers)} positive values")
            if weights is None:
                weights = np.ones(len(powers))
            while self.rounds_ < self.bound_rounds:
                miss = np.abs(fitted - powers) / allowances
                if np.max(miss) <= 1.0:
                    break
                resolved = 1.0 / self.weight_share ** 2 if self.weight_share else 1.0
                weights = np.where(miss > 1.0, np.maximum(weights, resolved) * (2.0 * miss) ** 2, weights)
                self.model_.fit(self._scaled(x), np.log10(powers), ridge__sample_weight=weights)
                fitted = 10 ** self.model_.predict(self._scaled(x))
                self.rounds_ += 1
            self.train_worst_miss_ = float(np.max(np.abs(fitted - powers) / allowances))
        self.train_worst_share_ = float(np.max(np.abs(fitted - powers) / powers))
        self._known = {}
        return self

    def _scaled(self, x):
        span = np.where(self.high_ > self.low_, self.high_ - self.low_, 1.0)
        return (x - self.low_) / span

    def predict_w(self, temps_c, vdds_v) -> np.ndarray:
        # a cell's states ask the same stack at the same point many times, and each call through
        # the pipeline costs milliseconds of input checks, so single points are kept
        if np.ndim(temps_c) == 0 and np.ndim(vdds_v) == 0:
            point = (float(temps_c), float(vdds_v))
            if point not in self._known:
                self._known[point] = self._predict_w(temps_c, vdds_v)
            return self._known[point].copy()
        return self._predict_w(temps_c, vdds_v)

    def remember(self, points: list) -> None:
        """Predict [(temp_c, vdd_v)] in one call and keep each point, for a caller that will ask them
        one at a time."""
        wanted = [(float(temp_c), float(vdd_v)) for temp_c, vdd_v in points if (float(temp_c), float(vdd_v)) not in self._known]
        if wanted:
            temps, vdds = zip(*wanted)
            for point, power in zip(wanted, self._predict_w(temps, vdds)):
                self._known[point] = np.array([power])

    def _predict_w(self, temps_c, vdds_v) -> np.ndarray:
        x = features(np.atleast_1d(temps_c), np.atleast_1d(vdds_v))
        margin = 1e-9 * np.maximum(np.abs(self.high_), 1.0)
        if np.any(x < self.low_ - margin) or np.any(x > self.high_ + margin):
            raise FitError(f"a point {x.tolist()} lies outside the fitted box {self.low_.tolist()}..{self.high_.tolist()}")
        return 10 ** self.model_.predict(self._scaled(x))


def fitted(fit: LeakageFit, temps_c, vdds_v, powers_w, floors=None, cache: Path | None = None,
           allowances=None) -> LeakageFit:
    """fit.fit(...), kept in the cache folder under the hash of everything the fit depends on: its
    settings, its points and the versions of the packages that fit it. A planted fault's copy of the
    project, or a bench, that fits the same runs again reads the fit back."""
    if cache is None:
        return fit.fit(temps_c, vdds_v, powers_w, floors, allowances)
    inputs = {"settings": [fit.knots, fit.alpha, fit.weight_share, fit.weight_floor_w, fit.bound_rounds],
              "points": [[float(value) for value in column] for column in (temps_c, vdds_v, powers_w)],
              "floors": None if floors is None else [float(value) for value in floors],
              "allowances": None if allowances is None else [float(value) for value in allowances],
              "versions": _package_versions()}
    key = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()
    path = Path(cache) / f"{key}.pickle"
    if path.is_file():
        return pickle.loads(path.read_bytes())
    fit.fit(temps_c, vdds_v, powers_w, floors, allowances)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{key}.{os.getpid()}.tmp")
    temporary.write_bytes(pickle.dumps(fit))
    temporary.replace(path)
    return fit


@functools.lru_cache(maxsize=1)
def _package_versions() -> list:
    # importlib.metadata reads the installed packages' files at every call
    from importlib import metadata
    return [metadata.version(name) for name in ("numpy", "scipy", "scikit-learn")]
