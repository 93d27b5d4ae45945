import pytest

from apaphasedac import taps


def full_scale_pct(table):
    drawn = taps.drawn_taps(table)
    return [(drawn[taps.CENTRE] / r - 1) * 100 for r in drawn]


def test_range():
    scale = full_scale_pct(taps.table())
    assert len(scale) == 32
    assert scale[0] == pytest.approx(-18.0, abs=0.05)
    assert scale[31] == pytest.approx(20.5, abs=0.05)


def test_every_step_near_nominal():
    drawn = taps.drawn_taps(taps.table())
    steps = [(drawn[k] / drawn[k + 1] - 1) * 100 for k in range(31)]
    assert all(1.247 <= step <= 1.253 for step in steps)


def test_centre_tap():
    drawn = taps.drawn_taps(taps.table())
    assert drawn[16] == pytest.approx(0.40 / 1.255e-6, rel=1e-4)
    assert drawn[0] * 0.40 / drawn[31] <= 0.588


def test_segments_add_up_to_ideal_taps():
    # Each snapped segment, by the kit's formula, must sum to the ideal taps within the grid.
    ideal = taps.tap_ohms()
    drawn = taps.drawn_taps(taps.table())
    for k in range(32):
        assert drawn[k] == pytest.approx(ideal[k], rel=2e-4)


def test_piece_formula_known_answer():
    # w = 0.35 um, l = 10 um at 30 C: weff = 0.326152 um, head 717.56, body 10210.81 Ohm
    assert taps.effective_width(0.35) == pytest.approx(0.326152, abs=1e-6)
    assert taps.piece_ohms(0.35, 10.0, temp=30.0) == pytest.approx(10928.37, abs=0.05)
    length = taps.piece_length(0.35, 10928.37, temp=30.0)
    assert length == pytest.approx(10.0, abs=1e-3)


def test_wide_resistor_has_no_narrow_term():
    assert taps.effective_width(1.0) == pytest.approx(0.999)


def test_bottom_split_into_equal_pieces():
    bottom = taps.table()[-1]
    assert bottom.lower == "VSS"
    assert bottom.pieces > 1
    assert bottom.length <= 30.0


@pytest.mark.parametrize("arguments", [
    {"step": -1.0125},
    {"step": 1.0},
    {"codes": 0},
    {"codes": 1},
    {"r_centre": -318.7e3},
    {"centre": 40},
    {"width": 0.2},
    {"max_length": 0.1},
])
def test_garbled_input_raises(arguments):
    with pytest.raises(ValueError):
        taps.table(**arguments)


def test_segment_below_minimum_length_raises():
    with pytest.raises(ValueError):
        taps.table(r_centre=3e3)


def test_main_prints_table(capsys):
    taps.main([])
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if line.strip() and not line.startswith("#")]) == 32
