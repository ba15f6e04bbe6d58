import numpy as np
import pytest

from kupole.char.points import STOP_DOUBLINGS, arc_point, leakage_point
from kupole.measure import MeasureError


class FakeSpice:
    """Answers every analysis with the same waveforms, and counts the analyses."""

    def __init__(self, vectors):
        self.vectors = vectors
        self.analyses = []

    def command(self, text, context=""):
        if not text.startswith("destroy"):
            self.analyses.append(text)

    def vector(self, name):
        return np.asarray(self.vectors[name], dtype=float)


LEAKAGE = {"vdd": 0.7, "output_node": "v(y)", "name": "fake: ",
           "outputs": [([("level_a", 0.0)], True), ([("level_a", 0.7)], False)]}


@pytest.mark.parametrize("output, passes", [(0.7 - 0.0699, True), (0.7 - 0.0701, False),
                                            (0.0699, False)])
def test_leakage_output_within_a_tenth_of_the_rail(output, passes):
    spice = FakeSpice({"i(vdd)": [-1e-10], "v(y)": [output]})
    if passes:
        assert leakage_point(spice, {"level_a": 0.0}, LEAKAGE)["power"] == pytest.approx(7e-11)
    else:
        with pytest.raises(MeasureError):
            leakage_point(spice, {"level_a": 0.0}, LEAKAGE)


def test_output_that_never_settles_fails_after_its_doublings():
    time = np.linspace(0, 1e-9, 50)
    spice = FakeSpice({"time": time, "v(a)": np.minimum(time / 20e-12, 1) * 0.7,
                       "v(y)": 0.7 - 0.3 * np.minimum(time / 20e-12, 1),
                       "i(vdd)": np.zeros(50), "i(vin)": np.zeros(50)})
    context = {"vdd": 0.7, "start": 10e-12, "ramp_share": 0.8, "input_node": "v(a)",
               "output_node": "v(y)", "input_rising": True, "output_rising": False,
               "input_threshold": 0.5, "output_threshold": 0.5, "slew_lower": 0.1,
               "slew_upper": 0.9, "slew_derate": 1.0, "ecsm_fractions": [0.5, 0.999],
               "settle_guess": 50e-12, "resistance_guess": 1e4, "steps_per_transition": 20,
               "name": "fake: "}
    with pytest.raises(MeasureError, match="does not reach 0.999"):
        arc_point(spice, {"slew": 20e-12, "cload": 1e-15}, context)
    assert len(spice.analyses) == STOP_DOUBLINGS
