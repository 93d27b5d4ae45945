import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

STEP = plots.RLOAD * 10e-6 / 255


def write_linearity(folder, bump=0.0, at=100):
    """A hand-made 256-code linearity.dat: an ideal ramp with code `at` raised by `bump` LSB."""
    folder.mkdir(parents=True)
    lsb = 10e-6 / 255
    lines = []
    for code in range(256):
        current = 1e-9 + code * lsb + (bump * lsb if code == at else 0.0)
        lines.append(f" {plots.VLOAD - code * STEP:.10e}  {current:.10e} ")
    (folder / "linearity.dat").write_text("\n".join(lines) + "\n")


def test_a_missing_run_folder_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--run", str(tmp_path / "nowhere"), "--out", str(tmp_path)],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT / "python")},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "nowhere" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_a_missing_linearity_dat_fails(tmp_path, capsys):
    write_linearity(tmp_path / "spec" / "linearity" / "tt_sample_1")
    (tmp_path / "spec" / "linearity" / "tt_sample_2").mkdir()
    with pytest.raises(plots.MeasureError, match="tt_sample_2/linearity.dat is missing"):
        plots.load_linearity(tmp_path)
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "linearity.dat is missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_a_run_without_linearity_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="linearity"):
        plots.load_linearity(tmp_path)


def test_the_synthetic_ramp_reads_back(tmp_path):
    write_linearity(tmp_path / "tt_sample_1", bump=0.3, at=100)
    codes, dnl, inl = plots.read_linearity(tmp_path / "tt_sample_1")
    assert codes == list(range(256))
    assert dnl[99] == pytest.approx(0.3, abs=1e-6) and dnl[100] == pytest.approx(-0.3, abs=1e-6)
    assert inl[100] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("worse", ["tt_sample_1", "tt_sample_2"])
def test_the_worst_run_is_picked_whatever_its_name(tmp_path, worse):
    for name in ("tt_sample_1", "tt_sample_2"):
        write_linearity(tmp_path / "spec" / "linearity" / name, bump=-0.45 if name == worse else 0.2)
    runs = plots.load_linearity(tmp_path)
    assert plots.worst_linearity(runs)[0].name == worse
    assert plots.worst_linearity(runs[::-1])[0].name == worse
