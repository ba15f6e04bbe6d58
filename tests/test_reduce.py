import dataclasses
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

from kupole.nets import cases, spef
from kupole.nets.net import Line, Net
from kupole.reduce import admittance, cluster, metrics, moments, pade, report
from kupole.check import nets as net_check
from kupole.reduce import order as least_order
from kupole.reduce.order import ADMITTANCE
from kupole.reduce.moments import ReductionError
from kupole.tline import mna
from kupole.tline.mna import PoleResidue
from kupole.tline.response import measure_function
from kupole.tline.tree import build

from test_nets import ttree

FEMTO = 1e-15
MICRON = 1e-6
BOOK = tomllib.loads((Path(__file__).parent / "fixtures" / "book_chapter1_example.toml").read_text())


def book_model():
    """The exact example of equation 1.6: residues N(p) / prod(p - q) over the other poles q."""
    poles = np.array(BOOK["poles"], dtype=float)
    numerator = np.array(BOOK["numerator"], dtype=float)
    residues = [np.polyval(numerator[::-1], pole) / np.prod([pole - other for other in poles if other != pole])
                for pole in poles]
    return PoleResidue(poles.astype(complex), np.array(residues, dtype=complex))


def book_timing(count=3):
    return moments.series(BOOK["numerator"], BOOK["denominator"], count)


def model_of(poles, residues):
    return PoleResidue(np.array(poles, dtype=complex), np.array(residues, dtype=complex))


def single_pole(tau):
    return model_of([-1 / tau], [1 / tau])


def test_book_denominator_is_the_product_of_its_poles_not_the_printed_one():
    product = np.poly(BOOK["poles"])[::-1]
    assert np.array_equal(product, BOOK["denominator"])
    printed = np.array(BOOK["printed_denominator"])
    assert list(np.nonzero(product != printed)[0]) == [4, 6]


def test_book_equal_split_gives_the_printed_centres():
    clusters = cluster.partition(cluster.modes(book_model()), 2, "equal")
    assert [[mode.pole.real for mode in members] for members in clusters] == [[-1, -2, -3, -4], [-5, -6, -7, -8]]
    centres = cluster.denominator(clusters)
    assert not np.any(centres.imag)
    assert centres.real == pytest.approx(BOOK["reduced"]["centres"], abs=5e-5)


def test_book_reduced_denominator_from_the_centres():
    reduced = pade.reduce(book_model(), book_timing(), 2, "equal")
    # the book multiplied the centres rounded to four decimals
    assert np.real(np.poly(reduced.poles))[::-1] == pytest.approx(BOOK["reduced"]["denominator"], abs=2e-4)


def test_book_numerators_from_the_printed_denominator():
    printed = BOOK["reduced"]["denominator"]
    markov = moments.markov(book_model(), 1)
    assert pade.numerator(printed, book_timing()) == pytest.approx(BOOK["reduced"]["timing_numerator"], abs=5e-5)
    assert pade.numerator(printed, book_timing(), markov) == pytest.approx(BOOK["reduced"]["markov_numerator"],
                                                                          abs=5e-5)


def test_book_numerators_from_unrounded_centres():
    model = book_model()
    timing = pade.reduce(model, book_timing(), 2, "equal")
    markov = pade.reduce(model, book_timing(), 2, "equal", moments.markov(model, 1))
    # N(s) = r1 (s - q2) + r2 (s - q1): the top coefficient is r1 + r2
    assert np.real(np.sum(timing.residues)) == pytest.approx(14.3557, abs=5e-4)
    assert np.real(np.sum(markov.residues)) == pytest.approx(18.0, rel=1e-12)
    for reduced in (timing, markov):
        assert reduced.dc == pytest.approx(1.0, rel=1e-12)
        assert (reduced.rule, reduced.order) == ("equal", 2)
    assert (timing.variant, markov.variant) == ("timing", "markov")


def test_book_timing_moments_with_the_sign_of_the_second():
    found = book_timing()
    assert found == pytest.approx(BOOK["moments"]["timing"], abs=5e-5)
    assert found[2] < 0
    assert moments.from_poles(book_model(), 3) == pytest.approx(found, rel=1e-12)


def test_book_markov_parameters_from_poles_and_from_the_series():
    expected = BOOK["moments"]["markov"]
    assert moments.markov(book_model(), 3) == pytest.approx(expected, rel=1e-12)
    assert moments.series_markov(BOOK["numerator"], BOOK["denominator"], 3) == pytest.approx(expected, rel=1e-12)


def test_book_bandwidth_in_radians_and_rise_time_of_the_original():
    original = dict(zip(BOOK["table"]["rows"], BOOK["table"]["original"]))
    model = book_model()
    assert metrics.bandwidth(model) * 2 * np.pi == pytest.approx(original["bandwidth (rad/s)"], rel=1e-4)
    assert metrics.step_metrics(model).rise == pytest.approx(original["rise time (s)"], abs=5e-4)


def test_book_integral_square_errors_against_quadrature():
    model = book_model()
    timing = pade.reduce(model, book_timing(), 2, "equal")
    markov = pade.reduce(model, book_timing(), 2, "equal", moments.markov(model, 1))
    # Table 1.2 prints these two the other way round
    assert metrics.ise(model, timing) == pytest.approx(0.00954, abs=5e-6)
    assert metrics.ise(model, markov) == pytest.approx(0.299, abs=5e-4)
    time = np.linspace(0.0, 50.0, 500001)
    for reduced in (timing, markov):
        quadrature = np.trapezoid((model.step(time) - reduced.step(time)) ** 2, time)
        assert metrics.ise(model, reduced) == pytest.approx(quadrature, rel=1e-6)


