import os

import pytest

from apaphasedac import runtimes


def make_run(folder, spans):
    """Files written at the given seconds after a fixed start."""
    folder.mkdir(parents=True)
    for index, seconds in enumerate(spans):
        path = folder / f"file{index}"
        path.write_text("x")
        os.utime(path, (1e9 + seconds, 1e9 + seconds))


def test_each_bench_sums_its_runs(tmp_path):
    make_run(tmp_path / "linearity" / "tt_sample_1", [0, 5, 30])
    make_run(tmp_path / "linearity" / "tt_sample_2", [12, 2])
    make_run(tmp_path / "settle" / "tt", [100, 190])
    times = runtimes.bench_times(tmp_path)
    assert times == {"linearity": (2, pytest.approx(40.0)), "settle": (1, pytest.approx(90.0))}
    text = runtimes.table(times)
    # the longest bench first, then the total
    assert text.index("settle") < text.index("linearity")
    assert text.splitlines()[-1] == "| all | 3 | 130 |"


def test_missing_empty_and_single_file_runs_fail(tmp_path, capsys):
    with pytest.raises(runtimes.TimingError, match="missing"):
        runtimes.bench_times(tmp_path / "nowhere")
    with pytest.raises(runtimes.TimingError, match="no bench"):
        runtimes.bench_times(tmp_path)
    (tmp_path / "edges").mkdir()
    with pytest.raises(runtimes.TimingError, match="no run folders"):
        runtimes.bench_times(tmp_path)
    make_run(tmp_path / "edges" / "tt", [3])
    assert runtimes.main([str(tmp_path)]) == 1
    assert "fewer than two files" in capsys.readouterr().err
