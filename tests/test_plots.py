import importlib.util
import math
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


def test_summed_bits_read_back(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    lsb = 10e-6 / 255
    lines = ["code0 = 1e-09", f"code0_v = {plots.VLOAD}"]
    for bit in range(8):
        extra = 0.3 * lsb if bit == 6 else 0.0
        lines += [f"bit{bit} = {1e-9 + lsb * 2**bit + extra:.10e}",
                  f"bit{bit}_v = {plots.VLOAD - STEP * 2**bit:.10e}"]
    (folder / "linearity_points.txt").write_text("\n".join(lines) + "\n")
    codes, dnl, inl = plots.read_linearity(folder)
    assert codes == list(range(256))
    assert dnl[63] == pytest.approx(1.3 / (255.3 / 255) - 1, rel=1e-4)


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


def write_edges(folder, impulse):
    """An edge run: a flat output at code 0's level, its operating points and printed figures."""
    folder.mkdir(parents=True)
    (folder / "edges.dat").write_text("".join(f" {k * 1e-8:.6e} 1.0 \n" for k in range(2300)))
    (folder / "edges_op.txt").write_text("".join(
        f"{code} {1.0 - 0.5 * code / 255:.6f} 2e-12 2e-05\n" for code in (0, 127, 128, 255)))
    (folder / "post.log").write_text(f"glitch_impulse_pvs = {impulse}\nimpulse_127_128_pvs = {impulse}\n"
                                     f"glitch_wrong_way_lsb = {1000 - impulse}\n")


@pytest.mark.parametrize("worse", ["tt", "ff"])
def test_the_edge_plot_takes_the_corner_with_the_largest_area(tmp_path, worse):
    for corner in ("tt", "ff"):
        write_edges(tmp_path / "spec" / "edges" / corner, 900.0 if corner == worse else 300.0)
    runs = plots.load_edges(tmp_path)
    assert plots.worst_edges(runs)[0].name == worse
    assert plots.worst_edges(runs[::-1])[0].name == worse
    # the other corner has the larger wrong-way excursion
    other = "tt" if worse == "ff" else "ff"
    assert plots.worst_edges(runs, "glitch_wrong_way_lsb")[0].name == other
    assert plots.worst_edges(runs[::-1], "glitch_wrong_way_lsb")[0].name == other


@pytest.mark.parametrize("before, after, sign", [(0, 255, 1.0), (255, 0, -1.0)])
def test_wrong_way_excursion_follows_the_step(before, after, sign):
    points = {0: (1.0, 1e-12, 1e-5), 255: (0.5, 1e-12, 1e-5)}
    time = plots.np.array([1e-6, 2e-6, 2.001e-6, 2.002e-6])
    # 0 to 255 falls, so up is wrong; 255 to 0 rises, so down is
    vout = plots.np.array([0.7, 0.7, 0.7 + sign * 0.004, 0.7 - sign * 0.004])
    excursion, start = plots.wrong_way(time, vout, 2e-6, before, after, points)
    assert start == pytest.approx(0.7)
    assert list(excursion) == pytest.approx([0.0, 0.0, 0.004, 0.0])


def test_an_edge_run_without_its_figures_fails(tmp_path):
    write_edges(tmp_path / "spec" / "edges" / "tt", 300.0)
    (tmp_path / "spec" / "edges" / "tt" / "post.log").write_text("nothing printed\n")
    with pytest.raises(plots.PlotError, match="glitch_impulse_pvs"):
        plots.load_edges(tmp_path)
    (tmp_path / "spec" / "edges" / "tt" / "post.log").write_text("glitch_impulse_pvs = 300\n")
    with pytest.raises(plots.PlotError, match="glitch_wrong_way_lsb"):
        plots.load_edges(tmp_path)


def test_an_edge_run_without_its_record_fails(tmp_path):
    write_edges(tmp_path / "spec" / "edges" / "tt", 300.0)
    (tmp_path / "spec" / "edges" / "tt" / "edges.dat").unlink()
    with pytest.raises(plots.MeasureError, match="edges.dat"):
        plots.load_edges(tmp_path)


def test_the_ideal_edge_of_a_one_lsb_step_starts_at_the_edge():
    points = {127: (0.751, 1e-12, 1e-5), 128: (0.749, 1e-12, 1e-5)}
    time = plots.np.array([1e-6, 2e-6, 2e-6 + 1e-7])
    ideal = plots.ideal_edge(time, time * 0, 2e-6, 127, 128, points)
    assert ideal[0] == pytest.approx(0.751) and ideal[1] == pytest.approx(0.751)
    # tau = 100 ns: 1 - 1/e of the step after one tau
    assert ideal[2] == pytest.approx(0.751 - 0.002 * (1 - math.exp(-1)), abs=1e-9)
