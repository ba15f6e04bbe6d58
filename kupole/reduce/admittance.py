"""The driving-point admittance of a net, reduced as Y(s)/s (design review R4).

Y(0) = 0, so its own timing moments start at zero and equation 1.12 would give a zero model.
With the source removed and the root held at v, the current into the root is
Y(s) v = (s c_root + g_root - F(s)) v, where F(s) = g_ro (G_oo + s C_oo)^-1 g_or couples the root
to the other unknowns. Then Y(s)/s = c_root + sum of (-rho/p) / (s - p) over the poles p and
residues rho of F: its value at s = 0 is the total capacitance of the net, and c_root is kept as
its direct term while the strictly proper rest is reduced like a transfer.
"""

from dataclasses import dataclass

import numpy as np
import scipy.linalg

from kupole.reduce import pade
from kupole.reduce.moments import ReductionError, recursion
from kupole.tline import mna
from kupole.tline.mna import PoleResidue


@dataclass
class Admittance:
    """Y(s)/s = direct + rest(s), rest a strictly proper pole-residue form."""

    direct: float
    rest: PoleResidue

    @property
    def total(self):
        """Y(s)/s at s = 0: the net's total capacitance."""
        return self.direct + self.rest.dc

    def value(self, s):
        return self.direct + self.rest.transfer(s)

    @property
    def conditioning(self):
        return pade.conditioning(self.rest.poles, self.rest.residues)

    @property
    def matching(self):
        return self.rest.matching


def grounded(tree):
    """G_oo, C_oo, g_or, g_ro and c_root of the net with the source removed and the root grounded."""
    matrices = mna.pencil(tree, 1.0)
    root = matrices.names.index(tree.root)
    others = [number for number in range(len(matrices.names)) if number != root]
    g, c = matrices.conductance, matrices.capacitance
    return (g[np.ix_(others, others)], c[np.ix_(others, others)], g[others, root], g[root, others],
            float(c[root, root]))


def exact(tree):
    """The exact Y(s)/s of a net as its direct term and pole-residue rest."""
    g, c, into, out, root = grounded(tree)
    if not root > 0:
        raise ReductionError(f"{tree.name}: the root holds no capacitance, so Y(s)/s has no direct term")
    diagonal = np.diag(c)
    off = c - np.diag(diagonal)
    if np.any(off):
        raise ReductionError(f"{tree.name}: coupling capacitance is not supported")
    if np.all(diagonal > 0) and np.allclose(g, g.T, rtol=0, atol=0):
        scale = 1 / np.sqrt(diagonal)
        values, vectors = scipy.linalg.eigh(scale[:, None] * g * scale[None, :])
        poles = -values.astype(complex)
        residues = (out * scale) @ vectors * (vectors.T @ (scale * into))
    else:
        poles, residues = _general(g, diagonal, into, out)
    return Admittance(root, PoleResidue(poles, (-residues / poles).astype(complex)))


def _general(g, diagonal, into, out):
    """Poles and residues of out . (G + sC)^-1 into, nodes without capacitance eliminated."""
    dynamic = np.nonzero(diagonal > 0)[0]
    algebraic = np.nonzero(~(diagonal > 0))[0]
    g_dd, b_d, l_d = g[np.ix_(dynamic, dynamic)], into[dynamic], out[dynamic]
    if len(algebraic):
        g_aa = g[np.ix_(algebraic, algebraic)]
        g_ad, g_da = g[np.ix_(algebraic, dynamic)], g[np.ix_(dynamic, algebraic)]
        solved = np.linalg.solve(g_aa, np.column_stack([g_ad, into[algebraic]]))
        g_dd = g_dd - g_da @ solved[:, :-1]
        b_d = b_d - g_da @ solved[:, -1]
        l_d = l_d - out[algebraic] @ solved[:, :-1]
    inverse = 1 / diagonal[dynamic]
    poles, vectors = scipy.linalg.eig(-inverse[:, None] * g_dd)
    weights = np.linalg.solve(vectors, (inverse * b_d).astype(complex))
    return poles, (l_d @ vectors) * weights


def moments(tree, count):
    """Timing moments t_0 .. t_{count-1} of the strictly proper rest of Y(s)/s, by the MNA recursion."""
    g, c, into, out, _ = grounded(tree)
    found = recursion(g, c, into, count + 1) @ out
    return -found[1:]


def root_response(admittance, source_resistance):
    """The root voltage over the source voltage, a ramp source behind Rs driving Y(s)."""
    if not source_resistance > 0:
        raise ReductionError(f"source resistance {source_resistance!r} is not positive")
    poles = np.asarray(admittance.rest.poles, dtype=complex)
    residues = np.asarray(admittance.rest.residues, dtype=complex)
    order = len(poles)
    # states: z_j = v / (s - p_j), then v; i = d/dt (direct v + sum r_j z_j)
    a = np.zeros((order + 1, order + 1), dtype=complex)
    a[:order, :order] = np.diag(poles)
    a[:order, order] = 1.0
    load = source_resistance * admittance.direct
    a[order, :order] = -source_resistance * residues * poles / load
    a[order, order] = -(1 + source_resistance * np.sum(residues)) / load
    b = np.zeros(order + 1, dtype=complex)
    b[order] = 1 / load
    values, vectors = scipy.linalg.eig(a)
    if not np.all(values.real < 0):
        raise ReductionError(f"the root response has a pole at {values[np.argmax(values.real)]:.4g}, "
                             "not in the left half plane")
    weights = np.linalg.solve(vectors, b)
    return PoleResidue(values, vectors[order] * weights)