def test_ise_of_different_final_values_is_infinite():
    assert metrics.ise(single_pole(1.0), model_of([-1.0], [1.01])) == float("inf")


@pytest.mark.parametrize("conditioning, accepted", [(1.0001e6, False), (0.9999e6, True)])
def test_conditioning_guard_just_past_and_just_under_its_bound(conditioning, accepted):
    # r/p of 1 and -(1 - gap) sum to gap, so the ratio is (2 - gap) / gap
    gap = 2 / (conditioning + 1)
    poles = np.array([-1.0, -2.0], dtype=complex)
    model = pade.Reduced(poles, poles * np.array([1.0, -(1 - gap)]))
    assert model.conditioning == pytest.approx(conditioning, rel=1e-9)
    stand_in = single_pole(1.0)
    reference = measure_function(lambda t: stand_in.ramp(t, 1.0), 20.0, 1.0)
    choice = least_order.choose(lambda order: model, lambda found: stand_in, reference, 1.0, 20.0, highest=1)
    if accepted:
        assert choice.order == 1 and isinstance(choice.trials[1], dict)
    else:
        assert choice.order is None
        assert choice.trials[1] == f"conditioning {model.conditioning:.6g} beyond 1e+06"


def test_crowded_centres_are_refused_by_either_guard():
    # two poles 1e-8 apart leave their residues to the moments' rounding times 1.9e9
    model = model_of([-1.0, -1.00000001, -3.0, -5.0], np.array([1.0, -0.5, 0.9, 1.5]) / 1.1)
    timing = moments.from_poles(model, 8)
    crowded = pade.reduce(model, timing, 3)
    assert crowded.poles[:2] == pytest.approx([-1.0, -1.00000001], rel=1e-15)
    assert crowded.conditioning > pade.CONDITIONING
    reference = measure_function(lambda t: model.ramp(t, 1.0), 40.0, 1.0)
    choice = least_order.choose(lambda order: pade.reduce(model, timing, order), lambda found: found,
                                  reference, 1.0, 40.0, highest=4)
    assert choice.trials[3].startswith("conditioning")
    assert choice.trials[4].startswith("moment matching condition")
    assert choice.order is None


def cosine_condition(first, second):
    """Condition number of a 2 x 2 matrix of these columns, each scaled to unit length: its singular
    values are sqrt(1 +- |cos|) for the cosine of the angle between them."""
    cosine = abs(np.dot(first, second)) / (np.linalg.norm(first) * np.linalg.norm(second))
    return np.sqrt((1 + cosine) / (1 - cosine))


def test_matching_condition_of_two_poles_by_hand():
    # rows -q^-1 and -q^-2 at q = -2 and -10
    by_hand = cosine_condition([0.5, -0.25], [0.1, -0.01])
    assert pade.matching([-2.0, -10.0]) == pytest.approx(by_hand, rel=1e-12)


# q = -1, -3 and -10: rows -q^-1, -q^-2 and -q^-3, or with the Markov parameter M_0 of equation 1.13
# (order 3 matches one) for the last
TIMING_ROWS = [[1.0, 1 / 3, 0.1], [-1.0, -1 / 9, -0.01], [1.0, 1 / 27, 0.001]]
MARKOV_ROWS = [[1.0, 1 / 3, 0.1], [-1.0, -1 / 9, -0.01], [1.0, 1.0, 1.0]]


def unit_columns_condition(rows):
    rows = np.array(rows)
    return np.linalg.cond(rows / np.linalg.norm(rows, axis=0))


def test_matching_condition_is_taken_in_the_model_scaled_time_for_either_numerator():
    poles = np.array([-1.0e9, -3.0e9, -10.0e9], dtype=complex)
    for variant in ("timing", "markov"):
        model = pade.Reduced(poles, poles, variant=variant, scale=1e9)
        assert model.matching == pytest.approx(unit_columns_condition(TIMING_ROWS), rel=1e-9)
    assert unit_columns_condition(MARKOV_ROWS) == pytest.approx(unit_columns_condition(TIMING_ROWS), rel=1e-9)
    assert pade.matching(poles) > 1e3 * pade.matching(poles / 1e9)


@pytest.mark.parametrize("poles", [[], [-1.0, 0.0], [-1.0, float("nan")], [-1.0, float("inf")]])
def test_matching_condition_is_infinite_for_no_pole_or_a_pole_not_finite_or_at_zero(poles):
    assert pade.matching(poles) == float("inf")


class Stand:
    """A model whose guards are given, responding as a single pole."""

    def __init__(self, matching):
        self.conditioning, self.matching = 1.0, matching
        self.model = single_pole(1.0)

    def ramp(self, t, ramp):
        return self.model.ramp(t, ramp)


@pytest.mark.parametrize("matching, accepted", [(1.0001e8, False), (0.9999e8, True)])
def test_matching_guard_just_past_and_just_under_its_bound(matching, accepted):
    stand_in = single_pole(1.0)
    reference = measure_function(lambda t: stand_in.ramp(t, 1.0), 20.0, 1.0)
    choice = least_order.choose(lambda order: Stand(matching), lambda found: found, reference, 1.0, 20.0,
                                highest=1)
    if accepted:
        assert choice.order == 1 and isinstance(choice.trials[1], dict)
    else:
        assert choice.order is None
        assert choice.trials[1] == "moment matching condition 1.0001e+08 beyond 1e+08"


