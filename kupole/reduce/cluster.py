"""Pole clusters and their centres (the book's Chapter 1, equations 1.4 and 1.5).

A mode is a real pole or a complex conjugate pair. Modes are ranked per sink by their weight
in that sink's step response, the sum of |r/p| over their poles, with |p| breaking ties. Two
partitions are offered: `dominant` keeps the most dominant modes as clusters of one and gathers
the rest into one tail cluster; `equal` is the book's split of the poles, nearest the imaginary
axis first, into clusters of equal size.
"""

from dataclasses import dataclass

import numpy as np

from kupole.reduce.moments import ReductionError

RULES = ("dominant", "equal")
# a pole whose imaginary part is below this share of its magnitude is real
REAL = 1e-9


@dataclass
class Mode:
    pole: complex
    weight: float

    @property
    def pair(self):
        return self.pole.imag != 0.0

    @property
    def size(self):
        return 2 if self.pair else 1

    @property
    def poles(self):
        return [self.pole, self.pole.conjugate()] if self.pair else [self.pole]


def modes(model):
    """The modes of a pole-residue form, most dominant first."""
    poles = np.asarray(model.poles, dtype=complex)
    residues = np.asarray(model.residues, dtype=complex)
    if len(poles) == 0:
        raise ReductionError("the model has no poles")
    if not np.all(np.isfinite(poles)) or not np.all(poles.real < 0):
        raise ReductionError("every pole must be finite and in the left half plane")
    found, partners = [], set()
    weights = np.abs(residues / poles)
    for pole, weight in zip(poles, weights):
        if abs(pole.imag) <= REAL * abs(pole):
            found.append(Mode(complex(pole.real, 0.0), float(weight)))
        elif pole.imag > 0:
            partner = int(np.argmin(np.abs(poles - pole.conjugate())))
            if abs(poles[partner] - pole.conjugate()) > REAL * abs(pole) or partner in partners:
                raise ReductionError(f"the pole {pole:.6g} has no conjugate of its own")
            partners.add(partner)
            found.append(Mode(complex(pole), float(weight + weights[partner])))
    if sum(mode.size for mode in found) != len(poles):
        raise ReductionError("the complex poles do not come in conjugate pairs")
    return sorted(found, key=lambda mode: (-mode.weight, abs(mode.pole)))


def centre(values):
    """Equations 1.4 and 1.5 on negative real values: one centre, itself negative."""
    values = sorted(np.asarray(values, dtype=float), key=abs)
    if not values or not all(value < 0 for value in values):
        raise ReductionError("a cluster centre needs negative values")
    first, count = values[0], len(values)
    distances = [abs(value - first) for value in values[1:]]
    if any(distance == 0 for distance in distances):
        raise ReductionError(f"a cluster holds coincident poles at {first:.6g}")
    found = 1 / ((-sum(1 / distance for distance in distances) - 1 / abs(first)) / count)
    for _ in range(count):
        found = 1 / ((-1 / abs(first) - 1 / abs(found)) / 2)
    return found


def cluster_centre(members):
    """The poles that stand for a cluster of modes: a pair when every member is a pair, clustered on
    real and imaginary parts apart, else one real pole clustered on the real parts."""
    real = centre([mode.pole.real for mode in members])
    if all(mode.pair for mode in members):
        imaginary = -centre([-mode.pole.imag for mode in members])
        return [complex(real, imaginary), complex(real, -imaginary)]
    return [complex(real, 0.0)]


def partition(ranked, order, rule="dominant"):
    """Clusters of modes whose centres give exactly `order` poles; ReductionError when none do."""
    total = sum(mode.size for mode in ranked)
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ReductionError(f"order {order!r} is not a positive integer")
    if order > total:
        raise ReductionError(f"{order} clusters asked of {total} poles")
    if rule == "dominant":
        return _dominant(ranked, order)
    if rule == "equal":
        return _equal(ranked, order)
    raise ReductionError(f"unknown partition rule {rule!r}; expected one of {', '.join(RULES)}")


def _dominant(ranked, order):
    used, best = 0, None
    for kept in range(len(ranked) + 1):
        rest = ranked[kept:]
        tail = 0 if not rest else 2 if all(mode.pair for mode in rest) else 1
        if used + tail == order:
            best = kept
        if kept < len(ranked):
            used += ranked[kept].size
        if used > order:
            break
    if best is None:
        raise ReductionError(f"no partition gives order {order}: the dominant modes are pairs")
    clusters = [[mode] for mode in ranked[:best]]
    return clusters + ([ranked[best:]] if ranked[best:] else [])


def _equal(ranked, order):
    nearest = sorted(ranked, key=lambda mode: abs(mode.pole))
    clusters = [list(part) for part in np.array_split(np.array(nearest, dtype=object), order) if len(part)]
    size = sum(2 if all(mode.pair for mode in cluster) else 1 for cluster in clusters)
    if size != order:
        raise ReductionError(f"the equal split into {order} clusters gives order {size}")
    return clusters


def denominator(clusters):
    """The reduced poles: the centre of each cluster, in the clusters' order."""
    return np.array([pole for cluster in clusters for pole in cluster_centre(cluster)], dtype=complex)
