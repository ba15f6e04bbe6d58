"""The reduced model of one transfer: clustered denominator, Pade numerator (equations 1.12 and
1.13 of the book's Chapter 1), held as poles and residues.

The numerator is solved in time scaled by the magnitude of the most dominant pole, where the
moments and denominator coefficients of a net are near 1 instead of spanning hundreds of decades.
"""

from dataclasses import dataclass

import numpy as np

from kupole.reduce import cluster
from kupole.reduce.moments import ReductionError
from kupole.tline.mna import PoleResidue

VARIANTS = ("timing", "markov")
# the largest accepted sum of |r/p| over |sum of r/p|: beyond it float64 loses the response
CONDITIONING = 1e6
# the largest accepted condition number of the matched moments' system: beyond it the residues, and
# the response with them, follow the rounding of the machine that solved them
MATCHING = 1e8


@dataclass
class Reduced(PoleResidue):
    """A reduced transfer and how it was made."""

    rule: str = "dominant"
    variant: str = "timing"
    numerator: np.ndarray = None
    denominator_coefficients: np.ndarray = None
    scale: float = 1.0

    @property
    def order(self):
        return len(self.poles)

    @property
    def conditioning(self):
        return conditioning(self.poles, self.residues)

    @property
    def matching(self):
        return matching(np.asarray(self.poles) / self.scale)


def matching(poles):
    """Condition number of the linear map from the matched moments to the residues at fixed poles,
    its columns scaled to unit length: rows -q^-(i + 1) for i below the order. Equations 1.12 and
    1.13 solve this system by way of the numerator, so the residues carry the moments' rounding
    times this number. Markov rows q^i are powers of q too, so a column scaling turns the system of
    equation 1.13 into this one, up to the order and signs of its rows."""
    poles = np.asarray(poles, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        system = np.array([-poles ** -(power + 1.0) for power in range(len(poles))])
        lengths = np.linalg.norm(system, axis=0)
        if not (len(poles) and np.all(np.isfinite(system)) and np.all(lengths > 0)):
            return float("inf")
        return float(np.linalg.cond(system / lengths))


def conditioning(poles, residues):
    """Sum of |r/p| over |sum of r/p|; infinite when the sum vanishes or anything is not finite."""
    ratios = np.asarray(residues, dtype=complex) / np.asarray(poles, dtype=complex)
    total = abs(np.sum(ratios))
    if not np.all(np.isfinite(ratios)) or total == 0:
        return float("inf")
    return float(np.sum(np.abs(ratios)) / total)


def numerator(denominator, timing, markov=None):
    """Numerator coefficients c_0 .. c_{k-1} (lowest power first) for the denominator d_0 .. d_k.

    Equation 1.12 matches t_0 .. t_{k-1}; with Markov parameters (equation 1.13) the lower
    k - k // 2 coefficients match timing moments and the upper k // 2 match M_0, M_1, ...
    """
    denominator = np.asarray(denominator, dtype=float)
    order = len(denominator) - 1
    low = order if markov is None else order - order // 2
    if len(timing) < low or (markov is not None and len(markov) < order // 2):
        raise ReductionError(f"order {order} needs {low} timing moments"
                             + ("" if markov is None else f" and {order // 2} Markov parameters"))
    found = np.zeros(order)
    for power in range(low):
        found[power] = sum(denominator[i] * timing[power - i] for i in range(power + 1))
    for step in range(order - low):
        found[order - 1 - step] = sum(denominator[order - i] * markov[step - i] for i in range(step + 1))
    return found


def reduce(model, timing, order, rule="dominant", markov=None):
    """The reduced model of order `order` of an exact pole-residue form and its timing moments."""
    if order == 0 or not len(timing):
        raise ReductionError("a reduced model needs at least one pole and one timing moment")
    ranked = cluster.modes(model)
    poles = cluster.denominator(cluster.partition(ranked, order, rule))
    if not len(poles):
        raise ReductionError("the clusters give no poles")
    scale = abs(ranked[0].pole)
    scaled = poles / scale
    denominator = np.real(np.poly(scaled))[::-1]
    scaled_timing = np.asarray(timing[:order], dtype=float) * scale ** np.arange(min(order, len(timing)))
    scaled_markov = None
    if markov is not None:
        count = order // 2
        powers = np.arange(min(count, len(markov))) + 1.0
        scaled_markov = np.asarray(markov[:count], dtype=float) / scale ** powers
    found = numerator(denominator, scaled_timing, scaled_markov)
    residues = scale * residues_of(found, scaled)
    return Reduced(poles, residues, rule, "timing" if markov is None else "markov", found, denominator, scale)


def residues_of(numerator, poles):
    """Residues of N(s) / prod(s - q) at each simple pole q; N's coefficients from the lowest power."""
    values = np.polyval(np.asarray(numerator, dtype=float)[::-1], poles)
    gaps = poles[:, None] - poles[None, :]
    np.fill_diagonal(gaps, 1.0)
    products = np.prod(gaps, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        return values / products
