"""Euler inversion of a Laplace transform (Abate and Whitt): complex abscissae on a Bromwich contour,
the trapezoidal sum along it, and Euler summation of the alternating tail.

With M terms of the tail, f(t) = e^A / t * sum over k = 0 .. 2M of eta_k Re F((A + i pi k) / t), where
A is the contour's shift, eta_k = (-1)^k xi_k, xi_0 = 1/2, xi_k = 1 for k = 1 .. M, and the last M
weights are the binomial averages xi_{2M-j} = xi_{2M-j+1} + 2^-M C(M, j), xi_2M = 2^-M. The weights
are dyadic rationals, exact in float64. The ramp response is formed as for Gaver-Stehfest,
v(t) = g(t) - g(t - T) with g = L^-1[H(s) / (T s^2)].

The error is estimated from the same evaluations: the Euler sum over terms 0 .. 2M - 1, one fewer,
differs from the full sum by about the size of the tail left out. Where that estimate exceeds its
tolerance, the inversion has not converged and is an error, not a value.
"""

import math

import numpy as np

# the set chosen by the study in the reference manual, section Euler parameters
TERMS = 20
# the contour's shift over M ln(10) / 3, which is 1 in Abate and Whitt's unified framework
SHIFT = 0.375
# half the 10 mV bound on the extremes, of a unit swing
TOLERANCE = 5e-3


class InversionError(ArithmeticError):
    pass


def weights(terms=TERMS):
    """eta_0 .. eta_2M."""
    if isinstance(terms, bool) or not isinstance(terms, int) or terms < 1:
        raise ValueError(f"the number of Euler terms M must be a positive integer, not {terms!r}")
    xi = [0.5] + [1.0] * terms + [0.0] * terms
    xi[2 * terms] = 2.0 ** -terms
    for j in range(1, terms):
        xi[2 * terms - j] = xi[2 * terms - j + 1] + 2.0 ** -terms * math.comb(terms, j)
    return np.array([(-1) ** k * value for k, value in enumerate(xi)])


def shift(terms=TERMS, factor=SHIFT):
    """The contour's abscissa A times t."""
    return factor * terms * math.log(10) / 3


def invert(transform, t, terms=TERMS, factor=SHIFT, tolerance=TOLERANCE):
    """f(t) from F(s) on the contour (A + i pi k) / t; `transform` as for Gaver-Stehfest. An error
    estimate beyond `tolerance` of the largest |f| is an InversionError; None checks nothing."""
    found, estimate = _invert(transform, t, terms, factor)
    if tolerance is not None:
        _converged(estimate, tolerance * max(np.max(np.abs(found), initial=0.0), np.finfo(float).tiny), terms)
    return found


def _invert(transform, t, terms, factor):
    """(f(t), the estimate of its error) at each time."""
    t = np.atleast_1d(np.asarray(t, dtype=float))
    if np.any(t <= 0) or not np.all(np.isfinite(t)):
        raise ValueError("Euler inversion inverts at positive finite times only")
    a = shift(terms, factor)
    s = (a + 1j * math.pi * np.arange(2 * terms + 1))[None, :] / t[:, None]
    values = np.real(np.asarray(transform(s)))
    if not np.all(np.isfinite(values)):
        raise InversionError("the transform is not finite on the Euler contour")
    scale = math.exp(a) / t
    found = scale * (values @ weights(terms))
    return found, np.abs(found - scale * (values[..., :-1] @ weights_short(terms)))


def _converged(estimate, bound, terms):
    """An InversionError where the estimate exceeds `bound`; no check where `bound` is None."""
    if bound is None:
        return
    largest = float(np.max(estimate, initial=0.0))
    if not largest <= bound:
        raise InversionError(f"Euler inversion with M = {terms} has not converged: the last term "
                             f"moves the result by {largest:.3g}, beyond {bound:.3g}")


def weights_short(terms):
    """The Euler weights over terms 0 .. 2M - 1: binomial average of the partial sums one earlier."""
    eta = np.zeros(2 * terms)
    for j in range(terms + 1):
        eta[:terms - 1 + j + 1] += math.comb(terms, j) * 2.0 ** -terms * _partial(terms - 1 + j)
    return eta


def _partial(n):
    """Weights of the partial trapezoidal sum s_n over terms 0 .. n."""
    found = np.array([(-1.0) ** k for k in range(n + 1)])
    found[0] = 0.5
    return found


def _positive(t, transform, terms, factor):
    t = np.asarray(t, dtype=float)
    positive = t > 0
    inside, estimate = _invert(transform, t[positive], terms, factor)
    found = np.zeros(inside.shape[:-1] + t.shape)
    error = np.zeros(inside.shape[:-1] + t.shape)
    found[..., positive], error[..., positive] = inside, estimate
    return found, error


def step(transfer, t, terms=TERMS, factor=SHIFT, tolerance=TOLERANCE):
    """Response of H to a unit step; zero at t <= 0. The error estimate is held to `tolerance` of
    the unit step."""
    found, estimate = _positive(t, lambda s: transfer(s) / s, terms, factor)
    _converged(estimate, tolerance, terms)
    return found


def ramp(transfer, t, ramp_time, terms=TERMS, factor=SHIFT, tolerance=TOLERANCE):
    """Response of H to a 0 to 1 ramp of duration T, as g(t) - g(t - T). The error estimate of the
    difference is held to `tolerance` of the unit swing."""
    t = np.atleast_1d(np.asarray(t, dtype=float))
    both, estimate = _positive(np.concatenate([t, t - ramp_time]),
                               lambda s: transfer(s) / (ramp_time * s ** 2), terms, factor)
    _converged(estimate[..., :t.size] + estimate[..., t.size:], tolerance, terms)
    return both[..., :t.size] - both[..., t.size:]