def test_long_rlc_line_admittance_is_refused_where_rounding_sets_it():
    # at order 8 its root delay moved from -8.5% to +5.2% with the BLAS kernel
    net = next(net for net in cases.read()[0] if net.name == "line_rlc_m6_1000um_n50")
    choice = least_order.reduce_net(net_check.planned(net))[ADMITTANCE]["dominant"]
    assert choice.order is None
    for order in (7, 8):
        assert choice.trials[order].startswith("moment matching condition")
    assert isinstance(choice.trials[6], dict) and least_order.misses(choice.trials[6])


@pytest.mark.parametrize("poles, residues", [
    ([-1.0, -2.0], [1.0, -2.0]),
    ([-1.0, -2.0], [float("nan"), 1.0]),
    ([-1.0, -2.0], [float("inf"), 1.0]),
    ([-1.0, float("nan")], [1.0, 1.0]),
])
def test_conditioning_is_infinite_for_a_vanishing_sum_or_values_not_finite(poles, residues):
    with np.errstate(invalid="ignore"):
        assert pade.conditioning(poles, residues) == float("inf")


@pytest.mark.parametrize("rule", cluster.RULES)
@pytest.mark.parametrize("variant", pade.VARIANTS)
def test_single_real_pole_reduces_to_itself(rule, variant):
    model = model_of([-3e10], [2.4e10])
    markov = moments.markov(model, 1) if variant == "markov" else None
    reduced = pade.reduce(model, moments.from_poles(model, 1), 1, rule, markov)
    assert np.array_equal(reduced.poles, model.poles)
    assert np.array_equal(reduced.residues, model.residues)
    assert (reduced.rule, reduced.variant) == (rule, variant)


def test_more_clusters_than_poles_fail():
    model = model_of([-1.0, -2.0], [1.0, 2.0])
    with pytest.raises(ReductionError, match="3 clusters asked of 2 poles"):
        pade.reduce(model, moments.from_poles(model, 3), 3)


@pytest.mark.parametrize("order, message", [
    (0, "at least one pole"),
    (-1, "not a positive integer"),
    (1.5, "not a positive integer"),
    (2.0, "not a positive integer"),
    ("2", "not a positive integer"),
])
def test_a_bad_order_fails(order, message):
    model = model_of([-1.0, -2.0], [1.0, 2.0])
    with pytest.raises(ReductionError, match=message):
        pade.reduce(model, moments.from_poles(model, 2), order)


def test_a_boolean_order_fails():
    model = model_of([-1.0, -2.0], [1.0, 2.0])
    with pytest.raises(ReductionError, match="not a positive integer"):
        pade.reduce(model, moments.from_poles(model, 2), True)


def one_section_tree():
    net = Net("line_test", "line", "rc", "asap7", [Line(100 * MICRON, 1, 1e7, 2e-10)], [5 * FEMTO], 500,
              20e-12)
    return build(net.parasitics())


def test_admittance_of_one_section_by_hand():
    # C/2 = 10 fF at the root, R = 1 kohm, C2 = C/2 + 5 fF at the sink:
    # Y/s = C/2 + s C2 / (1 + s R C2) / s = C/2 + (1/R) / (s + 1/(R C2))
    resistance, root, far = 1000.0, 10 * FEMTO, 15 * FEMTO
    found = admittance.exact(one_section_tree())
    assert found.direct == pytest.approx(root, rel=1e-12, abs=0)
    assert len(found.rest.poles) == 1
    assert found.rest.poles[0] == pytest.approx(-1 / (resistance * far), rel=1e-12)
    assert found.rest.residues[0] == pytest.approx(1 / resistance, rel=1e-12, abs=0)
    assert found.total == pytest.approx(root + far, rel=1e-12, abs=0)
    s = 2j * np.pi * np.array([1e8, 1e10, 1e11])
    assert found.value(s) == pytest.approx(root + (1 / resistance) / (s + 1 / (resistance * far)), rel=1e-12, abs=0)


@pytest.mark.parametrize("root", [None, 0.0])
def test_admittance_of_a_net_without_capacitance_at_its_root_fails(root):
    tree = one_section_tree()
    if root is None:
        del tree.capacitance[tree.root]
    else:
        tree.capacitance[tree.root] = root
    with pytest.raises(ReductionError, match="the root holds no capacitance"):
        admittance.exact(tree)


def test_admittance_of_a_net_with_an_attofarad_at_its_root():
    tree = one_section_tree()
    tree.capacitance[tree.root] = 1e-18
    found = admittance.exact(tree)
    assert found.direct == 1e-18
    assert found.total == pytest.approx(1e-18 + 15 * FEMTO, rel=1e-12, abs=0)


def test_admittance_moments_of_one_section_by_hand():
    # (1/R) / (s + 1/(R C2)) = C2 / (1 + s R C2), so t_i = C2 (-R C2)^i
    resistance, far = 1000.0, 15 * FEMTO
    expected = [far * (-resistance * far) ** power for power in range(5)]
    assert admittance.moments(one_section_tree(), 5) == pytest.approx(expected, rel=1e-12, abs=0)


