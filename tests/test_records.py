import random
import statistics

import pytest

from apaphasedac import records

TYPICAL = {f"ibit{bit}": 39.2e-9 * 2**bit for bit in range(8)}


def test_figures_of_takes_the_last_value():
    text = "x = 1\ni_unit_na = 40.1\nnoise\ni_unit_na = 40.5\n"
    assert records.figures_of(text, ["i_unit_na"]) == {"i_unit_na": 40.5}


def test_figures_of_missing_or_garbled():
    with pytest.raises(records.RecordError, match="not printed"):
        records.figures_of("i_unit = 40\n", ["i_unit_na"])
    with pytest.raises(records.RecordError, match="not a number"):
        records.figures_of("i_unit_na = forty\n", ["i_unit_na"])


def unit_runs(folder, currents):
    for index, current in enumerate(currents, 1):
        run = folder / "spec" / "unit_mismatch" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\ni_unit_na = {current}\n")


def test_unit_sigma_of_known_samples(tmp_path):
    unit_runs(tmp_path, [39.0, 41.0, 40.0, 40.0])
    sigma, count = records.unit_sigma(tmp_path)
    assert count == 4
    assert sigma == pytest.approx(statistics.stdev([39, 41, 40, 40]) / 40)


def test_unit_sigma_needs_runs(tmp_path):
    with pytest.raises(records.RecordError, match="fewer than two"):
        records.unit_sigma(tmp_path)
    unit_runs(tmp_path, [40.0])
    with pytest.raises(records.RecordError, match="fewer than two"):
        records.unit_sigma(tmp_path)


def test_draw_part_without_spread_is_the_typical_part():
    part = records.draw_part(TYPICAL, 0.0, random.Random(1))
    for bit in range(8):
        assert part[f"ibit{bit}"] == pytest.approx(TYPICAL[f"ibit{bit}"])


def test_draw_part_spread_falls_with_the_number_of_units():
    generator = random.Random(7)
    parts = [records.draw_part(TYPICAL, 0.01, generator) for _ in range(400)]
    spread = {bit: statistics.stdev(part[f"ibit{bit}"] / TYPICAL[f"ibit{bit}"] for part in parts)
              for bit in (0, 6)}
    # one unit keeps the unit sigma; 64 units average it down eightfold
    assert spread[0] == pytest.approx(0.01, rel=0.15)
    assert spread[6] == pytest.approx(0.01 / 8, rel=0.15)


def test_draw_part_repeats_with_its_seed():
    first = records.draw_part(TYPICAL, 0.01, random.Random("seed"))
    second = records.draw_part(TYPICAL, 0.01, random.Random("seed"))
    assert first == second


def test_percentile_in_both_orders():
    values = [float(k) for k in range(1, 101)]
    assert records.percentile(values, 0.99) == 99.0
    assert records.percentile(list(reversed(values)), 0.99) == 99.0
    assert records.percentile(values, 1.0) == 100.0


def test_crossing_spread_reads_code_16(tmp_path):
    for name, text in (("a", "2 16 1.18521E-05 2 9.96092E-06"), ("b", "27 16 8.70267E-06 27 9.98E-06")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "trim.txt").write_text(text + "\n")
    assert records.crossing_spread(tmp_path) == (8.70267e-06, 1.18521e-05, 2)


def test_crossing_spread_without_records_fails(tmp_path):
    with pytest.raises(records.RecordError, match="make crossings"):
        records.crossing_spread(tmp_path)
