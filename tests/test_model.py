import pytest

from apaphasedac import measure, model

LSB = 10e-6 / 255


def ideal_points(gout=0.0, izero=0.0, bit_scale=None):
    bit_scale = bit_scale or {}
    points = {"code0": izero}
    for bit in range(model.BITS):
        current = LSB * 2**bit * bit_scale.get(bit, 1.0)
        points[f"bit{bit}"] = izero + current * (1 + gout / 10e-6 * (model.bit_volts(bit) - 1.0))
    full = 10e-6 + izero
    points["full0"] = full + gout * (model.GOUT_VOLTS[0] - 1.0)
    points["full1"] = full + gout * (model.GOUT_VOLTS[1] - 1.0)
    return points


def write_points(path, points):
    path.write_text("".join(f"{name} = {value:.9E}\n" for name, value in points.items()))


def test_load_line_voltages():
    assert model.bit_volts(0) == pytest.approx(1.0 - 50e3 * LSB)
    assert model.bit_volts(7) == pytest.approx(1.0 - 50e3 * 128 * LSB)


def test_parameters_of_an_ideal_part():
    values = model.parameters(ideal_points(izero=2e-12))
    assert values["izero"] == pytest.approx(2e-12)
    assert values["gout"] == pytest.approx(0.0, abs=1e-15)
    for bit in range(model.BITS):
        assert values[f"ibit{bit}"] == pytest.approx(LSB * 2**bit, rel=1e-9)


def test_output_conductance_sign_and_referral():
    # a sink draws more current at a higher output voltage
    values = model.parameters(ideal_points(gout=6e-9))
    assert values["gout"] == pytest.approx(6e-9, rel=1e-6)
    # bit 7 was read 0.25 V below 1.0 V; referred to 1.0 V it is larger again
    assert values["ibit7"] == pytest.approx(LSB * 128, rel=1e-4)


def test_swapped_full_scale_readings_fail():
    points = ideal_points(gout=6e-9)
    points["full0"], points["full1"] = points["full1"], points["full0"]
    with pytest.raises(model.ModelError, match="negative"):
        model.parameters(points)


def test_a_bit_below_code_zero_fails():
    points = ideal_points(izero=1e-9)
    points["bit3"] = 0.5e-9
    with pytest.raises(model.ModelError, match="bit 3"):
        model.parameters(points)


def test_read_points(tmp_path):
    path = tmp_path / "points.txt"
    write_points(path, ideal_points(izero=7.5e-10))
    assert model.read_points(path)["code0"] == pytest.approx(7.5e-10)


def test_read_points_missing_garbled_short_and_repeated(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model.read_points(tmp_path / "points.txt")
    path = tmp_path / "points.txt"
    points = ideal_points()
    write_points(path, points)
    path.write_text(path.read_text().replace("bit4 = ", "bit4 = x"))
    with pytest.raises(measure.MeasureError, match="not a reading"):
        model.read_points(path)
    del points["bit7"]
    write_points(path, points)
    with pytest.raises(measure.MeasureError, match="expected"):
        model.read_points(path)
    write_points(path, ideal_points())
    path.write_text(path.read_text() + "bit0 = 1E-08\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        model.read_points(path)


def sweep(bit_scale):
    return [sum(LSB * 2**bit * bit_scale.get(bit, 1.0) for bit in range(8) if code >> bit & 1)
            for code in range(256)]


def test_compare_known_difference_both_orders():
    ideal = sweep({})
    # bit 6 two percent heavy: code 64 carries 65.28 units against an LSB of 256.28 / 255 units
    heavy = sweep({6: 1.02})
    dnl, inl = measure.linearity(heavy)
    expected = max(abs(value) for value in inl)
    first = model.compare(ideal, heavy)
    second = model.compare(heavy, ideal)
    assert first["inl_diff_lsb"] == pytest.approx(expected, rel=1e-9)
    assert second["inl_diff_lsb"] == pytest.approx(first["inl_diff_lsb"], rel=0.01)
    assert first["inl_model_lsb"] == pytest.approx(expected, rel=1e-9)
    assert first["inl_transistors_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert second["inl_model_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert first["dnl_model_lsb"] == pytest.approx(max(abs(value) for value in dnl), rel=1e-9)
    assert 0.95 < expected < 0.96


def test_superposition_of_an_additive_part_and_of_one_that_is_not():
    points = ideal_points(izero=3e-12, bit_scale={6: 1.02})
    swept = measure.superposed(points["code0"], [points[f"bit{bit}"] for bit in range(model.BITS)])
    figures = model.superposition(points, swept)
    assert figures["superposition_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_sum_lsb"] > 0.5
    # bits 7 and 6 together draw 0.1 LSB more than apart: codes 192 to 255 sit high
    bent = [current + (0.1 * LSB if code >= 192 else 0.0) for code, current in enumerate(swept)]
    figures = model.superposition(points, bent)
    assert figures["superposition_dnl_lsb"] == pytest.approx(0.1, rel=0.02)
    assert figures["superposition_lsb"] == max(figures["superposition_inl_lsb"],
                                               figures["superposition_dnl_lsb"])


def test_compare_needs_256_codes():
    with pytest.raises(measure.MeasureError):
        model.compare(sweep({})[:-1], sweep({}))


def test_swapped_data_pins_show_in_the_model_dnl():
    # bits 5 and 6 swapped: code 32 carries 64 units
    swapped = sweep({5: 2.0, 6: 0.5})
    assert model.compare(swapped, swapped)["dnl_model_lsb"] > 20


def test_decks_hold_the_sweep_and_the_points():
    text = model.transistor_deck("header.spice", "cells.spice")
    assert "dc Vload 1.0 0.499019607843 -0.00196078431373" in text
    assert "alter vload dc = 0.749019607843" in text
    assert text.count("op\n") == 1 + 9 + 2
    short = model.transistor_deck("header.spice", "cells.spice", sweep=False)
    assert "dc Vload" not in short and short.count("op\n") == 1 + 9 + 2
    deck = model.model_deck(1.62, 20, {"ibit0": 4e-8, "tcal": 20})
    assert "VT4 t4 0 1.62" in deck and "VT2 t2 0 1.62" in deck and "VT0 t0 0 0.0" in deck
    assert "dacmodel apaphasedac ibit0=4e-08 tcal=20" in deck


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "run this under signoff" in capsys.readouterr().err
