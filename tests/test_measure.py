import cmath
import math
import struct
from pathlib import Path

import pytest

from apaphasedac import measure
from apaphasedac.measure import MeasureError


def exponential_step(edge=0.1e-6, start=1.0, step=-0.5, tau=65e-9, stop=3e-6, dt=1e-9):
    time, value = [], []
    points = int(round(stop / dt))
    for k in range(points + 1):
        t = k * dt
        time.append(t)
        value.append(start if t < edge else start + step * (1 - math.exp(-(t - edge) / tau)))
    return time, value


# linearity

def test_ideal_ramp_is_linear():
    dnl, inl = measure.linearity([2e-9 + k * 39.2e-9 for k in range(256)])
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_mid_code_jump():
    currents = [float(k) if k < 128 else k + 0.6 for k in range(256)]
    dnl, inl = measure.linearity(currents)
    lsb = 255.6 / 255
    assert dnl[127] == pytest.approx(1.6 / lsb - 1, abs=1e-9)
    assert measure.worst(dnl) == pytest.approx(0.5962, abs=1e-3)
    assert abs(measure.worst(inl)) == pytest.approx(0.2981, abs=1e-3)


def test_linearity_is_scale_free_but_not_sign_free():
    currents = [float(k) if k < 128 else k + 0.6 for k in range(256)]
    doubled = [2 * c for c in currents]
    assert measure.worst(measure.linearity(doubled)[0]) == pytest.approx(0.5962, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.linearity(currents[::-1])


def test_linearity_needs_every_code():
    with pytest.raises(MeasureError):
        measure.linearity([float(k) for k in range(255)])


@pytest.mark.parametrize("values,expected", [([0.2, -0.5], -0.5), ([-0.5, 0.2], -0.5),
                                             ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_codes_of_rejects_a_short_or_shifted_sweep():
    assert measure.codes_of([float(k) for k in range(256)])[-1] == 255
    with pytest.raises(MeasureError):
        measure.codes_of([float(k) + 1 for k in range(256)])


# settling: 0.5 V with tau 65 ns settles to 0.5 LSB of 1.96 mV in 65 ns x ln(0.5 / 0.98 mV)

def test_synthetic_step_settles_in_405_ns():
    time, value = exponential_step()
    t = measure.settling_time(time, value, 0.1e-6, 0.5 * 1.96e-3)
    assert t == pytest.approx(0.405e-6, rel=0.02)


def test_slower_step_takes_twice_as_long():
    time, value = exponential_step(tau=130e-9, stop=4e-6)
    assert measure.settling_time(time, value, 0.1e-6, 0.98e-3) == pytest.approx(0.81e-6, rel=0.02)


def test_rising_step_and_late_edge():
    time, value = exponential_step(start=0.5, step=0.5)
    assert measure.settling_time(time, value, 0.1e-6, 0.98e-3) == pytest.approx(0.405e-6, rel=0.02)
    # counted from a later edge the same output has settled sooner
    assert measure.settling_time(time, value, 0.2e-6, 0.98e-3) == pytest.approx(0.305e-6, rel=0.03)


def test_record_that_ends_too_soon_fails():
    time, value = exponential_step(stop=0.45e-6)
    with pytest.raises(MeasureError, match="ends before"):
        measure.settling_time(time, value, 0.1e-6, 0.98e-3)


def test_settling_rejects_bad_input():
    time, value = exponential_step(stop=1e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 2e-6, 1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time[::-1], value, 0.1e-6, 1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 0.1e-6, 0)


# settling against the operating point at code 255

def test_step_settles_against_a_given_final_value():
    time, value = exponential_step()
    assert measure.settling_time(time, value, 0.1e-6, 0.98e-3, final=0.5) == pytest.approx(0.405e-6, rel=0.02)
    # judged against a final value 0.5 mV lower, the same record settles later
    later = measure.settling_time(time, value, 0.1e-6, 0.98e-3, final=0.4995)
    assert later == pytest.approx(65e-9 * math.log(0.5 / 0.48e-3), rel=0.02)
    measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)


def test_record_whose_end_is_still_moving_fails():
    time, value = exponential_step(tau=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)


def test_record_drifting_out_of_the_band_fails():
    # inside the band at the end (0.9 mV), but 0.45 mV/us carries it out within another 0.5 us
    time, value = exponential_step()
    value = [v + (450 * (t - 1e-6) if t > 1e-6 else 0.0) for t, v in zip(time, value)]
    with pytest.raises(MeasureError, match="still moving"):
        measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)
    # the same drift downward fails as well
    value = [1.0 - v for v in value]
    with pytest.raises(MeasureError, match="still moving"):
        measure.check_record_end(time, value, 0.5, 0.98e-3, 0.5e-6)


def test_record_that_settles_off_the_operating_point_fails():
    time, value = exponential_step()
    measure.check_record_end(time, value, 0.5005, 0.98e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.check_record_end(time, value, 0.502, 0.98e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.check_record_end(time, value, 0.498, 0.98e-3, 0.5e-6)


def wrong_way_step(edge=0.1e-6, height=0.1, dt=0.1e-9):
    """1.0 V, then up by `height` over 1 ns, back through 1.0 V at 2 ns and on down to 0.5 V."""
    time, value = [], []
    for k in range(int(round(1e-6 / dt)) + 1):
        t = k * dt
        s = t - edge
        if s <= 0:
            v = 1.0
        elif s <= 1e-9:
            v = 1.0 + height * s / 1e-9
        else:
            v = max(0.5, 1.0 + height - height * (s - 1e-9) / 1e-9)
        time.append(t)
        value.append(v)
    return time, value


def test_glitch_of_a_triangle():
    time, value = wrong_way_step()
    peak, area = measure.glitch(time, value, 0.1e-6, 0.5)
    assert peak == pytest.approx(0.1, rel=1e-3)
    # a triangle 0.1 V high and 2 ns wide
    assert area == pytest.approx(100e-12, rel=1e-3)
    # the mirrored rising step has the same wrong-way glitch
    peak, area = measure.glitch(time, [2.0 - v for v in value], 0.1e-6, 1.5)
    assert peak == pytest.approx(0.1, rel=1e-3) and area == pytest.approx(100e-12, rel=1e-3)


def test_glitch_follows_the_step_direction():
    time, value = wrong_way_step()
    peak, area = measure.glitch(time, [2.0 - v for v in value], 0.1e-6, 0.5)
    assert peak == pytest.approx(0.5, rel=1e-3)
    peak, area = measure.glitch(*exponential_step(), 0.1e-6, 0.5)
    assert peak == 0.0 and area == 0.0


@pytest.mark.parametrize("first,second", [(0.1, 0.03), (0.03, 0.1)])
def test_glitch_takes_the_larger_of_two_bumps(first, second):
    points = [(0, 1.0), (0.1e-6, 1.0), (0.101e-6, 1.0 + first), (0.102e-6, 1.0), (0.2e-6, 0.9),
              (0.3e-6, 1.0), (0.301e-6, 1.0 + second), (0.302e-6, 1.0), (0.4e-6, 0.5), (1e-6, 0.5)]
    peak, area = measure.glitch([p[0] for p in points], [p[1] for p in points], 0.1e-6, 0.5)
    assert peak == pytest.approx(0.1, rel=1e-6)
    assert area == pytest.approx(1e-9 * (first + second), rel=1e-6)


def settle_record(folder, final="0.5\n"):
    time, value = exponential_step(edge=2e-6, stop=12e-6, dt=5e-9)
    (folder / "settle.dat").write_text("".join(f"{t} {v}\n" for t, v in zip(time, value) if t > 0))
    if final is not None:
        (folder / "settle_op.txt").write_text(final)


def test_settle_command_prints_time_and_glitch(tmp_path, capsys):
    settle_record(tmp_path)
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(0.405, rel=0.03)
    assert float(figures["glitch_peak_lsb"]) == 0.0 and float(figures["glitch_area_pvs"]) == 0.0


@pytest.mark.parametrize("final", [None, "garbage\n", "0.503\n", "1.2\n"])
def test_settle_command_fails_without_a_good_operating_point(tmp_path, final):
    settle_record(tmp_path, final)
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 1


def test_settle_command_fails_on_a_garbled_record(tmp_path):
    settle_record(tmp_path)
    (tmp_path / "settle.dat").write_text("0 1.0\n1e-9 x\n")
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 1
    (tmp_path / "settle.dat").unlink()
    assert measure.main(["--dir", str(tmp_path), "settle", "--edge", "2e-6"]) == 1


# windows, start-up, compliance, codes

def test_window_mean_of_a_ramp():
    time = [0.0, 1.0, 2.0]
    assert measure.window_mean(time, [0.0, 2.0, 4.0], 0.5, 1.5) == pytest.approx(2.0)
    assert measure.window_mean(time, [0.0, 2.0, 4.0], 1.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.window_mean(time, [0.0, 2.0, 4.0], 1.5, 3.0)


def test_startup_time_of_a_live_part():
    time = [k * 1e-7 for k in range(1001)]
    current = [10e-6 * (1 - math.exp(-t / 5e-6)) for t in time]
    t = measure.startup_time(time, current, live=current[-1])
    assert t == pytest.approx(5e-6 * math.log(100), rel=0.02)


def test_startup_counts_from_a_record_without_its_first_point():
    time = [1.25e-11] + [k * 1e-7 for k in range(1, 1001)]
    current = [10e-6 * (1 - math.exp(-t / 5e-6)) for t in time]
    t = measure.startup_time(time, current, live=current[-1])
    assert t == pytest.approx(5e-6 * math.log(100), rel=0.02)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.startup_time(time[100:], current[100:], live=current[-1])


def test_startup_fails_a_part_that_settles_at_the_replica_edge():
    time = [k * 1e-7 for k in range(1001)]
    current = [0.39e-6 * (1 - math.exp(-t / 1e-6)) for t in time]
    with pytest.raises(MeasureError, match="did not start"):
        measure.startup_time(time, current, live=10.0e-6)


def test_startup_fails_when_the_operating_point_is_dead_too():
    time = [k * 1e-7 for k in range(1001)]
    current = [0.39e-6] * len(time)
    with pytest.raises(MeasureError, match="not the live one"):
        measure.startup_time(time, current, live=0.39e-6)


def test_compliance_in_lsb():
    assert measure.compliance_lsb([10.00e-6, 10.01e-6, 10.005e-6], 39.2e-9) == pytest.approx(0.2551, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.compliance_lsb([1e-6], 39.2e-9)


def test_code_errors_against_the_endpoint_line():
    levels = {0: 0.0, 255: 255.0, 128: 128.5, 127: 126.0}
    errors = measure.code_errors(levels)
    assert errors[128] == pytest.approx(0.5) and errors[127] == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        measure.code_errors({0: 0.0, 128: 1.0})


# reading ngspice's wrdata

def test_read_wrdata(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n")
    scale, (a, b) = measure.read_wrdata(path, 2)
    assert scale == [0.0, 1.0] and a == [1.0, 2.0] and b == [5.0, 6.0]


@pytest.mark.parametrize("text", ["0.0 1.0\n1.0 x\n", "0.0 1.0 2.0\n1.0 2.0\n", "0.0 nan\n1.0 1.0\n",
                                  "0.0 1.0\n", "0 1 0 2\n1 1 2 2\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2 if text.startswith("0 1 0") else 1)


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert measure.main(["--dir", str(tmp_path), "linearity"]) == 1
    assert "missing" in capsys.readouterr().err


def test_linearity_command_prints_figures(tmp_path, capsys):
    rows = "".join(f"{k} {1e-9 * (k if k < 128 else k + 0.6)}\n" for k in range(256))
    (tmp_path / "linearity.dat").write_text(rows)
    assert measure.main(["--dir", str(tmp_path), "linearity"]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.596" in out and "inl_lsb = 0.298" in out


def write_raw(path, time, vectors, flags="real"):
    """A binary ngspice raw file of `vectors` {name: values} over `time`."""
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    values = []
    for k, t in enumerate(time):
        values += [t] + [vector[k] for vector in vectors.values()]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))


STARTUP_BLOCKS = ("xarray", "xdump", "xservo", "ioutbi", "vbd")


def write_startup(folder, time, current, bias, first=0.0, inner=None, dump=None, servo=None, blocks=None):
    """startup.dat with VBN, VBC, NGATE and VDD - PGATE all following `bias` after `first`, and
    startup_nodes.raw with a 1.8 V supply, `inner` as array nodes (one at 0.1 V by default), `dump`
    and `servo` as those blocks' nodes (one at 0.2 and one at 0.25 V by default), the off side at
    0.3 V, VBD at 0.35 V and a bias-block node 0.5 V above the supply, which the excursion must
    leave out. `blocks` leaves out those of STARTUP_BLOCKS that it does not name."""
    rows = []
    for k, (t, i, v) in enumerate(zip(time, current, bias)):
        level = first if k == 0 else v
        rows.append(f"{t} {i}" + "".join(f" {t} {level}" for _ in range(4)) + "\n")
    (folder / "startup.dat").write_text("".join(rows))
    inner = inner or [[0.1] * len(time)]
    vectors = {"v(vdd_n)": [1.8] * len(time), "v(xdut.xbias.start)": [2.3] * len(time)}
    dump = dump or [[0.2] * len(time)]
    servo = servo or [[0.25] * len(time)]
    blocks = blocks or STARTUP_BLOCKS
    if "xarray" in blocks:
        for k, node in enumerate(inner):
            vectors[f"v(xdut.xarray.net_{k})"] = node
    if "xdump" in blocks:
        for k, node in enumerate(dump):
            vectors[f"v(xdut.xdump.net_{k})"] = node
    if "xservo" in blocks:
        for k, node in enumerate(servo):
            vectors[f"v(xdut.xservo.net_{k})"] = node
    if "ioutbi" in blocks:
        vectors["v(xdut.ioutbi)"] = [0.3] * len(time)
    if "vbd" in blocks:
        vectors["v(xdut.vbd)"] = [0.35] * len(time)
    write_raw(folder / "startup_nodes.raw", time, vectors)


def test_startup_judges_the_dump_block_nodes(tmp_path, capsys):
    write_startup(tmp_path, [0, 1e-6, 2e-6], [0, 1e-5, 1e-5], [0, 0.5, 0.5],
                  dump=[[0.2, 2.05, 0.2]])
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0
    assert "excursion_mv = 250" in capsys.readouterr().out


def test_startup_judges_the_servo_nodes(tmp_path, capsys):
    write_startup(tmp_path, [0, 1e-6, 2e-6], [0, 1e-5, 1e-5], [0, 0.5, 0.5],
                  servo=[[0.25, -0.17, 0.25]])
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0
    assert "excursion_mv = 170" in capsys.readouterr().out


@pytest.mark.parametrize("dropped", STARTUP_BLOCKS)
def test_startup_fails_without_a_block(tmp_path, dropped):
    (tmp_path / "live.txt").write_text("1e-05\n")
    kept = tuple(block for block in STARTUP_BLOCKS if block != dropped)
    write_startup(tmp_path, [0, 1e-6, 2e-6], [0, 1e-5, 1e-5], [0, 0.5, 0.5], blocks=kept)
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1


def test_startup_command_needs_the_live_current(tmp_path):
    write_startup(tmp_path, [0, 1e-6, 2e-6], [0, 1e-5, 1e-5], [0, 0.5, 0.5])
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    (tmp_path / "live.txt").write_text("garbage\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0


# loop gain

def loop_record(poles, gain=1000.0, sign=1.0, decades=(1.0, 8.0), points=40):
    freq, gain_db, phase_deg = [], [], []
    steps = int((decades[1] - decades[0]) * points)
    for k in range(steps + 1):
        f = 10 ** (decades[0] + k / points)
        value = sign * gain
        for pole in poles:
            value /= complex(1, f / pole)
        freq.append(f)
        gain_db.append(20 * math.log10(abs(value)))
        phase_deg.append(math.degrees(math.atan2(value.imag, value.real)))
    # unwrap
    for k in range(1, len(phase_deg)):
        while phase_deg[k] - phase_deg[k - 1] > 180:
            phase_deg[k] -= 360
        while phase_deg[k] - phase_deg[k - 1] < -180:
            phase_deg[k] += 360
    return freq, gain_db, phase_deg


def test_one_pole_loop():
    margin, ugf, gain = measure.loop_figures(*loop_record([1e3]))
    assert margin == pytest.approx(90.06, abs=0.1)
    assert ugf == pytest.approx(1e6, rel=0.01)
    assert gain == pytest.approx(60.0, abs=0.01)


def test_second_pole_at_the_gain_bandwidth():
    # x^2 (1 + x^2) = 1 at the crossing: x = 0.786, margin 90 - atan(0.786) = 51.8 deg
    margin, ugf, _ = measure.loop_figures(*loop_record([1e3, 1e6]))
    assert margin == pytest.approx(51.83, abs=0.3)
    assert ugf == pytest.approx(0.786e6, rel=0.01)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.loop_figures(*loop_record([1e3], sign=-1.0))


def test_loop_unstable_by_four_poles_gives_a_negative_margin():
    # four equal poles at 10^4.5 Hz, gain 1000: x = 5.534 at the crossing, phase -4 atan(5.534) = -319.0 deg
    margin, ugf, _ = measure.loop_figures(*loop_record([10**4.5] * 4))
    assert margin == pytest.approx(-139.0, abs=0.5)
    assert ugf == pytest.approx(5.534 * 10**4.5, rel=0.02)


def test_loop_whose_phase_leads_past_a_half_turn_fails():
    freq, gain_db, phase_deg = loop_record([1e3])
    leading = [-p for p in phase_deg]
    with pytest.raises(MeasureError, match="undecided"):
        measure.loop_figures(freq, gain_db, [p + 100 if f > 1e4 else p for f, p in zip(freq, leading)])


def recrossing_record(first_phase, second_phase):
    # 40 dB falling to -10 dB, back up to +6 dB and down to -20 dB, each crossing at its own phase
    freq = [1e3, 1e4, 1e5, 2e5, 1e6, 2e6]
    gain_db = [40.0, 10.0, -10.0, 6.0, -20.0, -30.0]
    phase_deg = [-10.0, first_phase, first_phase, second_phase, second_phase, -200.0]
    return freq, gain_db, phase_deg


def test_loop_judges_every_downward_crossing():
    # first crossing at 10^4.5 Hz with 100 deg, the second with 20 deg
    margin, ugf, _ = measure.loop_figures(*recrossing_record(-80.0, -160.0))
    assert margin == pytest.approx(20.0, abs=1e-6)
    assert ugf == pytest.approx(10**4.5, rel=1e-6)


def test_loop_keeps_the_first_crossing_when_it_is_the_worst():
    margin, ugf, _ = measure.loop_figures(*recrossing_record(-160.0, -80.0))
    assert margin == pytest.approx(20.0, abs=1e-6)
    assert ugf == pytest.approx(10**4.5, rel=1e-6)


def test_loop_that_ends_above_unity_fails():
    freq, gain_db, phase_deg = recrossing_record(-80.0, -160.0)
    with pytest.raises(MeasureError, match="ends above 1"):
        measure.loop_figures(freq[:4], gain_db[:4], phase_deg[:4])


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        measure.loop_figures(*loop_record([1e3], decades=(1.0, 4.0)))


def injection_records(poles, source=2e3, load=10e3):
    """Both injections of a loop whose driver has `source` and whose load has `load` ohms."""
    freq, gain_db, phase_deg = loop_record(poles)
    voltage, current = [], []
    for g, p in zip(gain_db, phase_deg):
        # the driver's open-circuit gain that gives this loop gain once loaded
        loop = 10 ** (g / 20) * cmath.exp(1j * math.radians(p))
        gain = loop * (source + load) / load
        voltage.append(gain + source / load)
        current.append((1 + gain) * load / source)
    return freq, voltage, current


def write_complex(path, freq, values):
    path.write_text("".join(f"{f} {v.real} {v.imag}\n" for f, v in zip(freq, values)))


def test_middlebrook_recovers_the_loaded_loop_gain():
    freq, voltage, current = injection_records([1e3, 1e6])
    gain_db, phase_deg = measure.middlebrook(voltage, current)
    margin, ugf, gain = measure.loop_figures(freq, gain_db, phase_deg)
    assert margin == pytest.approx(51.83, abs=0.3)
    assert ugf == pytest.approx(0.786e6, rel=0.01)
    assert gain == pytest.approx(60.0, abs=0.01)


def test_voltage_injection_alone_reads_high():
    # with a source impedance a fifth of the load, Tv = A + 0.2 overstates the loaded gain 1.2 times
    freq, voltage, current = injection_records([1e3])
    gain_db, _ = measure.middlebrook(voltage, current)
    assert 20 * math.log10(abs(voltage[0])) - gain_db[0] == pytest.approx(20 * math.log10(1.2), abs=0.01)


def test_middlebrook_refuses_unequal_records():
    with pytest.raises(MeasureError, match="different frequency points"):
        measure.middlebrook([1 + 0j, 2 + 0j], [1 + 0j])


def test_loop_command_picks_the_least_margin(tmp_path, capsys):
    for code, poles in (("0", [1e3, 1e6]), ("16", [1e3, 3e6])):
        freq, voltage, current = injection_records(poles)
        write_complex(tmp_path / f"loop_v_{code}.dat", freq, voltage)
        write_complex(tmp_path / f"loop_i_{code}.dat", freq, current)
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "16,0"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = 51.9" in out and "pm_t16_deg = 72.4" in out
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "0,31"]) == 1


def test_loop_command_labels_data_codes(tmp_path, capsys):
    for code, poles in (("0", [1e3, 3e6]), ("255", [1e3, 1e6])):
        freq, voltage, current = injection_records(poles)
        write_complex(tmp_path / f"loop_v_{code}.dat", freq, voltage)
        write_complex(tmp_path / f"loop_i_{code}.dat", freq, current)
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "0,255", "--label", "c"]) == 0
    out = capsys.readouterr().out
    assert "pm_c0_deg = 72.4" in out and "pm_c255_deg = 51.9" in out and "pm_deg = 51.9" in out


def test_loop_command_refuses_a_garbled_record(tmp_path):
    freq, voltage, current = injection_records([1e3, 1e6])
    write_complex(tmp_path / "loop_v_0.dat", freq, voltage)
    (tmp_path / "loop_i_0.dat").write_text("1e3 0.5\n1e4 0.4\n")
    assert measure.main(["--dir", str(tmp_path), "loop", "--codes", "0"]) == 1

# whole-circuit function

def function_records(folder, errors, full_scale=9.9e-6, mid=10.05e-6):
    codes = [0, 255, 128, 127, 64, 63, 1, 170, 85]
    lsb = full_scale / 255
    rows = []
    for step in range(2901):
        t = step * 1e-8
        # each code edge starts at its boundary, so the sample on a boundary still holds the old code
        k = math.ceil(round((t - 2e-6) / 3e-6, 9)) - 1 if t > 2e-6 else -1
        code = 255 if k < 0 else codes[min(k, len(codes) - 1)]
        rows.append(f"{t:.6e} {(code + errors.get(code, 0.0)) * lsb:.9e}\n")
    (folder / "function.dat").write_text("".join(rows))
    (folder / "function_fs.dat").write_text("".join(f"{k * 1e-8:.6e} {mid:.9e}\n" for k in range(201)))


def function_figures(folder, capsys):
    arguments = ["--dir", str(folder), "function", "--codes", "0,255,128,127,64,63,1,170,85",
                 "--start", "2e-6", "--hold", "3e-6"]
    status = measure.main(arguments)
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_function_reads_the_mid_trim_full_scale_and_the_worst_code(tmp_path, capsys):
    function_records(tmp_path, {128: 0.6, 63: -0.3})
    status, figures = function_figures(tmp_path, capsys)
    assert status == 0
    assert float(figures["fs_ua"]) == pytest.approx(10.05, rel=1e-4)
    assert float(figures["err_lsb"]) == pytest.approx(0.6, abs=0.01)


def test_function_worst_code_in_the_other_order(tmp_path, capsys):
    function_records(tmp_path, {128: 0.3, 63: -0.6})
    status, figures = function_figures(tmp_path, capsys)
    assert status == 0
    assert float(figures["err_lsb"]) == pytest.approx(0.6, abs=0.01)


def test_function_needs_the_mid_trim_record(tmp_path, capsys):
    function_records(tmp_path, {})
    (tmp_path / "function_fs.dat").unlink()
    status, figures = function_figures(tmp_path, capsys)
    assert status == 1 and "fs_ua" not in figures


# linearity on the load line

def load_line_rows(currents, rload=50e3, vload=1.0):
    step = rload * 10e-6 / 255
    return "".join(f"{vload - k * step:.12g} {current:.12g}\n" for k, current in enumerate(currents))


def test_linearity_on_the_load_line(tmp_path, capsys):
    lsb = 10e-6 / 255
    currents = [lsb * (k if k < 128 else k + 0.6) * 0.998 for k in range(256)]
    (tmp_path / "linearity.dat").write_text(load_line_rows(currents))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.596" in out and "inl_lsb = 0.298" in out


def test_linearity_refuses_an_output_far_from_the_load_line(tmp_path, capsys):
    # 11 uA at code 255 would put the output at 0.45 V, 50 mV below the forced 0.5 V
    currents = [11e-6 * k / 255 for k in range(256)]
    (tmp_path / "linearity.dat").write_text(load_line_rows(currents))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 1
    assert "off the load line" in capsys.readouterr().err


def test_linearity_refuses_a_sweep_off_the_code_grid(tmp_path):
    currents = [10e-6 * k / 255 for k in range(256)]
    (tmp_path / "linearity.dat").write_text(load_line_rows(currents, rload=25e3))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 1


# linearity from code 0 and each bit alone

def bit_points(bits, izero=0.0, rload=50e3, vload=1.0):
    """Point readings as the linearity decks print them, each forced onto its code's place."""
    step = rload * 10e-6 / 255
    lines = [f"code0 = {izero:.10e}", f"code0_v = {vload:.10e}"]
    for bit, current in enumerate(bits):
        lines += [f"bit{bit} = {current:.10e}", f"bit{bit}_v = {vload - step * 2**bit:.10e}"]
    return "\n".join(lines) + "\n"


def test_superposed_adds_what_each_bit_adds_to_code_zero():
    izero = 1e-9
    bits = [izero + 39.2e-9 * 2**bit for bit in range(8)]
    currents = measure.superposed(izero, bits)
    assert currents[0] == pytest.approx(izero)
    assert currents[5] == pytest.approx(izero + 5 * 39.2e-9)
    assert currents[255] == pytest.approx(izero + 255 * 39.2e-9)
    with pytest.raises(MeasureError):
        measure.superposed(izero, bits[:7])


@pytest.mark.parametrize("heavy,light", [(7, 6), (6, 7)])
def test_linearity_from_bits_finds_a_heavy_bit_in_either_order(tmp_path, capsys, heavy, light):
    # one bit 0.5 LSB heavy and another 0.2 LSB light: the carry into the heavy bit, or out of it,
    # steps 1.5 LSB or 0.5 LSB against an LSB of (255 + 0.3) / 255 units
    lsb = 10e-6 / 255
    units = [2.0**bit for bit in range(8)]
    units[heavy] += 0.5
    units[light] -= 0.2
    (tmp_path / "linearity_points.txt").write_text(bit_points([lsb * unit for unit in units]))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--from-bits", "--rload", "50e3"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    currents = measure.superposed(0.0, [lsb * unit for unit in units])
    dnl, inl = measure.linearity(currents)
    assert float(figures["dnl_lsb"]) == pytest.approx(abs(measure.worst(dnl)), rel=1e-5)
    assert float(figures["inl_lsb"]) == pytest.approx(abs(measure.worst(inl)), rel=1e-5)
    # bit 7 carries 128.5 or 127.8 units: the 127 to 128 step is 0.7 or 1.5 units
    step = units[7] - sum(units[:7])
    assert dnl[127] == pytest.approx(step / (sum(units) / 255) - 1, rel=1e-6)
    assert 0.4 < float(figures["dnl_lsb"]) < 0.8


def test_linearity_from_bits_equals_the_sweep_of_an_additive_part(tmp_path, capsys):
    lsb = 10e-6 / 255
    bits = [lsb * 2**bit * (1 + 0.01 * (-1)**bit) for bit in range(8)]
    swept = measure.superposed(2e-12, [2e-12 + bit for bit in bits])
    (tmp_path / "linearity.dat").write_text(load_line_rows(swept))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--rload", "50e3"]) == 0
    from_sweep = capsys.readouterr().out
    (tmp_path / "linearity_points.txt").write_text(bit_points([2e-12 + bit for bit in bits], 2e-12))
    assert measure.main(["--dir", str(tmp_path), "linearity", "--from-bits", "--rload", "50e3"]) == 0
    assert capsys.readouterr().out == from_sweep


def test_linearity_from_bits_refuses_missing_garbled_and_misplaced_points(tmp_path, capsys):
    lsb = 10e-6 / 255
    text = bit_points([lsb * 2**bit for bit in range(8)])
    path = tmp_path / "linearity_points.txt"
    args = ["--dir", str(tmp_path), "linearity", "--from-bits", "--rload", "50e3"]
    assert measure.main(args) == 1
    assert "missing" in capsys.readouterr().err
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("bit3 ")))
    assert measure.main(args) == 1
    assert "expected" in capsys.readouterr().err
    path.write_text(text.replace("bit5 = ", "bit5 = x"))
    assert measure.main(args) == 1
    assert "not a reading" in capsys.readouterr().err
    path.write_text(text + "bit0 = 1e-08\n")
    assert measure.main(args) == 1
    assert "twice" in capsys.readouterr().err
    # bit 6 read at bit 5's place: the code that the deck forced is not bit 6 alone
    place5 = [line for line in text.splitlines() if line.startswith("bit5_v")][0].split(" = ")[1]
    place6 = [line for line in text.splitlines() if line.startswith("bit6_v")][0].split(" = ")[1]
    path.write_text(text.replace(f"bit6_v = {place6}", f"bit6_v = {place5}"))
    assert measure.main(args) == 1
    assert "not at code 64" in capsys.readouterr().err
    # 11 uA at code 128 would put the output 27 mV below its forced place
    path.write_text(text.replace(f"bit7 = {lsb * 128:.10e}", "bit7 = 5.55e-06"))
    assert measure.main(args) == 1
    assert "off the load line" in capsys.readouterr().err
    path.write_text(text)
    assert measure.main(args[:-2]) == 1
    assert "needs --rload" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_superposition_error_in_both_orders(order):
    lsb = 10e-6 / 255
    bits = [lsb * 2**bit for bit in range(8)]
    summed = measure.superposed(0.0, bits)
    # the sweep sits 0.04 LSB high at codes 192 to 255, where bits 7 and 6 are on together
    swept = [current + (0.04 * lsb if code >= 192 else 0.0) for code, current in enumerate(summed)]
    first, second = (swept, summed)[::order]
    inl, dnl = measure.superposition_error(first, second)
    # endpoint fit: the step at 192 is 0.04 LSB, and the line through 0 and 255 tilts by 0.04 LSB
    assert dnl == pytest.approx(0.04, rel=0.01)
    assert 0.02 < inl < 0.04
    assert measure.superposition_error(summed, summed) == (0.0, 0.0)


def test_load_line_offset_picks_the_worst_in_either_order():
    volts = [1.0, 0.9, 0.8]
    near = [0.0, 2.0e-6, 4.0e-6]
    assert measure.load_line_offset(volts, [0.0, 2.1e-6, 4.0e-6], 50e3, 1.0) == pytest.approx(5e-3)
    assert measure.load_line_offset(volts, [0.0, 2.0e-6, 3.9e-6], 50e3, 1.0) == pytest.approx(5e-3)
    assert measure.load_line_offset(volts, near, 50e3, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_startup_command_times_the_output_and_vbn(tmp_path, capsys):
    # IOUT settles with tau = 5 us (23.0 us to 1%), VBN with tau = 2 us (9.2 us to 1%)
    time = [k * 1e-7 for k in range(1001)]
    current = [10e-6 * (1 - math.exp(-t / 5e-6)) for t in time]
    bias = [0.53 * (1 - math.exp(-t / 2e-6)) for t in time]
    # one unit node peaks 0.25 V above the 1.8 V supply, another 0.12 V below ground
    high = [1.8 + 0.25 * math.exp(-((t - 5e-6) / 1e-6) ** 2) for t in time]
    low = [-0.12 * math.exp(-((t - 8e-6) / 1e-6) ** 2) for t in time]
    write_startup(tmp_path, time, current, bias, inner=[high, low])
    (tmp_path / "live.txt").write_text(f"{10e-6 * (1 - math.exp(-1e-4 / 5e-6))}\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_start_us"]) == pytest.approx(23.03, rel=0.02)
    assert float(figures["t_vbn_us"]) == pytest.approx(9.21, rel=0.02)
    assert float(figures["excursion_mv"]) == pytest.approx(250, rel=1e-3)


def test_startup_command_refuses_a_record_without_vbn(tmp_path):
    (tmp_path / "startup.dat").write_text("0 0\n1e-6 1e-5\n2e-6 1e-5\n")
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1


def test_startup_command_refuses_a_record_that_starts_biased(tmp_path):
    time = [k * 1e-7 for k in range(101)]
    write_startup(tmp_path, time, [10e-6] * len(time), [0.53] * len(time), first=0.53)
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    write_startup(tmp_path, time, [10e-6] * len(time), [0.53] * len(time), first=0.0)
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0


def test_startup_command_needs_the_inner_nodes(tmp_path):
    time = [k * 1e-7 for k in range(101)]
    write_startup(tmp_path, time, [10e-6] * len(time), [0.53] * len(time))
    (tmp_path / "live.txt").write_text("1e-05\n")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 0
    raw = tmp_path / "startup_nodes.raw"
    # the supply alone, no array node
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time)})
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    # no supply
    write_raw(raw, time, {"v(xdut.xarray.net_0)": [0.1] * len(time)})
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    # a complex record, a cut record, a value that is not finite, no file
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time), "v(xdut.xarray.net_0)": [0.1] * len(time)},
              flags="complex")
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time), "v(xdut.xarray.net_0)": [0.1] * len(time)})
    raw.write_bytes(raw.read_bytes()[:-8])
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    write_raw(raw, time, {"v(vdd_n)": [1.8] * len(time), "v(xdut.xarray.net_0)": [math.nan] * len(time)})
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1
    raw.unlink()
    assert measure.main(["--dir", str(tmp_path), "startup"]) == 1


