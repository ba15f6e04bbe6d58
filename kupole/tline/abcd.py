"""ABCD matrices of lumped and distributed lines, chained from the source to each sink.

A two-port is held as (A, B, C, D, scale) over an array of complex frequencies: the matrix is
exp(scale) times [[A, B], [C, D]]. A chain of a hundred sections, or a long line at a large real
s, grows past float64; the scale keeps each product near one.
"""

from dataclasses import dataclass

import numpy as np

from kupole.nets.net import NetError
from kupole.tline.tree import Edge, Tree

UNIFORM = 1e-9


def series(z):
    z = np.asarray(z, dtype=complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    return one, z, zero, one, zero


def shunt(y):
    y = np.asarray(y, dtype=complex)
    one, zero = np.ones_like(y), np.zeros_like(y)
    return one, zero, y, one, zero


def product(first, second):
    a1, b1, c1, d1, s1 = first
    a2, b2, c2, d2, s2 = second
    a, b = a1 * a2 + b1 * c2, a1 * b2 + b1 * d2
    c, d = c1 * a2 + d1 * c2, c1 * b2 + d1 * d2
    size = np.maximum.reduce([np.abs(a), np.abs(b), np.abs(c), np.abs(d)])
    size = np.where(size > 0, size, 1.0)
    return a / size, b / size, c / size, d / size, s1 + s2 + np.log(size)


def chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = product(result, matrix)
    return result


def pi_section(resistance, inductance, capacitance, s):
    """Shunt sC/2, series R + sL, shunt sC/2: one lumped section."""
    s = np.asarray(s, dtype=complex)
    half = shunt(s * capacitance / 2)
    return chain(half, series(resistance + s * inductance), half)


def _sinhc_scaled(theta):
    """exp(-theta) sinh(theta) / theta, with its series near zero."""
    small = np.abs(theta) < 1e-3
    safe = np.where(small, 1.0, theta)
    direct = (1 - np.exp(-2 * safe)) / (2 * safe)
    near = (1 + theta ** 2 / 6 + theta ** 4 / 120) * np.exp(-theta)
    return np.where(small, near, direct)


def line(resistance, inductance, capacitance, s, conductance=0.0):
    """A distributed line of total R, L, C and G (Chapter 2, equations 2.1, 2.2, 2.5 and 2.6).

    The electrical length is theta = gamma d = sqrt((R + sL)(G + sC)) with totals, and
    Zc sinh(theta) = (R + sL) sinh(theta)/theta, sinh(theta)/Zc = (G + sC) sinh(theta)/theta,
    which hold the sign of Zc to that of theta and stay finite as theta goes to zero.
    """
    s = np.asarray(s, dtype=complex)
    z = resistance + s * inductance
    y = conductance + s * capacitance
    theta = np.sqrt(z * y)
    cosh = (1 + np.exp(-2 * theta)) / 2
    sinhc = _sinhc_scaled(theta)
    return cosh, z * sinhc, y * sinhc, cosh, theta


def through(matrix, load):
    """Admittance at the input of a two-port whose output sees `load`."""
    a, b, c, d, _ = matrix
    return (c + d * load) / (a + b * load)


# lumped edges whose ratios are multiplied before one logarithm
PRODUCT = 8


class LumpedEdge(Edge):
    """An edge of the SPEF tree as a series impedance R + sL."""

    def matrix(self, s):
        return series(self.impedance(s))

    def impedance(self, s):
        return self.resistance + np.asarray(s, dtype=complex) * self.inductance

    def through(self, s, load):
        return load / (1 + self.impedance(s) * load)

    def gain(self, s, load):
        """V_parent / V_child with `load` beyond the edge."""
        return 1 + self.impedance(s) * load


@dataclass
class LineEdge:
    """A uniform run of `sections` pi sections between two branch nodes, read as one distributed line."""

    parent: str
    child: str
    resistance: float
    inductance: float
    capacitance: float
    sections: int

    def matrix(self, s):
        return line(self.resistance, self.inductance, self.capacitance, s)

    def through(self, s, load):
        return through(self.matrix(s), load)

    def rise(self, s, load):
        a, b, _, _, scale = self.matrix(s)
        return np.log(a + b * load) + scale


def lumped(tree):
    edges = {child: LumpedEdge(edge.parent, child, edge.resistance, edge.inductance)
             for child, edge in tree.edges.items()}
    return Tree(tree.name, tree.root, tree.sinks, tree.nodes, edges, tree.children, dict(tree.capacitance))


def distributed(tree):
    """The same net with each uniform run of sections between branch nodes read as one line.

    A run of N sections holds N - 1 inner nodes of capacitance c each (RLC middle nodes hold none),
    so its line capacitance is N c, and c/2 at each end belongs to the line; what is left at a
    branch node is a lumped load. A run of one section, or one whose sections differ, is an error.
    """
    branch = {tree.root, *tree.sinks} | {node for node in tree.nodes if len(tree.children[node]) != 1}
    edges, children = {}, {node: [] for node in branch}
    capacitance = {node: tree.capacitance.get(node, 0.0) for node in branch}
    for start in [node for node in tree.nodes if node in branch]:
        for first in tree.children[start]:
            run, node = [tree.edges[first]], first
            while node not in branch:
                node = tree.children[node][0]
                run.append(tree.edges[node])
            inner = [tree.capacitance.get(edge.child, 0.0) for edge in run[:-1]]
            inner = [value for value in inner if value > 0]
            resistors = [edge.resistance for edge in run if edge.resistance > 0]
            inductors = [edge.inductance for edge in run if edge.inductance > 0]
            sections = len(resistors)
            where = f"{tree.name}: the run from {start} to {node}"
            if sections < 2 or len(inner) != sections - 1:
                raise NetError(f"{where} has {sections} resistances and {len(inner)} inner capacitances; "
                               "a line needs two sections or more, each with one of each")
            if inductors and len(inductors) != sections:
                raise NetError(f"{where} has {sections} resistances and {len(inductors)} inductances")
            for values, what in ((resistors, "resistances"), (inductors, "inductances"), (inner, "capacitances")):
                if values and max(values) - min(values) > UNIFORM * max(values):
                    raise NetError(f"{where} is not uniform: its {what} span {min(values):.6g} to {max(values):.6g}")
            section = inner[0]
            edges[node] = LineEdge(start, node, sum(resistors), sum(inductors), section * sections, sections)
            children[start].append(node)
            capacitance[start] -= section / 2
            capacitance[node] -= section / 2
    for node, value in capacitance.items():
        if value < -UNIFORM * max(tree.capacitance.values()):
            raise NetError(f"{tree.name}: {node} holds less capacitance than the half sections of its lines")
        capacitance[node] = max(value, 0.0)
    nodes = [node for node in tree.nodes if node in branch]
    return Tree(tree.name, tree.root, tree.sinks, nodes, edges, children, capacitance)


def _admittances(tree, s):
    """Admittance looking into each node's subtree, its own capacitance included."""
    found = {}
    for node in reversed(tree.nodes):
        total = s * tree.capacitance.get(node, 0.0)
        for child in tree.children[node]:
            total = total + tree.edges[child].through(s, found[child])
        found[node] = total
    return found


def transfer(tree, s, source_resistance):
    """{sink: H_k(s) = V_k / V_s}, for a source of resistance Rs at the root.

    The chain to a sink is series Rs, then at each node of its path a shunt of the node's own
    capacitance and of every branch that leaves the path there (equation 2.9), then the next
    edge, and H_k = 1/A11 of the whole chain, the sink's load included (equation 2.12). Applied
    to the sink's [V, I] = [1, Y_sink] from the sink back, each edge gives V_parent / V_child =
    A + B Y_child, with Y_child the admittance of everything beyond the edge; A11 is the
    product of these ratios and of 1 + Rs Y_root, taken here as a sum of logarithms. The ratios of
    PRODUCT lumped edges in a row are multiplied before their logarithm is taken, which saves most
    of the logarithms and keeps the product far from overflow.
    """
    s = np.asarray(s, dtype=complex)
    admittance = _admittances(tree, s)
    # from the root down: logarithms taken, and the product of lumped ratios not yet taken
    taken = {tree.root: np.log(1 + source_resistance * admittance[tree.root])}
    pending = {tree.root: (1.0, 0)}
    for node in tree.nodes[1:]:
        edge = tree.edges[node]
        product, count = pending[edge.parent]
        taken[node] = taken[edge.parent]
        if isinstance(edge, LumpedEdge):
            product, count = product * edge.gain(s, admittance[node]), count + 1
            if count == PRODUCT:
                taken[node] = taken[node] + np.log(product)
                product, count = 1.0, 0
        else:
            taken[node] = taken[node] + edge.rise(s, admittance[node])
        pending[node] = (product, count)
    return {sink: np.exp(-(taken[sink] + np.log(pending[sink][0]))) for sink in tree.sinks}


def chain_transfer(tree, s, source_resistance):
    """The same H_k as 1/A11 of the explicitly multiplied chain, for tests of `transfer`."""
    s = np.asarray(s, dtype=complex)
    admittance = _admittances(tree, s)
    found = {}
    for sink in tree.sinks:
        matrix = series(np.full_like(s, source_resistance))
        for edge in tree.path(sink):
            side = s * tree.capacitance.get(edge.parent, 0.0)
            for other in tree.children[edge.parent]:
                if other != edge.child:
                    side = side + through(tree.edges[other].matrix(s), admittance[other])
            matrix = chain(matrix, shunt(side), edge.matrix(s))
        a, _, _, _, scale = product(matrix, shunt(admittance[sink]))
        found[sink] = np.exp(-scale) / a
    return found
