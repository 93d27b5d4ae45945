import pytest

from apaphasedac import sizing


def test_kit_width_factor_of_a_narrow_unit():
    assert sizing.width_factor(0.42) == pytest.approx(1.548, abs=0.001)


def test_narrow_unit_misses_and_wide_unit_meets_the_budget():
    # the narrow unit at the gm/ID of 11 that an early plan assumed, the wide one at the table's 21.4
    narrow = sizing.sigma_current(0.42, 20, 11.0)
    wide = sizing.sigma_current(3, 20, 21.4)
    assert narrow == pytest.approx(0.0197, rel=0.02)
    assert wide == pytest.approx(0.00966, rel=0.02)
    assert wide <= 0.011 < narrow


def test_sigma_scales_with_area():
    small = sizing.sigma_vth_mv(2, 20)
    assert small == pytest.approx(0.574, rel=0.01)
    assert sizing.sigma_vth_mv(8, 20) < small / 1.9


def test_mid_code_step():
    assert sizing.mid_code_dnl_sigma(0.011) == pytest.approx(0.176, rel=0.01)


@pytest.mark.parametrize("w,l", [(0, 20), (2, -1)])
def test_bad_geometry_raises(w, l):
    with pytest.raises(ValueError):
        sizing.sigma_vth_mv(w, l)