def test_raw_reader_known_answer(tmp_path):
    write_raw(tmp_path / "r.raw", [0.0, 1e-6, 2e-6], {"V(A)": [0.0, 0.5, 1.0], "v(x1.mid)": [1.0, 2.0, 3.0]})
    vectors = measure.read_raw(tmp_path / "r.raw")
    assert vectors == {"time": [0.0, 1e-6, 2e-6], "v(a)": [0.0, 0.5, 1.0], "v(x1.mid)": [1.0, 2.0, 3.0]}
    (tmp_path / "g.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="not a binary raw"):
        measure.read_raw(tmp_path / "g.raw")


def test_check_from_zero_names_every_late_node():
    measure.check_from_zero({"VBN": 0.0, "VBC": -0.049, "NGATE": 0.049})
    with pytest.raises(MeasureError, match="VBC 760 mV"):
        measure.check_from_zero({"VBN": 0.0, "VBC": 0.76})
    with pytest.raises(MeasureError, match="VBN 530 mV, VBC 760 mV"):
        measure.check_from_zero({"VBN": 0.53, "VBC": 0.76})
    with pytest.raises(MeasureError, match="VDD - PGATE"):
        measure.check_from_zero({"VBN": 0.0, "VDD - PGATE": 0.06})
    with pytest.raises(MeasureError):
        measure.check_from_zero({})


def test_excursion_takes_the_worst_side_and_node_in_either_order():
    supply = [0.0, 1.0, 1.62, 1.62]
    above = [0.0, 0.2, 4.9, 0.2]
    below = [0.0, -0.3, 0.1, 0.1]
    inside = [0.0, 0.5, 1.6, 0.15]
    assert measure.excursion(supply, [above, below]) == pytest.approx(3.28)
    assert measure.excursion(supply, [below, above]) == pytest.approx(3.28)
    assert measure.excursion(supply, [below, inside]) == pytest.approx(0.3)
    assert measure.excursion(supply, [inside, below]) == pytest.approx(0.3)
    assert measure.excursion(supply, [inside]) == 0.0
    with pytest.raises(MeasureError):
        measure.excursion(supply, [])
    with pytest.raises(MeasureError):
        measure.excursion(supply, [[0.0, 0.1]])


# trim sweep

def geometric_currents(step=1.0125, centre=10e-6):
    return [centre * step ** (code - 16) for code in range(32)]


def test_trim_steps_of_the_geometric_table():
    steps, low, high = measure.trim_steps(geometric_currents())
    assert max(steps) == pytest.approx(1.25, abs=1e-9) and min(steps) == pytest.approx(1.25, abs=1e-9)
    assert low == pytest.approx(-18.025, abs=0.01)
    assert high == pytest.approx(20.483, abs=0.01)


def test_trim_sweep_command_finds_the_widest_and_a_reversed_step(tmp_path, capsys):
    currents = geometric_currents()
    currents[20] *= 1.01
    (tmp_path / "trim_sweep.txt").write_text(" ".join(f"{c:.9g}" for c in currents) + "\n")
    assert measure.main(["--dir", str(tmp_path), "trim_sweep"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["trim_step_max_pct"]) == pytest.approx(2.26, abs=0.01)
    assert float(figures["trim_step_min_pct"]) == pytest.approx(0.24, abs=0.01)


@pytest.mark.parametrize("text", ["", "1e-5 2e-5\n", "1e-5 x " * 16, " ".join(["1e-5"] * 31 + ["0"])])
def test_trim_sweep_command_refuses_bad_records(tmp_path, text):
    (tmp_path / "trim_sweep.txt").write_text(text)
    assert measure.main(["--dir", str(tmp_path), "trim_sweep"]) == 1


# the benches' production trim against the tester's rule

def write_trim(path, chosen, readings):
    path.write_text(" ".join([str(chosen)] + [f"{code} {current:.5E}" for code, current in readings]) + "\n")
    return path


def test_trim_replay_agrees_with_the_deck(tmp_path):
    # 9.0 uA at code 16 points at code 24 (8.5 steps of 1.25%); 24 reads 9.95 uA, 25 reads 10.07 uA
    path = write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    assert measure.check_trim(*measure.read_trim(path)) == 24


def test_trim_replay_refuses_another_code(tmp_path):
    path = write_trim(tmp_path / "trim.txt", 25, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    with pytest.raises(MeasureError, match="deck chose trim code 25"):
        measure.check_trim(*measure.read_trim(path))


def test_trim_replay_from_the_centre_takes_its_full_count(tmp_path):
    # 10.02 uA at code 16 keeps code 16 as the first pick; both steps down improve, the third
    # reading is the last of four measurements
    readings = [(16, 10.02e-6), (15, 10.01e-6), (14, 10.005e-6), (13, 9.99e-6)]
    path = write_trim(tmp_path / "trim.txt", 14, readings)
    assert measure.check_trim(*measure.read_trim(path)) == 14
    with pytest.raises(MeasureError, match="did not"):
        measure.check_trim(14, dict(readings[:3]))


def test_trim_replay_refuses_an_extra_reading(tmp_path):
    path = write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6), (23, 9.8e-6)])
    with pytest.raises(MeasureError, match="measured trim codes"):
        measure.check_trim(*measure.read_trim(path))


