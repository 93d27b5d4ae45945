import math

import pytest

from apaphasedac import trim
from apaphasedac.trim import TrimError


class Part:
    """A part whose full scale moves by `step` a trim code from `centre` at code 16."""

    def __init__(self, centre, step=1.0125, offsets=None):
        self.centre, self.step, self.offsets, self.calls = centre, step, offsets or {}, []

    def __call__(self, code):
        self.calls.append(code)
        return self.centre * self.step ** (code - 16) * (1 + self.offsets.get(code, 0.0))


def test_low_part_is_trimmed_up():
    part = Part(9.2e-6)
    code, current, _ = trim.choose(part)
    assert code == 23 and current == pytest.approx(10.03e-6, rel=1e-3)
    assert abs(current - 10e-6) / 10e-6 < 0.00625


def test_high_part_is_trimmed_down():
    part = Part(11.3e-6)
    code, current, _ = trim.choose(part)
    assert code == 6
    assert abs(current - 10e-6) / 10e-6 < 0.00625


def test_steps_toward_the_target_when_the_real_step_is_smaller():
    # the part moves 1.0 % a code, not the nominal 1.25 %: the pick undershoots and a step helps
    part = Part(9.0e-6, step=1.01)
    code, current, readings = trim.choose(part)
    nominal = trim.nominal_code(9.0e-6)
    assert code > nominal
    assert abs(current - 10e-6) == min(abs(r - 10e-6) for r in readings.values())


@pytest.mark.parametrize("centre", [5.2e-6, 8.3e-6, 9.99e-6, 10.01e-6, 12.0e-6, 19.0e-6])
def test_never_more_than_four_measurements(centre):
    part = Part(centre, step=1.003)
    trim.choose(part)
    assert len(part.calls) <= 4


def test_codes_stay_in_range():
    assert trim.nominal_code(5.5e-6) == 31 and trim.nominal_code(19e-6) == 0


@pytest.mark.parametrize("bad", [float("nan"), 1e-6, 40e-6, -10e-6])
def test_bad_measurement_stops_with_no_code(bad):
    with pytest.raises(TrimError):
        trim.choose(lambda code: bad)


def test_garbled_measurement_stops():
    with pytest.raises(TrimError):
        trim.choose(lambda code: "10u")


def test_parse_current():
    assert trim.parse_current("x\niout_a = 1.0023e-05\n") == pytest.approx(1.0023e-5)
    for text in ["", "iout_a = ten\n", "iout_a = 1e-5\niout_a = 1e-5\n"]:
        with pytest.raises(TrimError):
            trim.parse_current(text)


def test_simulator_needs_signoff(tmp_path):
    with pytest.raises(TrimError):
        trim.Simulator(environ={"SIGNOFF_DIR": str(tmp_path)})