def test_admittance_at_zero_is_the_total_capacitance_of_every_net():
    for net in cases.read()[0]:
        tree = build(spef.read(cases.CASES / f"{net.name}.spef"))
        total = sum(tree.capacitance.values())
        found = admittance.exact(tree)
        assert found.total == pytest.approx(total, rel=1e-10, abs=0), net.name
        assert found.direct + admittance.moments(tree, 1)[0] == pytest.approx(total, rel=1e-10, abs=0), net.name


@pytest.mark.parametrize("kind", ["rc", "rlc"])
def test_root_response_of_the_admittance_against_mna_at_the_root(kind):
    tree = build(ttree(kind).parasitics())
    found = admittance.root_response(admittance.exact(tree), 500.0)
    at_root = mna.pole_residue(dataclasses.replace(tree, sinks=[tree.root]), 500.0)[tree.root]
    time = np.linspace(0.0, 40 * at_root.slowest, 4001)
    ramp = 20e-12
    assert np.max(np.abs(found.ramp(time, ramp) - at_root.ramp(time, ramp))) < 1e-9


@pytest.mark.parametrize("kind", ["rc", "rlc"])
def test_admittance_moments_against_its_poles(kind):
    tree = build(ttree(kind).parasitics())
    expected = moments.from_poles(admittance.exact(tree).rest, 6)
    assert admittance.moments(tree, 6) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("kind", ["rc", "rlc"])
def test_timing_moments_by_recursion_against_the_poles(kind):
    tree = build(ttree(kind).parasitics())
    found = moments.timing(tree, 500.0, 6)
    exact = mna.pole_residue(tree, 500.0)
    for sink in tree.sinks:
        assert found[sink] == pytest.approx(moments.from_poles(exact[sink], 6), rel=1e-9, abs=0)


def test_centre_of_one_value_is_itself():
    assert cluster.centre([-3.0]) == pytest.approx(-3.0, rel=1e-15)


def test_centre_of_two_values_by_hand():
    # distance 2 from -1: -2 / (1/2 + 1) = -4/3, then twice c = -2 / (1 + 1/|c|): -8/7, -16/15
    assert cluster.centre([-3.0, -1.0]) == pytest.approx(-16 / 15, rel=1e-15)


def test_coincident_values_have_no_centre():
    with pytest.raises(ReductionError, match="coincident"):
        cluster.centre([-2.0, -5.0, -2.0])


@pytest.mark.parametrize("values", [[-1.0, 2.0], [0.0, -1.0], []])
def test_centre_needs_negative_values(values):
    with pytest.raises(ReductionError, match="negative values"):
        cluster.centre(values)


def test_cluster_of_pairs_is_a_pair():
    ranked = cluster.modes(model_of([-1 + 2j, -1 - 2j, -3 + 5j, -3 - 5j], [1 - 1j, 1 + 1j, 2j, -2j]))
    assert all(mode.pair for mode in ranked)
    # real parts -1, -3 give -16/15; imaginary parts 2, 5 give 48/23 by the same steps
    assert cluster.cluster_centre(ranked) == pytest.approx([complex(-16 / 15, 48 / 23), complex(-16 / 15, -48 / 23)],
                                                           rel=1e-15)


def test_mixed_cluster_is_one_real_pole():
    ranked = cluster.modes(model_of([-2.0, -1 + 3j, -1 - 3j], [1.0, 1j, -1j]))
    found = cluster.cluster_centre(ranked)
    assert found == [complex(cluster.centre([-2.0, -1.0]), 0.0)]


@pytest.mark.parametrize("residues, expected", [([1.0, 4.0], [-2.0, -1.0]), ([4.0, 2.0], [-1.0, -2.0])])
def test_modes_rank_by_weight(residues, expected):
    ranked = cluster.modes(model_of([-1.0, -2.0], residues))
    assert [mode.pole.real for mode in ranked] == expected


@pytest.mark.parametrize("poles, residues", [([-1.0, -2.0], [1.0, 2.0]), ([-2.0, -1.0], [2.0, 1.0])])
def test_modes_of_equal_weight_rank_by_magnitude(poles, residues):
    ranked = cluster.modes(model_of(poles, residues))
    assert [(mode.pole.real, mode.weight) for mode in ranked] == [(-1.0, 1.0), (-2.0, 1.0)]


def test_mode_of_a_pair_weighs_both_poles():
    ranked = cluster.modes(model_of([-3.0, -1 + 1j, -1 - 1j], [3.0, 1.0, 1.0]))
    assert [mode.pole for mode in ranked] == [complex(-1, 1), complex(-3, 0)]
    assert ranked[0].weight == pytest.approx(np.sqrt(2), rel=1e-15)
    assert ranked[0].poles == [complex(-1, 1), complex(-1, -1)]


@pytest.mark.parametrize("poles, message", [
    ([-1 + 1j, -1 + 1j], "no conjugate of its own"),
    ([-1 + 1j, -1 - 1j, -1 + 1j], "no conjugate of its own"),
    ([-1.0, 0.0], "left half plane"),
    ([-1.0, 1.0], "left half plane"),
    ([-1.0, float("inf")], "left half plane"),
    ([], "no poles"),
])
def test_modes_refuse_a_bad_model(poles, message):
    with pytest.raises(ReductionError, match=message):
        cluster.modes(model_of(poles, np.ones(len(poles))))


def test_modes_refuse_complex_poles_that_are_not_conjugates():
    with pytest.raises(ReductionError, match="no conjugate of its own"):
        cluster.modes(model_of([-1 + 1j, -2 - 1j], [1.0, 1.0]))