def test_trim_replay_refuses_an_implausible_reading(tmp_path):
    # 4.9 uA at code 16 would send the deck to code 31 with a 41% error; the tester stops
    path = write_trim(tmp_path / "trim.txt", 31, [(16, 4.9e-6), (31, 5.9e-6)])
    with pytest.raises(MeasureError, match="refuses"):
        measure.check_trim(*measure.read_trim(path))


@pytest.mark.parametrize("text", ["", "24\n", "24 16\n", "24 16 x\n", "24 16 9e-6 16 9e-6\n"])
def test_trim_record_garbled(tmp_path, text):
    (tmp_path / "trim.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_trim(tmp_path / "trim.txt")


def test_trimmed_flag_needs_the_record(tmp_path, capsys):
    assert measure.main(["--dir", str(tmp_path), "--trimmed", "trim"]) == 1
    write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    assert measure.main(["--dir", str(tmp_path), "--trimmed", "trim"]) == 0
    assert "trim_code_checked = 24" in capsys.readouterr().out
    assert measure.main(["--dir", str(tmp_path), "trim"]) == 1


# real records cut from a run (tests/cases/*/SOURCE names the run)

CASES = Path(__file__).resolve().parent / "cases"


def test_settle_command_on_a_real_record(capsys):
    assert measure.main(["--dir", str(CASES / "settle_tt"), "settle", "--edge", "2e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_settle_us"]) == pytest.approx(1.59948, rel=1e-5)
    assert float(figures["glitch_peak_lsb"]) == pytest.approx(0.0962968, rel=1e-5)
    assert float(figures["glitch_area_pvs"]) == pytest.approx(0.102554, rel=1e-5)


def test_startup_figures_of_a_real_record():
    time, (current, bias, cascode, ngate, pgate_drop) = measure.read_wrdata(
        CASES / "startup_tt" / "startup.dat", 5)
    measure.check_from_zero({"VBN": bias[0], "VBC": cascode[0], "NGATE": ngate[0],
                             "VDD - PGATE": pgate_drop[0]})
    live = measure._read_figure(CASES / "startup_tt" / "live.txt")
    assert measure.startup_time(time, current, live) * 1e6 == pytest.approx(23.8284, rel=1e-5)
    vbn = measure.settling_time(time, bias, measure.record_start(time, 0.0), 0.01 * bias[-1])
    assert vbn * 1e6 == pytest.approx(15.4297, rel=1e-5)


# code edges against the output's own pole (0.5 V full scale, 1.96 mV an LSB, 20 uS load)

EDGE_CODES = (127, 128, 127, 0, 255, 0)
LOAD_SIEMENS = 20e-6


def output_level(code):
    return 1.0 - 0.5 * code / 255


def uneven_grid(stop, step):
    """Steps between 0.6 and 1.4 times `step`, as a simulator's, so no sample falls on an edge."""
    time, t, k = [], 0.0, 0
    while t < stop:
        k += 1
        t += step * (1 + 0.4 * math.sin(1.7 * k))
        time.append(t)
    return time


def charge(q, at, tau=100e-9):
    """Output of a charge `q` put on the output node at `at`, decaying with the node's own pole."""
    height = q / (tau * LOAD_SIEMENS)
    return lambda t: height * math.exp(-(t - at) / tau) if t >= at else 0.0


def plateau(height, at, rise=5e-9, flat=20e-9):
    def bump(t):
        s = t - at
        if s <= 0 or s >= 2 * rise + flat:
            return 0.0
        return height * min(1.0, s / rise, (2 * rise + flat - s) / rise)
    return bump


def edge_records(folder, codes=EDGE_CODES, tau=100e-9, op_tau=None, delay=0.0, extras=(), step=2e-9,
                 start=2e-6, hold=4e-6, stop=None, shifts=None):
    """edges.dat of single-pole steps `delay` after each edge plus `extras`, and edges_op.txt.

    `shifts` moves some codes' levels, in record and operating point alike, by so many volts.
    """
    def level(code):
        return output_level(code) + (shifts or {}).get(code, 0.0)

    edges = [(start + k * hold, level(after) - level(before))
             for k, (before, after) in enumerate(zip(codes, codes[1:]))]
    rows = []
    for t in uneven_grid(stop or start + (len(codes) - 1) * hold, step):
        v = level(codes[0]) + sum(extra(t) for extra in extras)
        for edge, change in edges:
            if t > edge + delay:
                v += change * (1 - math.exp(-(t - edge - delay) / tau))
        rows.append(f"{t:.12e} {v:.12e}\n")
    (folder / "edges.dat").write_text("".join(rows))
    capacitance = (op_tau or tau) * LOAD_SIEMENS
    op = [f"{code} {level(code):.9f} {capacitance:.6e} {LOAD_SIEMENS:.6e}\n"
          for code in sorted(set(codes) | {0, 255})]
    (folder / "edges_op.txt").write_text("".join(op))


def edge_figures(folder, capsys, *options, codes=EDGE_CODES, trimmed=False):
    arguments = ["--dir", str(folder)] + (["--trimmed"] if trimmed else [])
    arguments += ["edges", "--codes", ",".join(map(str, codes)), "--start", "2e-6", "--hold", "4e-6"]
    status = measure.main(arguments + list(options))
    captured = capsys.readouterr()
    if status:
        assert captured.err.startswith("measure edges: ")
    figures = {name: float(number) for name, number in
               (line.split(" = ") for line in captured.out.splitlines())}
    return status, figures


@pytest.mark.parametrize("step", [0.7e-9, 2e-9, 5e-9])
def test_delayed_ideal_step_reads_no_glitch(tmp_path, capsys, step):
    edge_records(tmp_path, delay=1e-9, step=step)
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["tau_0_ns"] == pytest.approx(100) and figures["tau_128_ns"] == pytest.approx(100)
    assert figures["impulse_0_255_pvs"] < 0.1 and figures["impulse_255_0_pvs"] < 0.1
    assert figures["impulse_127_0_pvs"] < 0.1
    assert figures["peak_0_255_lsb"] < 0.001 and figures["peak_255_0_lsb"] < 0.001
    # the small steps are not aligned: 1 LSB for 1 ns
    assert figures["impulse_127_128_pvs"] == pytest.approx(1.961, rel=0.01)
    assert figures["glitch_impulse_pvs"] == pytest.approx(1.961, rel=0.01)
    assert figures["glitch_wrong_way_lsb"] == 0 and figures["glitch_wrong_way_pvs"] == 0
    # 2 pF from tau and the load's conductance, less the 1 pF load
    assert figures["cout_0_pf"] == pytest.approx(1.0) and figures["cout_255_pf"] == pytest.approx(1.0)


@pytest.mark.parametrize("codes,judge,at", [
    (EDGE_CODES, "0-255", 14.3e-6),
    (EDGE_CODES, "255-0", 18.3e-6),
    (EDGE_CODES, "127-128", 2e-6),
    (EDGE_CODES, "128-127", 6e-6),
    ((255, 0, 255), "0-255", 6.3e-6)])
@pytest.mark.parametrize("q", [0.2e-15, -0.2e-15])
def test_injected_charge_reads_q_times_the_load(tmp_path, capsys, codes, judge, at, q):
    # after the 50% crossing on the full-scale edges, right at the edge on the 1-LSB ones
    edge_records(tmp_path, codes=codes, extras=[charge(q, at)])
    status, figures = edge_figures(tmp_path, capsys, "--judge", judge, codes=codes)
    assert status == 0
    before, after = judge.split("-")
    assert figures[f"impulse_{before}_{after}_pvs"] == pytest.approx(10.0, rel=0.03)
    assert figures["glitch_impulse_pvs"] == pytest.approx(10.0, rel=0.03)


def test_charge_at_a_full_scale_edge_reads_as_delay(tmp_path, capsys):
    # a charge with the output's own time constant before the 50% crossing shifts the step
    # exactly as a delay would, so the alignment takes it out
    edge_records(tmp_path, extras=[charge(0.2e-15, 14e-6)])
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["impulse_0_255_pvs"] < 0.1


@pytest.mark.parametrize("first,second", [(0.3e-15, 0.1e-15), (0.1e-15, 0.3e-15)])
def test_worst_of_two_judged_edges(tmp_path, capsys, first, second):
    edge_records(tmp_path, extras=[charge(first, 2e-6), charge(second, 6e-6)])
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["impulse_127_128_pvs"] == pytest.approx(first * 50e3 * 1e12, rel=0.03)
    assert figures["impulse_128_127_pvs"] == pytest.approx(second * 50e3 * 1e12, rel=0.03)
    assert figures["glitch_impulse_pvs"] == pytest.approx(15.0, rel=0.03)


@pytest.mark.parametrize("first,second", [(0.3e-15, 0.1e-15), (0.1e-15, 0.3e-15)])
def test_worst_of_carry_edges_and_an_unjudged_one(tmp_path, capsys, first, second):
    # the larger charge on 0 -> 255 is printed but judged only on request
    extras = [charge(first, 2e-6), charge(second, 6e-6), charge(0.6e-15, 14.3e-6)]
    edge_records(tmp_path, extras=extras)
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["impulse_0_255_pvs"] == pytest.approx(30.0, rel=0.03)
    assert figures["glitch_impulse_pvs"] == pytest.approx(15.0, rel=0.03)
    status, figures = edge_figures(tmp_path, capsys, "--judge", "127-128,0-255")
    assert figures["glitch_impulse_pvs"] == pytest.approx(30.0, rel=0.03)


@pytest.mark.parametrize("which", [0, 1])
def test_repeated_edge_counts_its_worst(tmp_path, capsys, which):
    codes = (0, 255, 0, 255)
    edge_records(tmp_path, codes=codes, extras=[charge(0.2e-15, (2.3e-6, 10.3e-6)[which])])
    status, figures = edge_figures(tmp_path, capsys, "--judge", "0-255", codes=codes)
    assert status == 0
    assert figures["impulse_0_255_pvs"] == pytest.approx(10.0, rel=0.03)
    assert figures["impulse_255_0_pvs"] < 0.1


@pytest.mark.parametrize("at,name", [(14.3e-6, "0_255"), (18.3e-6, "255_0"), (2.05e-6, "127_128"),
                                     (6.05e-6, "128_127")])
def test_peak_of_known_height(tmp_path, capsys, at, name):
    lsb = 0.5 / 255
    edge_records(tmp_path, extras=[plateau(-3 * lsb, at)])
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures[f"peak_{name}_lsb"] == pytest.approx(3.0, abs=0.01)
    # only the carry edges are judged
    carry = name in ("127_128", "128_127")
    assert figures["glitch_error_peak_lsb"] == pytest.approx(3.0 if carry else 0.0, abs=0.01)
    # 25 ns of the full height
    assert figures[f"impulse_{name}_pvs"] == pytest.approx(3 * lsb * 25e-9 * 1e12, rel=0.03)


@pytest.mark.parametrize("tau,op_tau", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_wrong_time_constant_is_caught(tmp_path, capsys, tau, op_tau):
    edge_records(tmp_path, tau=tau, op_tau=op_tau, delay=1e-9)
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["impulse_0_255_pvs"] > 1000 and figures["impulse_255_0_pvs"] > 1000
    assert figures["peak_0_255_lsb"] > 50
    # the 1-LSB steps too, a hundred times their 1 ns delay
    assert figures["impulse_127_128_pvs"] > 150 and figures["impulse_128_127_pvs"] > 150
    assert figures["glitch_impulse_pvs"] > 150


@pytest.mark.parametrize("shift", [-0.3, 0.3])
def test_clean_step_of_uneven_height_reads_no_glitch(tmp_path, capsys, shift):
    # code 128 sits 0.3 LSB off its nominal level, so the carry steps 1.3 or 0.7 LSB cleanly
    lsb = 0.5 / 255
    edge_records(tmp_path, shifts={128: shift * lsb})
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["impulse_127_128_pvs"] < 1 and figures["impulse_128_127_pvs"] < 1
    assert figures["glitch_error_peak_lsb"] < 0.01


# the excursion before the step has started: 25 ns of the full height
@pytest.mark.parametrize("rising,falling", [(2, 3), (3, 2)])
def test_wrong_way_of_known_height_in_each_direction(tmp_path, capsys, rising, falling):
    lsb = 0.5 / 255
    # 0 -> 255 falls, so the output's wrong way there is up; 255 -> 0 rises
    extras = [plateau(falling * lsb, 14.005e-6), plateau(-rising * lsb, 18.005e-6)]
    edge_records(tmp_path, delay=50e-9, extras=extras)
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["wrong_way_0_255_lsb"] == pytest.approx(falling, abs=0.01)
    assert figures["wrong_way_255_0_lsb"] == pytest.approx(rising, abs=0.01)
    assert figures["wrong_way_0_255_pvs"] == pytest.approx(falling * lsb * 25e-9 * 1e12, rel=0.02)
    assert figures["glitch_wrong_way_lsb"] == pytest.approx(3, abs=0.01)
    assert figures["glitch_wrong_way_pvs"] == pytest.approx(3 * lsb * 25e-9 * 1e12, rel=0.02)


def test_excursion_with_the_step_is_not_wrong_way(tmp_path, capsys):
    lsb = 0.5 / 255
    extras = [plateau(-4 * lsb, 14.005e-6), plateau(4 * lsb, 18.005e-6)]
    edge_records(tmp_path, delay=50e-9, extras=extras)
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0
    assert figures["glitch_wrong_way_lsb"] == 0
    assert figures["peak_0_255_lsb"] > 3.9


def test_wrong_way_needs_the_whole_window(tmp_path, capsys):
    with pytest.raises(MeasureError, match="before the window ends"):
        measure.glitch([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], 0.5, 0.0, stop=2.5)


def test_edges_with_the_trim_check(tmp_path, capsys):
    edge_records(tmp_path)
    assert edge_figures(tmp_path, capsys, trimmed=True) == (1, {})
    write_trim(tmp_path / "trim.txt", 24, [(16, 9.0e-6), (24, 9.95e-6), (25, 10.07e-6)])
    status, figures = edge_figures(tmp_path, capsys, trimmed=True)
    assert status == 0 and figures["trim_code_checked"] == 24 and "glitch_impulse_pvs" in figures


def test_edges_need_both_records(tmp_path, capsys):
    edge_records(tmp_path)
    (tmp_path / "edges.dat").unlink()
    assert edge_figures(tmp_path, capsys) == (1, {})
    edge_records(tmp_path)
    (tmp_path / "edges_op.txt").unlink()
    assert edge_figures(tmp_path, capsys) == (1, {})


def test_edges_need_the_whole_last_window(tmp_path, capsys):
    edge_records(tmp_path, stop=19.9e-6)
    assert edge_figures(tmp_path, capsys) == (1, {})
    assert edge_figures(tmp_path, capsys, "--window", "1.8e-6")[0] == 0


@pytest.mark.parametrize("options", [["--window", "4.1e-6"], ["--window", "0"], ["--judge", "0-128"],
                                     ["--judge", "0-255,127"], ["--judge", ""], ["--wrong-way", "0-128"],
                                     ["--wrong-way", "255"], ["--cload", "2e-12"]])
def test_edges_refuse_bad_options(tmp_path, capsys, options):
    edge_records(tmp_path)
    assert edge_figures(tmp_path, capsys, *options) == (1, {})


@pytest.mark.parametrize("codes", ["0", "0,256", "0,x", "0,255,,0"])
def test_edges_refuse_bad_codes(tmp_path, capsys, codes):
    edge_records(tmp_path)
    status = measure.main(["--dir", str(tmp_path), "edges", "--codes", codes, "--start", "2e-6",
                           "--hold", "4e-6"])
    assert status == 1 and capsys.readouterr().out == ""


def test_edges_refuse_a_full_scale_far_from_the_load(tmp_path, capsys):
    edge_records(tmp_path)
    path = tmp_path / "edges_op.txt"
    path.write_text(path.read_text().replace("255 0.500000000", "255 0.440000000"))
    assert edge_figures(tmp_path, capsys) == (1, {})


def test_edges_refuse_a_record_that_moves_before_its_edge(tmp_path, capsys):
    # the output stands at 1.05 V at the edge 127 -> 0, so there is no crossing to align on
    edge_records(tmp_path, extras=[lambda t: 0.3 if 9.5e-6 < t < 10.2e-6 else 0.0])
    assert edge_figures(tmp_path, capsys) == (1, {})


@pytest.mark.parametrize("change", [
    ("128 ", "64 "),                        # code missing, another in its place
    ("128 ", "#128 "),
    ("128 ", "127 "),                        # listed twice
    ("128 0.749", "128 x"),
    ("128 0.749", "128.5 0.749"),
    ("128 0.749", "300 0.749"),
    ("128 0.749", "128 nan"),
    ("128 0.749019608 2.000000e-12", "128 0.749019608 -2.000000e-12"),
    ("128 0.749019608 2.000000e-12 2.000000e-05", "128 0.749019608 2.000000e-12 0"),
    ("128 0.749019608 2.000000e-12 2.000000e-05", "128 0.749019608 2.000000e-12"),
    ("128 0.749019608 2.000000e-12 2.000000e-05", "128 0.749019608 2.000000e-12 2.000000e-05 1")])
def test_edges_refuse_a_bad_operating_point(tmp_path, capsys, change):
    edge_records(tmp_path)
    path = tmp_path / "edges_op.txt"
    text = path.read_text()
    assert text.count(change[0]) == 1
    path.write_text(text.replace(change[0], change[1]))
    assert edge_figures(tmp_path, capsys) == (1, {})


def test_operating_points_known_answer(tmp_path):
    path = tmp_path / "edges_op.txt"
    path.write_text("127 7.509804e-01 2.0e-12 2.0e-05\n\n1.28e+02 0.749 2.2e-12 2.0e-05\n")
    assert measure.read_operating_points(path) == {127: (0.7509804, 2.0e-12, 2.0e-05),
                                                   128: (0.749, 2.2e-12, 2.0e-05)}
    for text in ["", "127 0.75 2e-12\n", "127 0.75 2e-12 2e-5\n127 0.75 2e-12 2e-5\n"]:
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_operating_points(path)


def test_edge_error_of_a_kink_between_samples():
    # the ideal turns at 1.5 between the samples at 1 and 2; the record holds it at every sample
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    ideal = lambda t: 1.0 if t < 1.5 else 1.0 - 0.1 * (t - 1.5)
    area, peak = measure.edge_error(time, [ideal(t) for t in time], 0.5, 3.5, ideal)
    assert area == 0.0 and peak == 0.0
    # an error that changes sign halfway along a segment, from a window that starts between samples
    area, peak = measure.edge_error(time, [0.0, 0.0, 1.0, -1.0, 0.0], 1.5, 4.0, lambda t: 0.0)
    assert area == pytest.approx(0.375 + 0.5 + 0.5) and peak == 1.0


def test_crossing_time_of_an_exponential_on_a_coarse_grid():
    tau = 160e-9
    time = [k * 5e-9 for k in range(200)]
    value = [1.0 - 0.5 * (1 - math.exp(-t / tau)) for t in time]
    found = measure.crossing_time(time, value, 0.0, 1e-6, 0.75, rising=False)
    assert found == pytest.approx(tau * math.log(2), abs=1e-13)


# the off side against the output, from the same edge record

def offside_records(folder, offsets, settled=0.0, stop=None, columns=8):
    """edges.dat as edge_records and edges_nodes.dat whose first column is the output plus, after
    the k-th edge, offsets[k] * exp(-(t - edge) / 0.5 us) and a constant `settled`; the other
    columns are filler."""
    edge_records(folder, stop=stop)
    rows = []
    for line in (folder / "edges.dat").read_text().splitlines():
        t, v = map(float, line.split())
        off = v + settled
        for k, height in enumerate(offsets):
            edge = 2e-6 + k * 4e-6
            if t > edge:
                off += height * math.exp(-(t - edge) / 0.5e-6)
        rows.append(f"{t:.12e} {off:.12e}" + f" {t:.12e} 0.5" * (columns - 1) + "\n")
    (folder / "edges_nodes.dat").write_text("".join(rows))


def offside_figures(folder, capsys):
    return edge_figures(folder, capsys, "--offside")


# 100 mV decaying with 0.5 us crosses 10 mV at 0.5 ln 10 = 1.151 us; 40 mV at 0.5 ln 4 = 0.693 us
@pytest.mark.parametrize("offsets", [(0.1, -0.04, 0, 0, 0), (0.04, -0.1, 0, 0, 0), (0, 0, 0, 0.04, -0.1)])
def test_offside_settling_is_the_slowest_edge_in_either_direction(tmp_path, capsys, offsets):
    offside_records(tmp_path, offsets)
    status, figures = offside_figures(tmp_path, capsys)
    assert status == 0
    assert figures["offside_settle_us"] == pytest.approx(1.151, abs=0.005)
    # the last 100 ns of each code: 100 mV e^-7.9 = 0.04 mV at most
    assert figures["offside_error_mv"] < 0.05


@pytest.mark.parametrize("settled", [3e-3, -3e-3])
def test_offside_settled_error_of_either_sign(tmp_path, capsys, settled):
    offside_records(tmp_path, (0, 0, 0, 0, 0), settled=settled)
    status, figures = offside_figures(tmp_path, capsys)
    assert status == 0
    assert figures["offside_error_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["offside_settle_us"] == 0


def test_offside_that_never_settles_reads_the_whole_hold(tmp_path, capsys):
    offside_records(tmp_path, (0, 0, 0, 0, 0), settled=0.02)
    status, figures = offside_figures(tmp_path, capsys)
    assert status == 0
    assert figures["offside_settle_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["offside_error_mv"] == pytest.approx(20.0, rel=1e-3)


def test_offside_needs_its_record(tmp_path, capsys):
    offside_records(tmp_path, (0.1, 0, 0, 0, 0))
    # without the option the edges alone are judged, and the off side's figures are left out
    status, figures = edge_figures(tmp_path, capsys)
    assert status == 0 and "offside_error_mv" not in figures
    (tmp_path / "edges_nodes.dat").unlink()
    status, _ = offside_figures(tmp_path, capsys)
    assert status == 1


def test_offside_refuses_a_garbled_or_narrow_record(tmp_path, capsys):
    offside_records(tmp_path, (0.1, 0, 0, 0, 0), columns=7)
    status, _ = offside_figures(tmp_path, capsys)
    assert status == 1
    offside_records(tmp_path, (0.1, 0, 0, 0, 0))
    path = tmp_path / "edges_nodes.dat"
    path.write_text(path.read_text().replace("0.5\n", "x\n", 1))
    status, _ = offside_figures(tmp_path, capsys)
    assert status == 1


def test_offside_refuses_a_short_record(tmp_path, capsys):
    offside_records(tmp_path, (0.1, 0, 0, 0, 0))
    path = tmp_path / "edges_nodes.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 9 // 10]))
    status, _ = offside_figures(tmp_path, capsys)
    assert status == 1



# the off side's operating points

OFFSIDE_POINTS = "0 1.0021 1.0000\n127 0.7498 0.7510\n128 0.7492 0.7480\n255 0.4955 0.5000\n"


def offside_offset_figures(folder, capsys, text, codes="0,127,128,255"):
    (folder / "offside_op.txt").write_text(text)
    status = measure.main(["--dir", str(folder), "offside_offset", "--codes", codes])
    captured = capsys.readouterr()
    figures = {name: float(number) for name, number in
               (line.split(" = ") for line in captured.out.splitlines())}
    return status, figures, captured.err


def test_offside_offset_is_the_largest_distance_of_either_sign(tmp_path, capsys):
    status, figures, _ = offside_offset_figures(tmp_path, capsys, OFFSIDE_POINTS)
    assert status == 0
    assert figures["offset_0_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["offset_127_mv"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["offset_255_mv"] == pytest.approx(-4.5, abs=1e-6)
    assert figures["offside_offset_mv"] == pytest.approx(4.5, abs=1e-6)


def test_offside_offset_picks_the_worst_whichever_code_comes_first(tmp_path, capsys):
    lines = "0 1.0061 1.0000\n127 0.7498 0.7510\n128 0.7492 0.7480\n255 0.4990 0.5000\n"
    status, figures, _ = offside_offset_figures(tmp_path, capsys, lines)
    assert status == 0
    assert figures["offside_offset_mv"] == pytest.approx(6.1, abs=1e-6)
    reversed_lines = "".join(reversed(lines.splitlines(keepends=True)))
    status, figures, _ = offside_offset_figures(tmp_path, capsys, reversed_lines)
    assert status == 0
    assert figures["offside_offset_mv"] == pytest.approx(6.1, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (("128 0.7492 0.7480\n", ""), "no operating point for code 128"),
    (("128 0.7492", "64 0.7492"), "not one of the codes"),
    (("128 0.7492", "127 0.7492"), "listed twice"),
    (("0.4955 0.5000", "0.4955"), "expected code, off side and output"),
    (("0.4955", "nan"), "not finite"),
    (("0.4955", "0.49x5"), "not a number"),
])
def test_offside_offset_refuses_a_lost_or_garbled_point(tmp_path, capsys, change, message):
    status, figures, error = offside_offset_figures(tmp_path, capsys, OFFSIDE_POINTS.replace(*change))
    assert status == 1 and "offside_offset_mv" not in figures
    assert error.startswith("measure offside_offset: ") and message in error


def test_offside_offset_needs_its_file(tmp_path, capsys):
    assert measure.main(["--dir", str(tmp_path), "offside_offset", "--codes", "0,255"]) == 1
    assert "offside_op.txt is missing" in capsys.readouterr().err


# steering nodes of the extracted array

STEERING_CASE = Path(__file__).parent / "cases" / "steering" / "two_bits.spice"


def steering_units(path, bits=2):
    transistors, capacitances = measure.read_subcircuit(path, "dac_array")
    return measure.steering_couplings(transistors, capacitances, bits=bits), capacitances


def test_steering_couplings_of_each_unit():
    units, capacitances = steering_units(STEERING_CASE)
    found = {node: (bit, sw, swb) for node, bit, sw, swb in units}
    assert set(found) == {"NET_A", "NET_B", "NET_C"}
    assert found["NET_A"] == (0, pytest.approx(6e-18), pytest.approx(127e-18))
    assert found["NET_B"] == (1, pytest.approx(20e-18), pytest.approx(18e-18))
    # two capacitors between the same nets add up
    assert found["NET_C"] == (1, pytest.approx(9e-18), pytest.approx(9e-18))
    assert measure.line_balance(capacitances, "IOUT", bits=2) == pytest.approx(-100e-18)


@pytest.mark.parametrize("first, second", [("6e-18", "127e-18"), ("127e-18", "6e-18")])
def test_steering_worst_unit_in_either_order(tmp_path, capsys, first, second):
    text = STEERING_CASE.read_text()
    text = text.replace("Cw1 net_a SW0 6e-18", f"Cw1 net_a SW0 {first}")
    text = text.replace("Cw2 SWB0 net_a 127e-18", f"Cw2 SWB0 net_a {second}")
    text = text.replace("Cw3 net_b SW1 20a", "Cw3 net_b SW1 140a")
    path = tmp_path / "case.spice"
    path.write_text(text)
    units, _ = steering_units(path)
    assert max(abs(sw - swb) for _, _, sw, swb in units) == pytest.approx(122e-18)


def test_line_balance_follows_the_sign(tmp_path):
    text = STEERING_CASE.read_text().replace("Cw10 IOUT SW1 3e-16", "Cw10 IOUT SW1 7e-16")
    path = tmp_path / "case.spice"
    path.write_text(text)
    _, capacitances = steering_units(path)
    assert measure.line_balance(capacitances, "IOUT", bits=2) == pytest.approx(300e-18)


def test_steering_command_prints_the_worst_unit(capsys):
    assert measure.main(["steering", "--netlist", str(STEERING_CASE)]) == 1
    # the command judges all eight bits, which the two-bit case lacks
    assert "bit 2 has 0 units" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("X4 net_c SW1 IOUT", "X4 net_c SW1 IOUTBI"), "bit 1 has 1 units"),
    (("X3 IOUT SW1 net_b", "X3 IOUT SW1 net_a"), "two switches"),
    (("Cw5 net_c SWB1 9e-18", "Cw5 net_c SWB1 nine"), "not a SPICE number"),
    (("Cw5 net_c SWB1 9e-18", "Cw5 net_c SWB1"), "without two nets"),
    ((".subckt dac_array", ".subckt other_array"), "no subcircuit dac_array"),
    ((".ends", ""), "no .ends"),
])
def test_steering_refuses_a_broken_netlist(tmp_path, change, message):
    path = tmp_path / "case.spice"
    path.write_text(STEERING_CASE.read_text().replace(*change))
    with pytest.raises(MeasureError, match=message):
        steering_units(path)


def test_steering_without_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert measure.main(["steering"]) == 1
    assert measure.main(["steering", "--netlist", str(tmp_path / "missing.spice")]) == 1
    assert "missing" in capsys.readouterr().err