def test_dominant_partition_keeps_single_modes_and_a_tail():
    # weights |r/p| of 0.5, 3, 0.2, 2, 0.1
    ranked = cluster.modes(model_of([-1.0, -2.0, -3.0, -4.0, -5.0], [0.5, 6.0, 0.6, 8.0, 0.5]))
    clusters = cluster.partition(ranked, 3, "dominant")
    assert [[mode.pole.real for mode in members] for members in clusters] == [[-2.0], [-4.0], [-1.0, -3.0, -5.0]]
    assert len(cluster.denominator(clusters)) == 3


def test_dominant_pair_has_no_order_two_partition():
    ranked = cluster.modes(model_of([-1 + 1j, -1 - 1j, -5.0, -6.0], [5.0, 5.0, 1.0, 1.0]))
    assert ranked[0].pair
    with pytest.raises(ReductionError, match="dominant modes are pairs"):
        cluster.partition(ranked, 2, "dominant")


def test_equal_split_of_the_wrong_order_fails():
    # nearest first: the two pairs, then the real pole, so two clusters give three poles
    ranked = cluster.modes(model_of([-10.0, -1 + 1j, -1 - 1j, -2 + 2j, -2 - 2j], [1.0, 1.0, 1.0, 1.0, 1.0]))
    with pytest.raises(ReductionError, match="equal split into 2 clusters gives order 3"):
        cluster.partition(ranked, 2, "equal")


def test_unknown_rule_fails():
    ranked = cluster.modes(model_of([-1.0, -2.0], [1.0, 2.0]))
    with pytest.raises(ReductionError, match="unknown partition rule 'nearest'"):
        cluster.partition(ranked, 1, "nearest")


def test_numerator_of_timing_moments_by_hand():
    # equation 1.12: c0 = d0 t0, c1 = d0 t1 + d1 t0, c2 = d0 t2 + d1 t1 + d2 t0
    denominator, timing = [2.0, 3.0, 5.0, 7.0], [1.0, -2.0, 4.0]
    found = pade.numerator(denominator, timing)
    assert list(found) == [2.0, -1.0, 7.0]
    assert moments.series(found, denominator, 3) == pytest.approx(timing, rel=1e-15)


def test_numerator_of_two_timing_moments_and_one_markov_parameter_by_hand():
    # equation 1.13, order 3: c0 and c1 as in 1.12, c2 = d3 M0
    denominator, timing, markov = [2.0, 3.0, 5.0, 7.0], [1.0, -2.0], [11.0]
    found = pade.numerator(denominator, timing, markov)
    assert list(found) == [2.0, -1.0, 77.0]
    assert moments.series(found, denominator, 2) == pytest.approx(timing, rel=1e-15)
    assert moments.series_markov(found, denominator, 1) == pytest.approx(markov, rel=1e-15)


def test_numerator_of_two_timing_moments_and_two_markov_parameters_by_hand():
    # equation 1.13, order 4: c3 = d4 M0, c2 = d3 M0 + d4 M1
    denominator, timing, markov = [2.0, 3.0, 5.0, 7.0, 13.0], [1.0, -2.0], [11.0, -17.0]
    found = pade.numerator(denominator, timing, markov)
    assert list(found) == [2.0, -1.0, 77.0 - 221.0, 143.0]
    assert moments.series(found, denominator, 2) == pytest.approx(timing, rel=1e-15)
    assert moments.series_markov(found, denominator, 2) == pytest.approx(markov, rel=1e-15)


@pytest.mark.parametrize("denominator, timing, markov, message", [
    ([2.0, 3.0, 5.0, 7.0], [1.0, -2.0], None, "order 3 needs 3 timing moments"),
    ([2.0, 3.0, 5.0, 7.0], [1.0], [11.0], "order 3 needs 2 timing moments and 1 Markov"),
    ([2.0, 3.0, 5.0, 7.0, 13.0], [1.0, -2.0], [11.0], "order 4 needs 2 timing moments and 2 Markov"),
])
def test_numerator_of_too_few_moments_fails(denominator, timing, markov, message):
    with pytest.raises(ReductionError, match=message):
        pade.numerator(denominator, timing, markov)


def test_series_of_a_denominator_vanishing_at_zero_fails():
    with pytest.raises(ReductionError, match="vanishes at s = 0"):
        moments.series([1.0], [0.0, 1.0], 2)


def test_markov_series_of_a_transfer_not_strictly_proper_fails():
    with pytest.raises(ReductionError, match="not strictly proper"):
        moments.series_markov([1.0, 1.0], [1.0, 1.0], 2)


def test_choose_returns_the_least_order_that_passes():
    # orders 1 and 2 are slower by 10% and 1%, orders 3 and 4 by 0.1% and nothing
    tau = 1.0
    factors = {1: 1.1, 2: 1.01, 3: 1.001, 4: 1.0}
    models = {order: pade.Reduced(single_pole(tau * factor).poles, single_pole(tau * factor).residues)
              for order, factor in factors.items()}
    exact = single_pole(tau)
    reference = measure_function(lambda t: exact.ramp(t, 1.0), 20.0, 1.0)
    choice = least_order.choose(models.__getitem__, lambda found: found, reference, 1.0, 20.0, highest=4)
    assert choice.order == 3
    assert choice.model is models[3]
    assert sorted(choice.trials) == [1, 2, 3]
    assert "delay" in least_order.misses(choice.trials[2])
    assert least_order.misses(choice.trials[3]) == []


def test_choose_records_why_an_order_was_not_built():
    def build(order):
        raise ReductionError(f"no partition gives order {order}")

    choice = least_order.choose(build, None, None, 1.0, 20.0, highest=2)
    assert (choice.order, choice.model, choice.closest) == (None, None, None)
    assert choice.trials == {1: "no partition gives order 1", 2: "no partition gives order 2"}


def test_choose_moves_up_from_an_order_that_dips():
    exact = single_pole(1.0)
    reference = measure_function(lambda t: exact.ramp(t, 1.0), 20.0, 1.0)

    class Dipping:
        # a narrow trough at 0.1 s, long before the 10% crossing at 0.47 s
        def __init__(self, depth):
            self.depth, self.conditioning, self.matching = depth, 1.0, 1.0

        def ramp(self, t, ramp):
            return exact.ramp(t, ramp) - self.depth * np.exp(-((t - 0.1) / 0.02) ** 2)

    models = {1: Dipping(0.05), 2: Dipping(0.0)}
    choice = least_order.choose(models.__getitem__, lambda found: found, reference, 1.0, 20.0, highest=2)
    assert least_order.misses(choice.trials[1]) == ["dip"]
    assert choice.trials[1]["dip"] > 0.04
    assert choice.order == 2


def error(delay=0.0, slew=0.0, overshoot=0.0, undershoot=0.0, dip=0.0):
    return {"delay": delay, "slew": slew, "overshoot": overshoot, "undershoot": undershoot, "dip": dip}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_closest_is_the_order_of_least_error_share(first, second):
    # shares of their bounds: 2 and 3
    errors = [error(delay=0.01, overshoot=0.005), error(slew=-0.015)]
    choice = least_order.Choice(None, None, {1: errors[first], 2: errors[second], 3: "conditioning 2e+07"})
    assert choice.closest == (1 if first == 0 else 2)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_closest_counts_the_dip(first, second):
    # shares of their bounds: 3 by the dip and 2
    errors = [error(delay=0.001, dip=-0.03), error(delay=0.01)]
    choice = least_order.Choice(None, None, {1: errors[first], 2: errors[second]})
    assert choice.closest == (2 if first == 0 else 1)


@pytest.mark.parametrize("key, bound", [("delay", 0.005), ("slew", 0.005), ("overshoot", 0.010),
                                        ("undershoot", 0.010), ("dip", 0.010)])
@pytest.mark.parametrize("sign", [1, -1])
def test_misses_just_inside_and_just_past_each_bound(key, bound, sign):
    assert least_order.misses(error(**{key: sign * bound * 0.998})) == []
    assert least_order.misses(error(**{key: sign * bound * 1.002})) == [key]


def test_a_measurement_that_is_not_a_number_misses():
    assert least_order.misses(error(slew=float("nan"))) == ["slew"]


ORDERS_TEXT = (f"{net_check.FIRST_LINE}\nnet,model,order\nnet_a,snk1,2\nnet_a,admittance,none\n"
               "net_b,snk1,8\n")


def test_orders_written_and_read_back(tmp_path):
    path = tmp_path / "orders.csv"
    reduced = {
        "net_a": {"snk1": {"dominant": least_order.Choice(2, None)},
                  "admittance": {"dominant": least_order.Choice(None, None)}},
        "net_b": {"snk1": {"dominant": least_order.Choice(8, None)}},
    }
    net_check.write_order_file(reduced, path)
    assert path.read_text() == ORDERS_TEXT
    assert net_check.read_orders(path) == {("net_a", "snk1"): 2, ("net_a", "admittance"): None,
                                               ("net_b", "snk1"): 8}


def test_missing_orders_file_fails(tmp_path):
    path = tmp_path / "orders.csv"
    with pytest.raises(net_check.OrdersError, match=f"missing {re.escape(str(path))}"):
        net_check.read_orders(path)


@pytest.mark.parametrize("old, new, message", [
    ("# generated by", "# written by", ": the first line is not"),
    ("net,model,order", "net,model,rank", ": expected the header net,model,order"),
    ("net_b,snk1,8", "net_b,snk1,9", ":5: order '9' is neither 1 to 8 nor none"),
    ("net_b,snk1,8", "net_b,snk1,0", ":5: order '0' is neither"),
    ("net_a,snk1,2", "net_a,snk1,x", ":3: order 'x' is neither"),
    ("net_b,snk1,8", "net_a,snk1,3", ":5: net_a snk1 stands twice"),
    ("net_a,admittance,none", "net_a,admittance", ":4: expected 3 fields"),
])
def test_garbled_orders_file_fails_with_the_path_named(tmp_path, old, new, message):
    path = tmp_path / "orders.csv"
    assert old in ORDERS_TEXT
    path.write_text(ORDERS_TEXT.replace(old, new, 1))
    with pytest.raises(net_check.OrdersError, match=re.escape(str(path) + message)):
        net_check.read_orders(path)


def test_committed_orders_file_reads():
    committed = net_check.read_orders()
    assert committed["ttree_rc_m2_10x4x6um_n2", "snk1"] == 2
    assert all(order is None or 1 <= order <= least_order.HIGHEST for order in committed.values())


def test_single_pole_metrics_in_closed_form():
    tau = 20e-12
    found = metrics.step_metrics(single_pole(tau))
    assert found.delay == pytest.approx(tau * np.log(2), rel=1e-9, abs=0)
    assert found.rise == pytest.approx(tau * np.log(9), rel=1e-9, abs=0)
    assert found.settling == pytest.approx(tau * np.log(50), rel=1e-9, abs=0)
    assert found.overshoot == 0.0
    # exactly -3 dB: 1 + (omega tau)^2 = 10^(3/10)
    assert found.bandwidth == pytest.approx(np.sqrt(10 ** 0.3 - 1) / (2 * np.pi * tau), rel=1e-9)


def test_step_dip_of_a_zero_in_the_right_half_plane_in_closed_form():
    # (1 - a s)/((1 + s)(1 + e s)): y = 1 - (1 + a)/(1 - e) e^-t + (e + a)/(1 - e) e^(-t/e)
    a, e = 0.5, 0.1
    model = model_of([-1.0, -1 / e], [(1 + a) / (1 - e), -(e + a) / (e * (1 - e))])
    lowest = np.log((e + a) / (e * (1 + a))) / (1 / e - 1)
    closed = 1 - (1 + a) / (1 - e) * np.exp(-lowest) + (e + a) / (1 - e) * np.exp(-lowest / e)
    assert closed < -0.2
    assert metrics.step_metrics(model).dip == pytest.approx(-closed, rel=1e-9)
    assert metrics.step_metrics(single_pole(1.0)).dip == 0.0


@pytest.mark.parametrize("depth, dip", [(0.9e-9, 0.0), (1.1e-9, 1.1e-9)])
def test_step_dip_within_rounding_is_none(depth, dip):
    plain = single_pole(1.0)

    class Rounded:
        dc, slowest, poles = plain.dc, plain.slowest, plain.poles

        def step(self, t):
            # a trough at 0.05 s while the response waits until 0.1 s
            return plain.step(np.maximum(t - 0.1, 0.0)) - depth * np.exp(-((t - 0.05) / 0.01) ** 2)

        def transfer(self, s):
            return plain.transfer(s)

    assert metrics.step_metrics(Rounded()).dip == pytest.approx(dip, rel=1e-3, abs=0)


def test_single_pole_metrics_of_a_final_value_of_two():
    tau = 20e-12
    found = metrics.step_metrics(model_of([-1 / tau], [2 / tau]))
    assert found.delay == pytest.approx(tau * np.log(2), rel=1e-9, abs=0)
    assert found.rise == pytest.approx(tau * np.log(9), rel=1e-9, abs=0)
    assert found.settling == pytest.approx(tau * np.log(50), rel=1e-9, abs=0)
    assert found.bandwidth == pytest.approx(np.sqrt(10 ** 0.3 - 1) / (2 * np.pi * tau), rel=1e-9)


def test_single_pole_has_no_peak():
    found = metrics.step_metrics(single_pole(20e-12))
    assert found.overshoot == 0.0
    assert np.isnan(found.peak)


def test_underdamped_pair_overshoot_and_peak_time_in_closed_form():
    # omega_n^2 / (s^2 + 2 zeta omega_n s + omega_n^2), poles -zeta omega_n +- j omega_d
    natural, zeta = 1e10, 0.3
    damped = natural * np.sqrt(1 - zeta ** 2)
    pole = complex(-zeta * natural, damped)
    residue = natural ** 2 / (2j * damped)
    found = metrics.step_metrics(model_of([pole, pole.conjugate()], [residue, np.conj(residue)]))
    assert found.overshoot == pytest.approx(np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=1e-9)
    assert found.peak == pytest.approx(np.pi / damped, rel=1e-6, abs=0)


def test_metrics_of_a_response_settling_at_zero_fail():
    with pytest.raises(ReductionError, match="not above zero"):
        metrics.step_metrics(model_of([-1.0, -2.0], [1.0, -2.0]))


def test_summary_counts_reduced_items_and_those_of_order_two_or_more():
    lines = ["pass net/reduced/snk1: order 2", "listed miss net/reduced/snk2: no order",
             "FAIL net/admittance: order 3 chosen, 2 committed", "FAIL other/reduced: not reduced: boom",
             "pass net/ngspice: within", "FAIL net/gaver-stehfest: misses"]
    committed = {("net", "snk1"): 2, ("net", "snk2"): None, ("net", ADMITTANCE): 2}
    assert net_check.summary(lines, committed) == (
        "reduced models: 1 passed, 1 listed misses, 2 failures; failed of committed order 2 or more: 1 of 2")


def test_stale_rows_are_those_of_no_checked_model():
    committed = {("net", "snk1"): 2, ("net", ADMITTANCE): 3, ("gone", "snk1"): None}
    assert net_check.stale(committed, {("net", "snk1"), ("net", ADMITTANCE)}) == [("gone", "snk1")]
    assert net_check.stale(committed, set(committed)) == []


def overshooting(late):
    """1 + late e^-t - (1 + late) e^-10t as a step response: it starts at zero and, for |late| of 3, moves
    more than its final value away from it before it settles on the e^-t term."""
    early = -(1 + late)
    return model_of([-1.0, -10.0], [-late, -10 * early]), early


@pytest.mark.parametrize("late", [3.0, -3.0])
def test_settling_by_the_largest_error_in_closed_form(late):
    model, early = overshooting(late)
    # the extreme where late e^-t + 10 early e^-10t = 0
    when = np.log(-10 * early / late) / 9
    largest = abs(late * np.exp(-when) + early * np.exp(-10 * when))
    assert largest > 2
    found = metrics.step_metrics(model)
    assert found.settling == pytest.approx(np.log(abs(late) / 0.02), rel=1e-9)
    assert found.settling_largest_error == pytest.approx(np.log(abs(late) / (0.02 * largest)), rel=1e-9)


def test_settling_by_the_largest_error_is_that_of_the_final_value_on_a_single_pole():
    found = metrics.step_metrics(single_pole(20e-12))
    assert found.settling_largest_error == found.settling == pytest.approx(20e-12 * np.log(50), rel=1e-9, abs=0)


def test_book_settling_times_by_the_largest_error():
    # Table 1.2: 4.8201, 4.5992 and 4.5781 s
    _, ours, _ = report.example()
    table = BOOK["table"]
    row = table["rows"].index("settling time (s)")
    for key in ("original", "timing", "markov"):
        assert round(ours[key]["settling_largest_error"], 4) == table[key][row]
        assert abs(ours[key]["settling"] - table[key][row]) > 0.1


def test_book_bandwidths_of_the_report_in_radians():
    # Table 1.2: 24.3644, 19.7336 and 24.9933; ours of equation 1.14 is 19.7331
    book, ours, _ = report.example()
    for key in ("original", "timing", "markov"):
        assert ours[key]["bandwidth"] == pytest.approx(report.book_figure(book, key, "bandwidth (rad/s)"),
                                                       rel=5e-5)


def test_book_settling_row_of_the_report():
    lines = report.example_lines()
    assert ("| settling time, 2% of the largest error (s) | 4.8201 | 4.8201 | 4.5992 | 4.5992 | 4.5781 "
            "| 4.5781 |") in lines
    assert any("reproduces the book's three settling times to four decimals" in line for line in lines)


def test_book_peak_times_at_the_zero_of_the_impulse_response():
    _, ours, models = report.example()
    for key, model in models.items():
        def impulse(t):
            return float(np.real(np.sum(model.residues * np.exp(model.poles * t))))
        assert ours[key]["peak"] == pytest.approx(scipy.optimize.brentq(impulse, 0.3, 0.7, xtol=1e-14), rel=1e-7)


def pair_model(natural, zeta):
    damped = natural * np.sqrt(1 - zeta ** 2)
    pole = complex(-zeta * natural, damped)
    residue = natural ** 2 / (2j * damped)
    return model_of([pole, pole.conjugate()], [residue, np.conj(residue)]), damped


def row_cells(row):
    return [cell.strip() for cell in row.split("|")[1:-1]]


def test_sink_row_gives_the_peak_time_in_picoseconds_and_its_error():
    exact, damped = pair_model(1e10, 0.3)
    reduced, other = pair_model(1.1e10, 0.3)
    row, _, _ = report.sink_row("net", "snk1", {"dominant": least_order.Choice(2, reduced, exact=exact)})
    cells = row_cells(row)
    assert cells[2] == "2, not run, not run"
    peak = np.pi / damped
    assert cells[4] == f"{peak / 1e-12:.4g} ({100 * (np.pi / other / peak - 1):+.3f}%)"
    assert cells[4] == "329.3 (-9.091%)"


def test_sink_row_without_a_peak_gives_a_dash():
    row, _, _ = report.sink_row("net", "snk1", {"dominant": least_order.Choice(1, single_pole(2e-11),
                                                                                exact=single_pole(1e-11))})
    assert row_cells(row)[4] == "—"


@pytest.mark.parametrize("swap", [False, True])
def test_sink_row_gives_the_larger_share_by_which_the_two_settling_times_differ(swap):
    late, _ = overshooting(3.0)
    plain = model_of([-1.0], [1.0])
    exact, reduced = (plain, late) if swap else (late, plain)
    _, earlier, _ = report.sink_row("net", "snk1", {"dominant": least_order.Choice(1, reduced, exact=exact)})
    found = metrics.step_metrics(late)
    assert earlier == pytest.approx(1 - found.settling_largest_error / found.settling, rel=1e-9)
    assert earlier > 0.1


def test_sink_row_of_a_response_settling_at_zero_is_not_measured():
    row, earlier, dips = report.sink_row("net", "snk1", {"dominant": least_order.Choice(
        None, None, exact=model_of([-1.0, -2.0], [1.0, -2.0]))})
    assert "not measured: the step response settles at" in row and earlier is None and dips == {}
    assert len(row_cells(row)) == 11


def test_sink_row_gives_the_dip_of_the_exact_and_the_reduced_step():
    dipping = model_of([-1.0, -10.0], [1.5 / 0.9, -0.6 / 0.09])
    row, _, dips = report.sink_row("net", "snk1", {"dominant": least_order.Choice(2, dipping,
                                                                                  exact=single_pole(1.0))})
    assert dips == {"exact": 0.0, "reduced": pytest.approx(metrics.step_metrics(dipping).dip, rel=1e-12)}
    assert row_cells(row)[10] == f"0.00% ({100 * dips['reduced']:.2f}%)"
    assert dips["reduced"] > 0.2


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_report_gives_the_range_of_the_dips_in_either_order(order):
    found = [0.0008, 0.36, 0.0226]
    text = report.dip_text({"reduced": [found[index] for index in order], "exact": []})
    assert text == ("The step responses of 3 reduced models dip below zero before their 10% crossing, by 0.08% "
                    "to 36.00% of their final value; no exact one does.")
